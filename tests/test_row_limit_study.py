"""Tests of flow/row_limit_study.py: its reading of a run, its choice of the limit, and one real run."""

import pathlib
import re
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import row_limit_study as study  # noqa: E402

HOT = ("slow", 125, 3.04)
COLD = ("tt", -40, 3.36)


class FarCurrent(unittest.TestCase):
    def test_one_far_line_reads_in_milliamps(self):
        self.assertAlmostEqual(study.far_current("op done\nfar -8.60552e-04\n", "here"), 0.860552)

    def test_missing_far_line_fails(self):
        with self.assertRaisesRegex(study.StudyError, "0 far tail currents"):
            study.far_current("op done\n", "here")

    def test_two_far_lines_fail(self):
        with self.assertRaisesRegex(study.StudyError, "2 far tail currents"):
            study.far_current("far -8.6e-04\nfar -8.5e-04\n", "here")

    def test_garbled_far_line_fails(self):
        with self.assertRaisesRegex(study.StudyError, "is not a number"):
            study.far_current("far -8.6e-0x\n", "here")


class LargestCount(unittest.TestCase):
    def currents(self, hot, cold):
        return {(HOT, count): milliamps for count, milliamps in hot.items()} | \
               {(COLD, count): milliamps for count, milliamps in cold.items()}

    def test_worst_point_sets_the_count_in_either_order(self):
        low, high = {33: 0.8501, 34: 0.8499}, {33: 0.95, 34: 0.94}
        self.assertEqual(study.largest_count(self.currents(low, high), 0.85), (33, 0.8501, HOT))
        self.assertEqual(study.largest_count(self.currents(high, low), 0.85), (33, 0.8501, COLD))

    def test_exactly_the_floor_passes(self):
        currents = self.currents({33: 0.86, 34: 0.851, 35: 0.8509}, {33: 1, 34: 1, 35: 1})
        self.assertEqual(study.largest_count(currents, 0.851)[0], 34)

    def test_limit_floor_is_1_ua_over_the_range(self):
        self.assertAlmostEqual(study.LIMIT_FLOOR_MA, 0.851, places=12)
        currents = self.currents({34: 0.8522, 35: 0.8502, 36: 0.8481}, {34: 1, 35: 1, 36: 1})
        self.assertEqual(study.largest_count(currents, study.LIMIT_FLOOR_MA)[0], 34)
        self.assertEqual(study.largest_count(currents, study.LEAST_TAIL_MA)[0], 35)

    def test_first_failing_count_ends_the_search(self):
        # a count past a failing one never counts, even if it passes
        found = study.largest_count(self.currents({32: 0.86, 33: 0.849, 34: 0.851}, {32: 1, 33: 1, 34: 1}), 0.85)
        self.assertEqual(found[0], 32)

    def test_no_crossing_fails(self):
        with self.assertRaisesRegex(study.StudyError, "outside 33 to 34"):
            study.largest_count(self.currents({33: 0.9, 34: 0.89}, {33: 1, 34: 1}), 0.85)

    def test_crossing_before_the_first_count_fails(self):
        with self.assertRaisesRegex(study.StudyError, "outside 33 to 34"):
            study.largest_count(self.currents({33: 0.84, 34: 0.83}, {33: 1, 34: 1}), 0.85)


class Deck(unittest.TestCase):
    def test_row_far_tail_and_reference(self):
        text = study.deck([("cornerHBT.lib", "hbt_wcs")], 125, 3.04, 1.0, 34)
        self.assertEqual(len(re.findall(r"^XQsource\d+ ", text, re.M)), 33)
        self.assertIn("XQfar far_collector far far_degen VEE npn13G2 Nx=1\n", text)
        self.assertIn("XQreference reference VB reference_degen VEE npn13G2 Nx=1\n", text)
        self.assertIn("hbt_wcs\n.temp 125\n.param vdd=3.04\n", text)

    def test_worst_metal3_is_the_highest_sheet_resistance_on_the_narrowest_line(self):
        self.assertAlmostEqual(study.WORST_SCALE, 103 / 88 * 0.5 / 0.444, places=12)
        text = study.deck([], 125, 3.04, study.WORST_SCALE, 34)
        self.assertIn("Rtrack34 track33 far 4.486\n", text)


class RealRun(unittest.TestCase):
    def test_limit_row_at_the_worst_point(self):
        # the tail bench's row, whose far tail sign-off gave as 0.8612 mA here
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not on the PATH")
        self.assertTrue(study.BIAS.is_file(), f"{study.BIAS} is missing; run make extract")
        with tempfile.TemporaryDirectory() as folder:
            milliamps = study.run(pathlib.Path(folder), study.corners(), HOT + ("125 C", study.row_load.LIMIT_TAILS))
        self.assertAlmostEqual(milliamps, 0.8612, delta=0.0005)


if __name__ == "__main__":
    unittest.main()
