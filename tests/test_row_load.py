"""The committed row load against its generator and a hand figure."""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import row_load


class RowLoadTest(unittest.TestCase):
    def test_committed_file_is_the_generators(self):
        result = subprocess.run([sys.executable, str(ROOT / "flow" / "row_load.py"), "--check"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_track_resistance_and_sources_match_a_hand_figure(self):
        text = row_load.deck()
        # 640 um / 0.5 um = 1280 squares at 88 mohm is 112.6 ohm
        track = sum(float(value) for value in re.findall(r"^Rtrack\d+ \S+ \S+ (\S+)$", text, re.M))
        self.assertAlmostEqual(track, 112.6, delta=0.5)
        # 320 um2 at 12.0 aF and 1280 um of edge at 31.4 aF is 44.0 fF
        capacitance = sum(float(value.rstrip("f")) for value in re.findall(r"^Ctrack\d+ \S+ \S+ (\S+)$", text, re.M))
        self.assertAlmostEqual(capacitance, 44.0, delta=0.5)
        self.assertEqual(len(re.findall(r"^XQsource\d+ collector track\d+ ", text, re.M)), 32)

    def test_collectors_see_the_pairs_of_32_buffers(self):
        # 32 cml_buf_1 tails, each with a 6 um rppd to its pair and one conducting npn13G2 Nx=1
        text = row_load.deck()
        self.assertEqual(re.findall(r"^XRpair pair collector VEE (.*)$", text, re.M), ["rppd w=1.8u l=6u b=0 m=32"])
        emitters = re.findall(r"^XQpair\d+ VCC VCC pair VEE npn13G2 Nx=(\d+)$", text, re.M)
        self.assertEqual(sum(int(nx) for nx in emitters), 32)
        self.assertTrue(all(int(nx) <= 10 for nx in emitters))
        self.assertNotRegex(text, r"(?m)^R\w* VCC ")

    def test_a_changed_or_missing_file_fails_the_check(self):
        with tempfile.TemporaryDirectory() as folder:
            changed = Path(folder) / "row_load.spice"
            changed.write_text(row_load.deck().replace("Rtrack1 VB track1 3.52", "Rtrack1 VB track1 35.2"))
            for path in [changed, Path(folder) / "missing.spice"]:
                result = subprocess.run([sys.executable, str(ROOT / "flow" / "row_load.py"), "--check", "--file", str(path)],
                                        capture_output=True, text=True)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("differs", result.stderr)


class RowLimitTest(unittest.TestCase):
    def test_track_and_sources_match_a_hand_figure(self):
        text = row_load.limit_deck()
        # 88 mohm at 27 C and 3500 ppm/K make 118.2 mohm at 125 C, and 536.16 um / 0.5 um is 1072.32 squares
        self.assertAlmostEqual(row_load.METAL3_HOT_OHM_PER_SQUARE, 0.11818, places=5)
        self.assertAlmostEqual(row_load.LIMIT_TRACK_UM, 536.16, places=9)
        resistors = re.findall(r"^Rtrack(\d+) (\S+) (\S+) (\S+)$", text, re.M)
        self.assertAlmostEqual(sum(float(ohm) for *_, ohm in resistors), 126.73, delta=0.05)
        # 60.96 um across the bias cell with no tail, then 14.4 um a tail
        self.assertEqual(resistors[0][1:], ("VB", "track0", "14.409"))
        self.assertEqual({ohm for *_, ohm in resistors[1:]}, {"3.404"})
        self.assertEqual(resistors[-1][2], "far")
        self.assertEqual(len(resistors), 34)
        self.assertEqual(len(re.findall(r"^XQsource\d+ collector track\d+ ", text, re.M)), 32)
        self.assertIn(".subckt cml_row_limit VB VCC VEE far\n", text)

    def test_collectors_share_the_pair_network_of_the_row_load(self):
        # 32 sources, as in cml_row_load: four Nx=8 diodes and the rppd with m=32
        text = row_load.limit_deck()
        self.assertEqual(re.findall(r"^XQpair\d+ VCC VCC pair VEE npn13G2 Nx=(\d+)$", text, re.M), ["8"] * 4)
        self.assertIn("XRpair pair collector VEE rppd w=1.8u l=6u b=0 m=32\n", text)
        # a count that leaves a remainder gets a smaller diode for it
        self.assertEqual(re.findall(r"Nx=(\d+)\n", row_load.limit_deck(35).split("XRpair")[0]), ["8"] * 4 + ["2"])

    def test_widths_are_those_of_the_cell_lefs(self):
        for cell, width in (("cml_bias_1", row_load.BIAS_CELL_UM), ("cml_buf_1", row_load.TAIL_PITCH_UM)):
            lef = (ROOT / "cells" / cell / f"{cell}.lef").read_text()
            self.assertEqual(float(re.search(r"^\s*SIZE (\S+) BY ", lef, re.M).group(1)), width, cell)

    def test_a_changed_or_missing_limit_file_fails_the_check(self):
        with tempfile.TemporaryDirectory() as folder:
            changed = Path(folder) / "row_limit.spice"
            changed.write_text(row_load.limit_deck().replace("Rtrack33 track32 far 3.404", "Rtrack33 track32 far 2.552"))
            for path in [changed, Path(folder) / "missing.spice"]:
                result = subprocess.run([sys.executable, str(ROOT / "flow" / "row_load.py"), "--check", "--limit-file",
                                         str(path)], capture_output=True, text=True)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn(f"{path} differs", result.stderr)


if __name__ == "__main__":
    unittest.main()
