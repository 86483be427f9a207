"""Tests of benches/tail.py, and one run of benches/tail.sp as sign-off would run it."""

import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import tail  # noqa: E402

POST = ROOT / "benches" / "tail.py"
DECK = ROOT / "benches" / "tail.sp"
GOOD_LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNote: Simulation executed from .control section\n"

VB = 1.128
TAIL = 1.0e-3
FAR_VB = 1.12
FAR_TAIL = 0.97e-3
MEGA = 1e6
OP_HEADER = " vcc v(vb) i(vreference) v(far) i(vfar)\n"


def op_file(vb=VB, tail_a=TAIL, far_vb=FAR_VB, far_tail_a=FAR_TAIL):
    return OP_HEADER + f" 3.2 {vb:.8e} {-tail_a:.8e} {far_vb:.8e} {-far_tail_a:.8e}\n"


def ramp_file(ramp_s, vb=VB, tail_a=TAIL, end_s=None):
    """A ramp that has settled at the given values from the start of the judged window."""
    end_s = end_s if end_s is not None else ramp_s + tail.SETTLE_S + tail.WINDOW_S
    start = ramp_s + tail.SETTLE_S
    rows = [(0.0, 0.0, 0.0, 0.0), (0.9 * ramp_s, 0.5 * VB, -0.5 * TAIL, 0.9 * 3.2), (ramp_s, VB, -TAIL, 3.2),
            (start - 1e-9, VB, -TAIL, 3.2)]
    rows += [(start + (end_s - start) * k / 4, vb, -tail_a, 3.2) for k in range(5)]
    return " time v(vb) i(vreference) v(vcc)\n" + "".join(f" {t:.8e} {v:.8e} {i:.8e} {s:.8e}\n" for t, v, i, s in rows)


def sweep_file(points):
    return " v-sweep i(vreference)\n" + "".join(f" {v:.8e} {-i:.8e}\n" for v, i in points)


def sweep_points(kohm=40.0, steep=None):
    """Collector sweep 1.0 V to 1.8 V in 50 mV steps; steep = (start V, kohm) makes one segment steeper."""
    points, current = [], TAIL
    for k in range(17):
        volts = round(1.0 + 0.05 * k, 3)
        if k:
            step = kohm
            if steep and abs(points[-1][0] - steep[0]) < 1e-9:
                step = steep[1]
            current += 0.05 / (step * 1e3)
        points.append((volts, current))
    return points


class PostRun:
    """A run folder that holds what tail.sp writes, each file replaceable or removable."""

    def __init__(self, folder, **files):
        self.folder = pathlib.Path(folder)
        contents = {
            "run.log": GOOD_LOG,
            "tail_op.txt": op_file(),
            "tail_sweep.txt": sweep_file(sweep_points()),
            "tail_ramp_1ns.txt": ramp_file(1e-9),
            "tail_ramp_10us.txt": ramp_file(10e-6),
        }
        contents.update(files)
        for name, text in contents.items():
            if text is not None:
                (self.folder / name).write_text(text)

    def run(self):
        return subprocess.run([sys.executable, str(POST), "--dir", str(self.folder)], capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, _, rest = line.partition(" = ")
        found[name] = float(rest.split()[0])
    return found


class PostTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.addCleanup(self.scratch.cleanup)

    def run_post(self, **files):
        return PostRun(self.scratch.name, **files).run()

    def assertFigures(self, expected, **files):
        result = self.run_post(**files)
        self.assertEqual(result.returncode, 0, result.stderr)
        found = figures(result.stdout)
        for name, value in expected.items():
            self.assertAlmostEqual(found[name], value, places=3, msg=name)
        return found

    def assertRefused(self, message, **files):
        result = self.run_post(**files)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn(message, result.stderr)
        self.assertNotIn("startup_failures", result.stdout)

    # figures of a clean run
    def test_settled_run(self):
        self.assertFigures({"startup_failures": 0, "tail_ma": 1.0, "rout_kohm": 40.0, "rout_mid_kohm": 40.0})

    # supply at switch-on, from the slow ramp only
    def test_switch_on_is_the_supply_where_the_tail_first_reaches_half(self):
        self.assertFigures({"switch_on_v": 2.88})

    def test_switch_on_just_short_of_half_moves_to_the_next_point(self):
        text = ramp_file(10e-6).replace(f"{-0.5 * TAIL:.8e}", f"{-0.4999 * TAIL:.8e}")
        self.assertFigures({"switch_on_v": 3.2}, **{"tail_ramp_10us.txt": text})

    def test_a_ramp_on_which_the_tail_never_reaches_half_is_refused(self):
        rows = [(0.0, 0.0, 0.0, 0.0), (10e-6, 0.1, -0.1 * TAIL, 3.2), (10.055e-6, 0.1, -0.1 * TAIL, 3.2),
                (10.06e-6, 0.1, -0.1 * TAIL, 3.2)]
        text = " time v(vb) i(vreference) v(vcc)\n" + "".join(f" {t:.8e} {v:.8e} {i:.8e} {u:.8e}\n" for t, v, i, u in rows)
        self.assertRefused("never reaches half", **{"tail_ramp_10us.txt": text})

    def test_a_ramp_without_the_supply_column_is_refused(self):
        text = ramp_file(10e-6).replace(" v(vcc)\n", "\n", 1)
        self.assertRefused("no column v(vcc)", **{"tail_ramp_10us.txt": text})

    # least output resistance
    def test_steep_segment_low(self):
        self.assertFigures({"rout_kohm": 25.0, "rout_mid_kohm": 40.0},
                           **{"tail_sweep.txt": sweep_file(sweep_points(steep=(1.15, 25.0)))})

    def test_steep_segment_high(self):
        self.assertFigures({"rout_kohm": 25.0}, **{"tail_sweep.txt": sweep_file(sweep_points(steep=(1.65, 25.0)))})

    def test_two_steep_segments_either_order(self):
        first = [(1.0, TAIL)]
        for volts, kohm in ((1.05, 40), (1.1, 30), (1.15, 40), (1.2, 20), (1.25, 40)):
            first.append((volts, first[-1][1] + 0.05 / (kohm * 1e3)))
        self.assertEqual(round(tail.least_resistance(first, 1.05, 1.25)[0]), 20000)
        second = [(1.0, TAIL)]
        for volts, kohm in ((1.05, 40), (1.1, 20), (1.15, 40), (1.2, 30), (1.25, 40)):
            second.append((volts, second[-1][1] + 0.05 / (kohm * 1e3)))
        self.assertEqual(round(tail.least_resistance(second, 1.05, 1.25)[0]), 20000)

    def test_steep_segment_outside_range_is_ignored(self):
        self.assertFigures({"rout_kohm": 40.0}, **{"tail_sweep.txt": sweep_file(sweep_points(steep=(1.0, 5.0)))})

    def test_falling_current_reads_negative(self):
        self.assertFigures({"rout_kohm": -15.0}, **{"tail_sweep.txt": sweep_file(sweep_points(steep=(1.3, -15.0)))})

    def test_mid_point_is_central(self):
        points = sweep_points(steep=(1.35, 20.0))
        self.assertAlmostEqual(tail.resistance_at(points, 1.4) / 1e3, 0.1 / (0.05 / 20 + 0.05 / 40), places=6)

    # settling, 1% either way
    def test_vb_just_inside(self):
        self.assertFigures({"startup_failures": 0}, **{"tail_ramp_1ns.txt": ramp_file(1e-9, vb=VB * 1.0099)})

    def test_vb_just_above(self):
        self.assertFigures({"startup_failures": 1}, **{"tail_ramp_1ns.txt": ramp_file(1e-9, vb=VB * 1.0101)})

    def test_vb_just_below(self):
        self.assertFigures({"startup_failures": 1}, **{"tail_ramp_10us.txt": ramp_file(10e-6, vb=VB * 0.9899)})

    def test_tail_just_above(self):
        self.assertFigures({"startup_failures": 1}, **{"tail_ramp_10us.txt": ramp_file(10e-6, tail_a=TAIL * 1.0101)})

    def test_tail_just_below(self):
        self.assertFigures({"startup_failures": 1}, **{"tail_ramp_1ns.txt": ramp_file(1e-9, tail_a=TAIL * 0.9899)})

    def test_both_ramps_stuck_at_zero(self):
        self.assertFigures({"startup_failures": 2}, **{"tail_ramp_1ns.txt": ramp_file(1e-9, vb=1e-5, tail_a=1e-10),
                                                       "tail_ramp_10us.txt": ramp_file(10e-6, vb=1e-5, tail_a=1e-10)})

    # tail at the far end of the row, held to the range of the far_tail_current row
    def far_row(self):
        rows = [row for row in tomllib.loads((ROOT / "signoff" / "cml.toml").read_text())["spec"]
                if row["figure"] == "tail.far_tail_ma"]
        self.assertEqual(len(rows), 1)
        return rows[0]

    def assertFarTail(self, milliamps, inside):
        row = self.far_row()
        found = self.assertFigures({"tail_ma": 1.0}, **{"tail_op.txt": op_file(far_tail_a=milliamps * 1e-3)})
        self.assertEqual(row["min"] <= found["far_tail_ma"] <= row["max"], inside, found["far_tail_ma"])

    def test_far_row_holds_the_tail_range_on_the_bias_cell_over_the_grid(self):
        row = self.far_row()
        self.assertEqual((row["min"], row["max"], row["cell"]), (0.85, 1.15, "cml_bias_1"))
        self.assertEqual(row["at"], {"temp": [-40, 27, 125], "vdd": [3.04, 3.2, 3.36]})

    def test_far_tail_just_inside_the_low_end(self):
        self.assertFarTail(0.8501, True)

    def test_far_tail_just_past_the_low_end(self):
        self.assertFarTail(0.8499, False)

    def test_far_tail_just_inside_the_high_end(self):
        self.assertFarTail(1.1499, True)

    def test_far_tail_just_past_the_high_end(self):
        self.assertFarTail(1.1501, False)

    def test_far_tail_is_its_own_column(self):
        # the pin and the far end differ, so a swapped column would show
        self.assertFigures({"tail_ma": 1.0, "far_tail_ma": 0.9}, **{"tail_op.txt": op_file(far_tail_a=0.9e-3)})
        self.assertFigures({"tail_ma": 0.9, "far_tail_ma": 1.0},
                           **{"tail_op.txt": op_file(tail_a=0.9e-3, far_tail_a=1.0e-3)})

    def test_op_without_the_far_tail_is_refused(self):
        self.assertRefused("no column i(vfar)", **{"tail_op.txt": " vcc v(vb) i(vreference) v(far)\n 3.2 1.128 -1e-3 1.12\n"})

    def test_op_from_before_the_far_tail_is_refused(self):
        self.assertRefused("no column v(far)", **{"tail_op.txt": " vcc v(vb) i(vreference)\n 3.2 1.128 -1e-3\n"})

    def test_garbled_far_tail_is_refused(self):
        self.assertRefused("not all numbers", **{"tail_op.txt": op_file().replace(f"{-FAR_TAIL:.8e}", "-9.7e-0x")})

    def test_op_cut_in_the_far_tail_is_refused(self):
        self.assertRefused("fields", **{"tail_op.txt": op_file().rsplit(" ", 1)[0] + "\n"})

    def test_op_with_only_its_header_is_refused(self):
        self.assertRefused("no data", **{"tail_op.txt": OP_HEADER})

    # missing and garbled input
    def test_missing_op(self):
        self.assertRefused("tail_op.txt", **{"tail_op.txt": None})

    def test_missing_sweep(self):
        self.assertRefused("tail_sweep.txt", **{"tail_sweep.txt": None})

    def test_missing_log(self):
        self.assertRefused("ngspice log", **{"run.log": None})

    def test_missing_ramp(self):
        self.assertRefused("no ramp of 10us", **{"tail_ramp_10us.txt": None})

    def test_ramp_cut_short(self):
        self.assertRefused("before", **{"tail_ramp_10us.txt": ramp_file(10e-6, end_s=10e-6 + tail.SETTLE_S)})

    def test_garbled_number(self):
        text = ramp_file(1e-9).replace(f"{VB:.8e}", "1.12e-0x", 1)
        self.assertRefused("not all numbers", **{"tail_ramp_1ns.txt": text})

    def test_garbled_field_count(self):
        self.assertRefused("fields", **{"tail_sweep.txt": sweep_file(sweep_points()) + " 1.85\n"})

    def test_nan(self):
        self.assertRefused("not all finite", **{"tail_op.txt": OP_HEADER + " 3.2 nan -1e-3 1.12 -0.97e-3\n"})

    def test_missing_column(self):
        self.assertRefused("no column", **{"tail_op.txt": " vcc v(vb)\n 3.2 1.128\n"})

    def test_empty_file(self):
        self.assertRefused("empty", **{"tail_op.txt": ""})

    def test_zero_current_operating_point(self):
        self.assertRefused("zero-current", **{"tail_op.txt": op_file(vb=1e-5, tail_a=1e-10)})

    def test_sweep_short_of_range(self):
        points = [point for point in sweep_points() if point[0] <= 1.7]
        self.assertRefused("does not cover", **{"tail_sweep.txt": sweep_file(points)})

    def test_ngspice_timestep(self):
        log = GOOD_LOG + "doAnalyses: TRAN:  Timestep too small; time = 6.4e-06, timestep = 1.25e-21\n"
        self.assertRefused("ngspice reported", **{"run.log": log})

    def test_ngspice_error(self):
        self.assertRefused("ngspice reported", **{"run.log": GOOD_LOG + "Error: no such vector v(vb)\n"})

    def test_no_folder(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no run folder", result.stderr)


def kit_models():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def signoff_deck(deck, corner_lines, temp, vdd):
    """The deck as sign-off runs it: models, temperature and cells ahead, its title and .end
    left out, its own includes read from its folder, and vdd given last."""
    lines = [f"* {deck.stem} at {temp} C, {vdd} V", *corner_lines, ".option seed=1", f".temp {temp}",
             ".include cells.spice"]
    for line in deck.read_text().splitlines()[1:]:
        words = line.split()
        if words and words[0].lower().startswith(".inc"):
            lines.append(f".include {(deck.parent / words[1].strip(chr(34) + chr(39))).resolve()}")
        elif line.strip().lower() != ".end":
            lines.append(line)
    lines += [f".param vdd={vdd}", ".end"]
    return "\n".join(lines) + "\n"


class DeckRunTest(unittest.TestCase):
    """tail.sp with the schematic of cml_bias_1 at tt, 27 C and 3.2 V, then tail.py on its folder."""

    def test_tt_27c_3v2(self):
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not on the PATH")
        kit = kit_models()
        self.assertTrue((kit / ".spiceinit").is_file(), f"no kit .spiceinit at {kit}")
        models = [f".lib {kit / 'models' / library} {section}" for library, section in
                  (("cornerHBT.lib", "hbt_typ"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"))]

        with tempfile.TemporaryDirectory() as scratch:
            folder = pathlib.Path(scratch)
            (folder / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "set num_threads=1\n")
            shutil.copyfile(ROOT / "cells" / "cml_bias_1" / "cml_bias_1.spice", folder / "cells.spice")
            (folder / "run.sp").write_text(signoff_deck(DECK, models, 27, 3.2))
            environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=600)
            (folder / "run.log").write_text(done.stdout + done.stderr)
            self.assertEqual(done.returncode, 0, done.stdout[-2000:])

            post = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                                  env=dict(os.environ, SIGNOFF_DIR=str(folder)), cwd=ROOT)
            self.assertEqual(post.returncode, 0, post.stderr)
            found = figures(post.stdout)

        self.assertEqual(found["startup_failures"], 0)
        self.assertTrue(0.98 <= found["tail_ma"] <= 1.04, found)
        self.assertTrue(0.95 <= found["far_tail_ma"] < found["tail_ma"], found)
        self.assertTrue(20 <= found["rout_kohm"] <= found["rout_mid_kohm"] <= 100, found)


if __name__ == "__main__":
    unittest.main()
