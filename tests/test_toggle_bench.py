"""Tests of benches/toggle.py and of its agreement with benches/toggle.sp."""

import math
import os
import pathlib
import re
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "toggle"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

from post_script import GOOD_LOG, PostScriptCase  # noqa: E402
import toggle  # noqa: E402
import worst  # noqa: E402

SCRIPT = ROOT / "benches" / "toggle.py"
DECK = ROOT / "benches" / "toggle.sp"


def deck_text(steps=8, cells=("buf", "latch"), low="5e9", high="160e9"):
    conditions = " ".join(f"step{number}" for number in range(steps))
    outputs = " ".join(f"out_{cell} out_n_{cell}" for cell in cells)
    return (f"toggle test\n* expect {conditions} : frequency_ghz : {' '.join(cells)}\n"
            f"* expect {conditions} : swing_mv spread_mv : {outputs}\n"
            f".control\n  let search_low = {low}\n  let search_high = {high}\n"
            f"  let search_low = search_frequency\n.endc\n")


def search(curves, steps=8, low=5e9, high=160e9, floor=250.0, spread=0.3):
    """Lines of the file that the deck writes, bisecting as it does over swing curves {output: f(GHz) -> mV}."""
    lines = []
    for cell in sorted({output.split("_")[-1] for output in curves}):
        bracket = [low, high]
        for step in range(steps):
            frequency = float(f"{math.sqrt(bracket[0] * bracket[1]):.6g}")
            least = math.inf
            for output in (f"out_{cell}", f"out_n_{cell}"):
                swing = curves[output](frequency / 1e9)
                least = min(least, swing)
                lines += [f"step{step} {output} swing_mv {swing:.6g}", f"step{step} {output} spread_mv {spread:.6g}"]
            lines.append(f"step{step} {cell} frequency_ghz {frequency / 1e9:.6g}")
            bracket[0 if least >= floor else 1] = frequency
    return lines


def falling(corner_ghz, offset=0.0):
    """A swing of 300 mV at low frequency that falls through 250 mV at corner_ghz."""
    return lambda ghz: 300.0 / math.sqrt(1 + 0.44 * (ghz / corner_ghz) ** 2) + offset


def crossing(corner_ghz, offset=0.0):
    """Where falling(corner_ghz, offset) crosses 250 mV."""
    return corner_ghz * math.sqrt(((300.0 / (250.0 - offset)) ** 2 - 1) / 0.44)


CURVES = {"out_buf": falling(44.0), "out_n_buf": falling(44.0, 1.0),
          "out_latch": falling(21.0), "out_n_latch": falling(21.0, -1.0)}


class ToggleTest(PostScriptCase):
    def run_toggle(self, lines, deck=None, log=GOOD_LOG, deck_path=None):
        if deck_path is None:
            deck_path = self.root / "toggle.sp"
            deck_path.write_text(deck if deck is not None else deck_text())
        return self.run_post(SCRIPT, deck_path, lines, log)

    def test_figure_within_the_last_bracket(self):
        found = self.figures(self.run_toggle(search(CURVES)))
        self.assertEqual(set(found), {"buf_ghz", "latch_ghz"})
        for cell, frequency in (("buf", crossing(44.0)), ("latch", crossing(21.0, -1.0))):
            with self.subTest(cell=cell):
                value = found[f"{cell}_ghz"][0]
                self.assertLessEqual(value, frequency)
                self.assertGreater(value, frequency / 1.02)

    def test_least_output_in_both_orders(self):
        for offset in (-2.0, 2.0):
            with self.subTest(offset=offset):
                curves = dict(CURVES, out_buf=falling(44.0), out_n_buf=falling(44.0, offset))
                found = self.figures(self.run_toggle(search(curves)))
                least = "out_n_buf" if offset < 0 else "out_buf"
                self.assertTrue(found["buf_ghz"][1].startswith(f"{least}, "), found["buf_ghz"][1])
                self.assertLessEqual(found["buf_ghz"][0], crossing(44.0, min(offset, 0.0)))
                self.assertGreater(found["buf_ghz"][0], crossing(44.0, min(offset, 0.0)) / 1.02)

    def test_floor_met_exactly_and_just_missed(self):
        # step0 runs at sqrt(5 * 160) = 28.2843 GHz, where the swing is set, and every step above 28 GHz fails
        def curve(at_step0):
            return lambda ghz: at_step0 if abs(ghz - 28.2843) < 1e-3 else (300.0 if ghz < 28.0 else 200.0)
        found = self.figures(self.run_toggle(search(dict(CURVES, out_buf=curve(250.0), out_n_buf=curve(260.0)))))
        self.assertEqual(found["buf_ghz"][0], 28.2843)
        found = self.figures(self.run_toggle(search(dict(CURVES, out_buf=curve(249.99), out_n_buf=curve(260.0)))))
        self.assertLess(found["buf_ghz"][0], 28.0)
        self.assertGreater(found["buf_ghz"][0], 28.0 / 1.02)

    def test_ceiling_is_labelled(self):
        curves = dict(CURVES, out_buf=lambda ghz: 260.0, out_n_buf=lambda ghz: 255.0)
        found = self.figures(self.run_toggle(search(curves)))
        self.assertAlmostEqual(found["buf_ghz"][0], 160 / 32 ** (1 / 256), places=2)
        self.assertIn("a ceiling", found["buf_ghz"][1])
        self.assertIn("out_n_buf", found["buf_ghz"][1])
        self.assertNotIn("ceiling", found["latch_ghz"][1])

    def test_no_passing_frequency(self):
        curves = dict(CURVES, out_latch=lambda ghz: 249.9, out_n_latch=lambda ghz: 280.0)
        self.assertFails(self.run_toggle(search(curves)), "latch: out_latch swings 249.9 mV at 5.06815 GHz, the lowest")

    def test_settling_just_past_its_limit(self):
        self.figures(self.run_toggle(search(CURVES, spread=toggle.SETTLED_MV)))
        self.assertFails(self.run_toggle(search(CURVES, spread=toggle.SETTLED_MV + 0.01)), "had not settled")

    def test_search_just_too_coarse(self):
        # seven steps end within r^(1/128) of a range of ratio r, 2% at r = 12.61
        deck = deck_text(steps=7, high="62.5e9")
        self.figures(self.run_toggle(search(CURVES, steps=7, high=62.5e9), deck=deck))
        deck = deck_text(steps=7, high="63.5e9")
        self.assertFails(self.run_toggle(search(CURVES, steps=7, high=63.5e9), deck=deck), "wider than 2%")

    def test_deck_judging_another_floor(self):
        self.assertFails(self.run_toggle(search(CURVES, floor=260.0)), "where the bisection asks for")

    def test_range_of_the_deck(self):
        self.assertFails(self.run_toggle(search(CURVES), deck=deck_text(high="80e9")), "where the bisection asks for")
        self.assertFails(self.run_toggle(search(CURVES), deck=deck_text(low="160e9", high="5e9")),
                         "the search runs from 160 GHz to 5 GHz")
        self.assertFails(self.run_toggle(search(CURVES), deck=deck_text().replace("  let search_high = 160e9\n", "")),
                         "sets search_high to a number 0 times")

    def test_missing_value(self):
        lines = [line for line in search(CURVES) if not line.startswith("step7 out_n_latch swing_mv")]
        self.assertFails(self.run_toggle(lines), "no swing_mv of out_n_latch at step7")

    def test_unexpected_value(self):
        self.assertFails(self.run_toggle(search(CURVES) + ["step8 buf frequency_ghz 44"]), "not expected by the deck")

    def test_garbled_values(self):
        for bad, message in (("step3 out_buf swing_mv two", "not a number"), ("step3 out_buf swing_mv nan", "not finite"),
                             ("step3 out_buf swing_mv", "is not 'condition case quantity value'"),
                             ("step3 out_buf swing_mv -0.5", "outside 0 to 1000"),
                             ("step3 out_buf swing_mv 1200", "outside 0 to 1000"),
                             ("step3 buf frequency_ghz 0", "step3 ran at 0 GHz")):
            with self.subTest(line=bad):
                key = " ".join(bad.split()[:3])
                lines = [bad if line.startswith(key + " ") else line for line in search(CURVES)]
                self.assertFails(self.run_toggle(lines), message)

    def test_missing_data_file(self):
        self.assertFails(self.run_toggle(None), "cannot read")

    def test_ngspice_error(self):
        for log in ("doAnalyses: TRAN:  Timestep too small\n", "Error: no such vector v(out_buf)\n"):
            with self.subTest(log=log):
                self.assertFails(self.run_toggle(search(CURVES), log=GOOD_LOG + log), "ngspice reported")

    def test_missing_log(self):
        self.assertFails(self.run_toggle(search(CURVES), log=None), "ngspice log")

    def test_no_run_folder(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, str(SCRIPT), str(DECK)], capture_output=True, text=True,
                                env=environment, timeout=60)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no run folder", result.stderr)

    def test_steps_with_a_gap(self):
        deck = deck_text().replace(" step5 ", " ")
        lines = [line for line in search(CURVES) if not line.startswith("step5 ")]
        self.assertFails(self.run_toggle(lines, deck=deck), "not step0 to a last step")

    def test_output_of_no_cell(self):
        deck = deck_text().replace("out_n_latch", "out_n_latch out_n_other")
        lines = search(CURVES) + [f"step{step} out_n_other {quantity} 1" for step in range(8)
                                  for quantity in ("swing_mv", "spread_mv")]
        self.assertFails(self.run_toggle(lines, deck=deck), "as out_n_other shows")

    def test_recorded_runs(self):
        # what benches/toggle.sp wrote in the runs of doc/cells.rst, section Toggle rate
        for corner, figures in (("tt", {"buf_ghz": 44.8175, "bufef_ghz": 62.8688, "latch_ghz": 21.2852}),
                                ("slow", {"buf_ghz": 29.4567, "bufef_ghz": 41.321, "latch_ghz": 14.5697})):
            with self.subTest(corner=corner):
                lines = (CASES / f"{corner}.txt").read_text().splitlines()
                found = self.figures(self.run_toggle(lines, deck_path=DECK))
                self.assertEqual({name: value for name, (value, _) in found.items()}, figures)

    def test_project_deck_matches_the_script(self):
        expected = worst.read_expected(DECK)
        steps = toggle.search_steps(expected)
        self.assertEqual(len(expected), len(steps) * (3 + 3 * 2 * 2))
        text = DECK.read_text()
        self.assertEqual(float(re.search(r"(?m)^let search_floor_mv = (\S+)$", text)[1]), toggle.FLOOR_MV)
        self.assertEqual(int(re.search(r"(?m)^  while search_step lt (\d+)$", text)[1]), len(steps))
        low, high = toggle.search_range(DECK)
        self.assertEqual((low, high), (5.0, 160.0))
        self.assertLessEqual((high / low) ** (1 / 2 ** len(steps)) - 1, toggle.RESOLUTION)


if __name__ == "__main__":
    unittest.main()
