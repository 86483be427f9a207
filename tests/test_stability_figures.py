"""Damping of the VB port by AC (benches/stability.py) against the ring-down of a transient run."""

import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import tomllib
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
sys.path.insert(0, str(ROOT / "benches"))

import stability  # noqa: E402

# The compensated cell rings for less than a period, which leaves nothing to measure a decrement
# on. With its capacitors cut to 1 um of width (38 fF) and one cml_buf_1 on the pin the port has a
# damping of about 0.09 at 8.6 GHz, and the ring lasts about ten periods. Without them it grows.
LOAD = 1
CUT_WIDTH = "1u"
HEADER = """* tt, 3.2 V, 27 C
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=3.2 load={load}
.include {cells}
"""

# the failing case of design review finding 16: eight cml_buf_1 on the pin and four 60 ohm along
CLUSTER = 2

# the kick's end, and the ring that is measured after it
FREE_FROM_S = 150e-12
FREE_TO_S = 1.5e-9
LEAST_EXTREMA = 8


def lightly_damped_cells(folder):
    """The extracted cells, with the width of the bias cell's cap_cmim instances cut to CUT_WIDTH."""
    text = "".join((EXTRACTED / f"{cell}.spice").read_text()
                   for cell in ("cml_bias_1", "cml_buf_1", "cml_bufef_1", "cml_latch_1"))
    text, count = re.subn(r"(?m)^(X\S+ \S+ \S+ cap_cmim .*\bw=)\S+", rf"\g<1>{CUT_WIDTH}", text)
    if count != 2:
        raise AssertionError(f"{count} cap_cmim in the extracted cml_bias_1, where the test expects 2")
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def extracted_cells(folder):
    """The extracted cells as they stand."""
    path = folder / "cells.spice"
    path.write_text("".join((EXTRACTED / f"{cell}.spice").read_text()
                            for cell in ("cml_bias_1", "cml_buf_1", "cml_bufef_1", "cml_latch_1")))
    return path


def run_deck(deck, folder, cells, load=LOAD):
    """The bench deck with a header as sign-off writes one, run in its own folder."""
    body = (ROOT / "benches" / deck).read_text().splitlines()[1:]
    body = [re.sub(r"^\.include (\S+)$", lambda found: f".include {ROOT / 'benches' / found[1]}", line) for line in body]
    folder.mkdir()
    header = HEADER.format(models=KIT / "libs.tech" / "ngspice" / "models", load=load, cells=cells)
    (folder / "run.sp").write_text(f"{deck} at tt\n" + header + "\n".join(body) + "\n")
    osdi = sorted((KIT / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=600, check=True)
    stability.check_finished(folder / "run.log")


def ring_down(rows):
    """(damping, frequency in GHz) from the decay and spacing of the extrema of VB after the kick."""
    settled = rows[-1][1]
    free = [(time, value - settled) for time, value, _ in rows if FREE_FROM_S <= time <= FREE_TO_S]
    extrema = [free[index] for index in range(1, len(free) - 1)
               if (free[index][1] - free[index - 1][1]) * (free[index + 1][1] - free[index][1]) < 0]
    if len(extrema) < LEAST_EXTREMA:
        raise AssertionError(f"{len(extrema)} extrema after the kick, too few for a decrement")

    # least squares of log amplitude against time gives the decay rate
    times = [time for time, _ in extrema]
    logs = [math.log(abs(value)) for _, value in extrema]
    mean_time, mean_log = sum(times) / len(times), sum(logs) / len(logs)
    slope = (sum((time - mean_time) * (value - mean_log) for time, value in zip(times, logs))
             / sum((time - mean_time) ** 2 for time in times))
    half_period = (times[-1] - times[0]) / (len(times) - 1)
    omega = math.pi / half_period
    return -slope / math.hypot(slope, omega), omega / (2 * math.pi) / 1e9


class RingDownTest(unittest.TestCase):
    def test_ac_damping_matches_ring_down(self):
        self.assertTrue((EXTRACTED / "cml_bias_1.spice").is_file(), "no extracted cells; run make extract")
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            cells = lightly_damped_cells(folder)
            run_deck("stability.sp", folder / "ac", cells)
            run_deck("ringdown.sp", folder / "tran", cells)
            by_ac, ac_ghz = stability.damping(folder / "ac")
            rows = stability.read_table(folder / "tran" / "ringdown.txt", ["v(vb)", "v(far)"])
            by_ring, ring_ghz = ring_down(rows)
            ring_mv, _ = stability.ring(folder / "tran")
        print(f"\nAC {by_ac:.4f} at {ac_ghz:.3f} GHz, ring-down {by_ring:.4f} at {ring_ghz:.3f} GHz")
        self.assertGreater(by_ac, 0)
        self.assertLess(abs(math.log(by_ring / by_ac)), math.log(1.25))
        self.assertLess(abs(ring_ghz / ac_ghz - 1), 0.05)

        # The ring row alone passes this weak loop, because 2 ns of decay at 8.6 GHz takes a
        # damping of 0.09 far under 1 mV; the damping row is what fails it.
        rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "cml.toml").read_text())["spec"]}
        self.assertLess(by_ac, rows["vb_damping"]["min"])
        self.assertLess(ring_mv, rows["vb_ring"]["max"])



class FindingSixteenTest(unittest.TestCase):
    """The fault bias_no_compensation of signoff/cml.toml runs this on a copy without the compensation."""

    def test_cluster_settles_at_tt(self):
        self.assertTrue((EXTRACTED / "cml_bias_1.spice").is_file(), "no extracted cells; run make extract")
        most = tomllib.loads((ROOT / "signoff" / "cml.toml").read_text())
        most = next(row for row in most["spec"] if row["name"] == "vb_ring")["max"]
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            run_deck("ringdown.sp", folder / "tran", extracted_cells(folder), load=CLUSTER)
            ring_mv, node = stability.ring(folder / "tran")
        self.assertLessEqual(ring_mv, most, f"the case of finding 16 rings {ring_mv:.4g} mV at {node}, past "
                                            f"the vb_ring row's {most:g} mV")


if __name__ == "__main__":
    unittest.main()
