"""Tests of benches/stability.py on made-up port impedances and ring-downs, and of its agreement with the decks."""

import cmath
import math
import pathlib
import re
import sys
import tomllib
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

from post_script import GOOD_LOG, PostScriptCase  # noqa: E402
import stability  # noqa: E402

SCRIPT = ROOT / "benches" / "stability.py"


def spec_row(name):
    rows = tomllib.loads((ROOT / "signoff" / "cml.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


def sweep(start=100e6, stop=50e9, per_decade=100):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def resonance(peak_ghz, zeta, ohm=60.0):
    """A parallel RLC: its |Z| peaks at peak_ghz with ohm, and its poles have damping zeta."""
    omega0 = 2 * math.pi * peak_ghz * 1e9

    def impedance(frequency):
        s = 2j * math.pi * frequency
        return ohm * 2 * zeta * omega0 * s / (s * s + 2 * zeta * omega0 * s + omega0 ** 2)
    return impedance


def ac_lines(*parts, frequencies=None):
    lines = ["frequency real(v(vb)) imag(v(vb))"]
    for frequency in frequencies or sweep():
        z = 5.0 + sum(part(frequency) for part in parts)
        lines.append(f"{frequency:.8e} {z.real:.8e} {z.imag:.8e}")
    return lines


def ring_lines(vb_mv, far_mv, end_ns=2.6, step_ps=1.0, kick_mv=8.0, period_ps=97.0):
    """VB at 1.128 V, kicked at 100 ps, then a ring of the given peak-to-peak on each node."""
    lines = ["time v(vb) v(far)"]
    for index in range(round(end_ns * 1000 / step_ps) + 1):
        time = index * step_ps * 1e-12
        nodes = []
        for swing in (vb_mv, far_mv):
            value = 1.128
            if 100e-12 <= time <= 300e-12:
                value += kick_mv * 1e-3 * math.exp(-(time - 100e-12) / 50e-12)
            if time > 300e-12:
                value += swing / 2 * 1e-3 * math.sin(2 * math.pi * (time - 300e-12) / (period_ps * 1e-12))
            nodes.append(value)
        lines.append(f"{time:.8e} {nodes[0]:.10e} {nodes[1]:.10e}")
    return lines


class StabilityPostCase(PostScriptCase):
    """One figure of stability.py: the script's argument, the file its deck writes and its printed line."""

    FIGURE = FILE = LINE = None

    def run_figure(self, lines, log=GOOD_LOG):
        if lines is not None:
            (self.run_dir / self.FILE).write_text("\n".join(lines) + "\n")
        # run_post passes its deck argument on, and stability.py takes the figure there
        return self.run_post(SCRIPT, pathlib.Path(self.FIGURE), None, log)

    def figure(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        found = re.fullmatch(self.LINE, result.stdout)
        self.assertIsNotNone(found, result.stdout)
        return found[1], found[2]

    def assertEachFails(self, cases):
        """Each case {name: (lines of the data file or None for none, message)} must fail with its message."""
        for name, (lines, message) in cases.items():
            with self.subTest(case=name):
                path = self.run_dir / self.FILE
                path.unlink(missing_ok=True)
                if lines is not None:
                    path.write_text("\n".join(lines) + ("\n" if lines else ""))
                self.assertFails(self.run_post(SCRIPT, pathlib.Path(self.FIGURE), None, GOOD_LOG), message)


class DampingTest(StabilityPostCase):
    FIGURE, FILE, LINE = "damping", "stability.txt", r"damping = (\S+) at (\S+) GHz\n"

    def run_damping(self, lines, log=GOOD_LOG):
        return self.run_figure(lines, log)

    def figure(self, result):
        value, ghz = super().figure(result)
        return float(value), float(ghz)

    def test_damping_of_one_resonance(self):
        for zeta in (0.1, 0.4, 0.7):
            with self.subTest(zeta=zeta):
                found, ghz = self.figure(self.run_damping(ac_lines(resonance(1.3, zeta))))
                self.assertAlmostEqual(found, zeta, delta=0.02 * zeta)
                self.assertAlmostEqual(ghz, 1.3, delta=0.03)

    def test_just_past_and_inside_the_row(self):
        least = spec_row("vb_damping")["min"]
        inside, _ = self.figure(self.run_damping(ac_lines(resonance(1.3, least * 1.02))))
        past, _ = self.figure(self.run_damping(ac_lines(resonance(1.3, least * 0.98))))
        self.assertGreaterEqual(inside, least)
        self.assertLess(past, least)

    def test_growing_ring_gives_negative_damping(self):
        found, ghz = self.figure(self.run_damping(ac_lines(resonance(12.5, -0.05))))
        self.assertAlmostEqual(found, -0.05, delta=0.005)
        self.assertAlmostEqual(ghz, 12.5, delta=0.3)

    def test_least_of_two_peaks_in_both_orders(self):
        for low, high in ((0.6, 0.3), (0.3, 0.6)):
            with self.subTest(low=low, high=high):
                lines = ac_lines(resonance(1.0, low), resonance(10.0, high))
                found, ghz = self.figure(self.run_damping(lines))
                self.assertAlmostEqual(found, min(low, high), delta=0.03)
                self.assertAlmostEqual(ghz, 1.0 if low < high else 10.0, delta=0.3)

    def test_small_peak_is_not_judged(self):
        lines = ac_lines(resonance(1.0, 0.5, ohm=60.0), resonance(20.0, 0.05, ohm=1.0))
        found, _ = self.figure(self.run_damping(lines))
        self.assertAlmostEqual(found, 0.5, delta=0.02)

    def test_no_peak_fails(self):
        flat = ac_lines(lambda frequency: 50.0 / (1 + 1j * frequency / 1e8))
        self.assertFails(self.run_damping(flat), "no peak inside the sweep")

    def test_broken_data_fails(self):
        good = ac_lines(resonance(1.3, 0.5))
        cases = {
            "missing": (None, "cannot read"),
            "empty": ([], "is empty"),
            "header only": (good[:1], "no data"),
            "garbled": (good[:50] + ["1.0e9 0.5 abc"] + good[51:], "not all numbers"),
            "not finite": (good[:50] + ["1.0e9 nan 0.1"] + good[51:], "not all finite"),
            "short line": (good[:50] + ["1.0e9 0.5"] + good[51:], "fields where the header has"),
            "no imaginary part": ([line.rsplit(" ", 1)[0] for line in good], "no column imag(v(vb))"),
            "falling frequencies": (good[:1] + good[:0:-1], "do not rise"),
        }
        self.assertEachFails(cases)

    def test_empty_missing_or_cut_log_fails(self):
        lines = ac_lines(resonance(1.3, 0.5))
        for log, message in (("", "cut short"), (None, "ngspice log"),
                             ("Doing analysis at TEMP = 27.000000\n", "cut short"),
                             (GOOD_LOG + "Error: no such vector v(vb)\n", "ngspice reported")):
            with self.subTest(log=log):
                (self.run_dir / "run.log").unlink(missing_ok=True)
                self.assertFails(self.run_damping(lines, log=log), message)


class RingTest(StabilityPostCase):
    FIGURE, FILE, LINE = "ring", "ringdown.txt", r"ring_mv = (\S+) at (vb|far)\n"

    def run_ring(self, lines, log=GOOD_LOG):
        return self.run_figure(lines, log)

    def figure(self, result):
        value, node = super().figure(result)
        return float(value), node

    def test_just_past_and_inside_the_row(self):
        most = spec_row("vb_ring")["max"]
        inside, _ = self.figure(self.run_ring(ring_lines(most * 0.99, 0.0)))
        past, _ = self.figure(self.run_ring(ring_lines(most * 1.01, 0.0)))
        self.assertLessEqual(inside, most)
        self.assertGreater(past, most)

    def test_worse_node_in_both_orders(self):
        for vb, far in ((0.3, 0.7), (0.7, 0.3)):
            with self.subTest(vb=vb, far=far):
                found, node = self.figure(self.run_ring(ring_lines(vb, far)))
                self.assertAlmostEqual(found, 0.7, delta=0.005)
                self.assertEqual(node, "far" if far > vb else "vb")

    def test_no_kick_fails(self):
        self.assertFails(self.run_ring(ring_lines(0.1, 0.1, kick_mv=0.5)), "shows no kick")

    def test_run_ending_before_the_window_fails(self):
        self.assertFails(self.run_ring(ring_lines(0.1, 0.1, end_ns=2.55)), "before the window ends")

    def test_sparse_window_fails(self):
        self.assertFails(self.run_ring(ring_lines(0.1, 0.1, step_ps=20.0)), "points between")

    def test_broken_data_fails(self):
        good = ring_lines(0.1, 0.1)
        cases = {
            "missing": (None, "cannot read"),
            "empty": ([], "is empty"),
            "garbled": (good[:2000] + ["2.0e-9 1.1 x"] + good[2001:], "not all numbers"),
            "not finite": (good[:2000] + ["2.0e-9 inf 1.1"] + good[2001:], "not all finite"),
            "no far node": ([line.rsplit(" ", 1)[0] for line in good], "no column v(far)"),
        }
        self.assertEachFails(cases)

    def test_empty_missing_or_cut_log_fails(self):
        for log, message in (("", "cut short"), (None, "ngspice log"),
                             (GOOD_LOG + "doAnalyses: TRAN:  Timestep too small\n", "ngspice reported")):
            with self.subTest(log=log):
                (self.run_dir / "run.log").unlink(missing_ok=True)
                self.assertFails(self.run_ring(ring_lines(0.1, 0.1), log=log), message)


class DeckTest(unittest.TestCase):
    """The decks and the script must agree on the kick, the window and the files."""

    def test_kick_matches_the_deck(self):
        deck = (ROOT / "benches" / "ringdown.sp").read_text()
        pulse = re.search(r"(?m)^Ikick 0 VB pulse\(0 (\S+) (\S+) (\S+) (\S+) (\S+) \S+\)$", deck)
        self.assertIsNotNone(pulse)
        units = {"m": 1e-3, "p": 1e-12, "n": 1e-9}
        amplitude, delay, rise, fall, width = (float(text[:-1]) * units[text[-1]] for text in pulse.groups())
        self.assertAlmostEqual(delay, stability.KICK_S)
        self.assertAlmostEqual(amplitude * (width + (rise + fall) / 2) * 1e15, 2.0)
        stop = re.search(r"(?m)^tran \S+ (\S+)n ", deck)
        self.assertGreaterEqual(float(stop[1]) * 1e-9, stability.KICK_S + stability.RING_AFTER_S + stability.WINDOW_S)

    def test_files_match_the_decks(self):
        self.assertIn("wrdata stability.txt real(v(vb)) imag(v(vb))", (ROOT / "benches" / "stability.sp").read_text())
        self.assertIn("wrdata ringdown.txt v(vb) v(far)", (ROOT / "benches" / "ringdown.sp").read_text())

    def test_every_load_of_the_rows_is_selected(self):
        select = (ROOT / "benches" / "stability_select.spice").read_text()
        chosen = {int(number) for number in re.findall(r"(?m)^\.(?:else)?if \(selected == (\d+)\)$", select)}
        for name in ("vb_damping", "vb_ring"):
            with self.subTest(row=name):
                self.assertLessEqual(set(spec_row(name)["at"]["load"]), chosen)


if __name__ == "__main__":
    unittest.main()
