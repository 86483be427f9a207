"""Tests of flow/tm2_space.py on TopMetal2 stripes drawn into a scratch GDS."""

import json
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHECK = ROOT / "flow" / "tm2_space.py"
TIMEOUT = 120

# the feeds of make block before they were moved apart: 11.8 um stripes 4.2 um apart over 62.48 um
STRIPE = 11.8
RUN = 62.48


def stripes(*boxes, name="block", ind=None):
    """A layout of TopMetal2 boxes (left, width, bottom, length) in um, and IND boxes if given."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    metal = layout.layer(134, 0)
    for left, width, bottom, length in boxes:
        cell.shapes(metal).insert(db.DBox(left, bottom, left + width, bottom + length))
    for box in ind or []:
        cell.shapes(layout.layer(27, 0)).insert(db.DBox(*box))
    return layout


def pair(first, gap, second, run=RUN, bottom=3.8):
    return stripes((0, first, bottom, run), (first + gap, second, bottom, run))


class Case(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="tm2_space_"))

    def run_check(self, layout, *arguments, environment=None):
        gds = self.folder / "case.gds"
        if layout is not None:
            layout.write(str(gds))
        result = subprocess.run([sys.executable, str(CHECK), str(gds), *arguments], cwd=ROOT, capture_output=True,
                                text=True, timeout=TIMEOUT, env=environment)
        lines = [line.removeprefix("tm2_space: ") for line in result.stdout.splitlines()]
        return result.returncode, lines

    def assertPasses(self, layout, *arguments):
        status, lines = self.run_check(layout, *arguments)
        self.assertEqual(status, 0, lines)
        self.assertEqual(len(lines), 1, lines)
        self.assertTrue(lines[0].startswith("pass, "), lines)
        return lines[0]

    def assertFinds(self, layout, count, *arguments):
        status, lines = self.run_check(layout, *arguments)
        self.assertEqual(status, 1, lines)
        self.assertEqual(len(lines), count + 1, lines)
        self.assertTrue(lines[-1].startswith(f"fail, {count} finding"), lines)
        return lines[:-1]

    def assertRefuses(self, layout, text, *arguments, environment=None):
        status, lines = self.run_check(layout, *arguments, environment=environment)
        self.assertEqual(status, 1, lines)
        self.assertEqual(lines[-1], "fail, 1 finding, input not read", lines)
        self.assertIn(text, lines[0])


class Stripes(Case):
    def test_old_feeds_of_the_block_fail_once(self):
        # 16.0 - 11.8 = 4.2 um of space, 62.48 um of run, midway at x 13.9 and y 3.8 + 31.24
        findings = self.assertFinds(pair(STRIPE, 4.2, STRIPE), 1)
        self.assertEqual(findings, ["TM2.bR: 4.200 um of space beside a line wider than 5 um, over a run of 62.48 um, "
                                    "at (13.90, 35.04) in block; the least is 5 um"])

    def test_new_feeds_of_the_block_pass(self):
        summary = self.assertPasses(pair(STRIPE, 5.0, STRIPE))
        self.assertEqual(summary, "pass, block: 2 TopMetal2 shapes, 2 wider than 5 um, space of at least 5 um "
                                  "beside them over runs of more than 50 um")

    def test_space_just_under_the_rule_fails(self):
        findings = self.assertFinds(pair(STRIPE, 4.995, STRIPE), 1)
        self.assertIn("4.995 um of space", findings[0])

    def test_lines_of_exactly_the_width_pass(self):
        self.assertPasses(pair(5.0, 4.2, 5.0))

    def test_wide_line_on_the_left_of_a_narrow_one_fails(self):
        findings = self.assertFinds(pair(5.01, 4.2, 3.0), 1)
        self.assertIn("at (7.11, 35.04)", findings[0])

    def test_wide_line_on_the_right_of_a_narrow_one_fails(self):
        findings = self.assertFinds(pair(3.0, 4.2, 5.01), 1)
        self.assertIn("at (5.10, 35.04)", findings[0])

    def test_run_of_exactly_the_length_passes(self):
        self.assertPasses(pair(STRIPE, 4.2, STRIPE, run=50.0))

    def test_run_just_over_the_length_fails(self):
        findings = self.assertFinds(pair(STRIPE, 4.2, STRIPE, run=50.005), 1)
        self.assertIn("over a run of 50.01 um", findings[0])

    def test_run_counts_only_where_the_lines_face(self):
        # 62.48 um stripes offset by 12.475 um face each other over 50.005 um, and by 12.48 um over 50.00 um
        layout = stripes((0, STRIPE, 0, RUN), (STRIPE + 4.2, STRIPE, 12.475, RUN))
        self.assertIn("over a run of 50.01 um", self.assertFinds(layout, 1)[0])
        self.assertPasses(stripes((0, STRIPE, 0, RUN), (STRIPE + 4.2, STRIPE, 12.48, RUN)))

    def test_each_close_pair_is_one_finding(self):
        layout = stripes((0, STRIPE, 0, RUN), (16.0, STRIPE, 0, RUN), (32.0, STRIPE, 0, RUN), (60.0, STRIPE, 0, RUN))
        findings = self.assertFinds(layout, 2)
        self.assertIn("at (13.90, 31.24)", findings[0])
        self.assertIn("at (29.90, 31.24)", findings[1])

    def test_stripes_under_ind_are_not_checked(self):
        layout = stripes((0, STRIPE, 0, RUN), (16.0, STRIPE, 0, RUN), ind=[(-1, -1, 29, 64)])
        self.assertPasses(layout)

    def test_line_under_ind_beside_a_wide_line_outside_fails(self):
        layout = stripes((0, STRIPE, 0, RUN), (16.0, 3.0, 0, RUN), ind=[(15, -1, 20, 64)])
        self.assertIn("at (13.90, 31.24)", self.assertFinds(layout, 1)[0])

    def test_layout_without_topmetal2_passes(self):
        self.assertIn("0 TopMetal2 shapes", self.assertPasses(stripes()))


class Rules(Case):
    def rules(self, values):
        path = self.folder / "rules.json"
        path.write_text(json.dumps({"drc_rules": values}))
        return str(path)

    def test_values_come_from_the_rule_file(self):
        rules = self.rules({"TM2_bR": 6.0, "TM2_bR_w": 5.0, "TM2_bR_cr": 50.0})
        findings = self.assertFinds(pair(STRIPE, 5.0, STRIPE), 1, "--rules", rules)
        self.assertIn("the least is 6 um", findings[0])

    def test_rule_file_without_a_key_is_refused(self):
        rules = self.rules({"TM2_bR": 5.0, "TM2_bR_w": 5.0})
        self.assertRefuses(pair(STRIPE, 5.0, STRIPE), "has no usable TM2_bR", "--rules", rules)

    def test_garbled_rule_file_is_refused(self):
        path = self.folder / "rules.json"
        path.write_text('{"drc_rules": {"TM2_bR": 5.0,')
        self.assertRefuses(pair(STRIPE, 5.0, STRIPE), "has no usable TM2_bR", "--rules", str(path))

    def test_rule_of_no_width_is_refused(self):
        rules = self.rules({"TM2_bR": 5.0, "TM2_bR_w": 0, "TM2_bR_cr": 50.0})
        self.assertRefuses(pair(STRIPE, 5.0, STRIPE), "not positive", "--rules", rules)

    def test_kit_without_pdk_root_is_refused(self):
        environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
        self.assertRefuses(pair(STRIPE, 5.0, STRIPE), "PDK_ROOT is not set", environment=environment)

    def test_kit_rule_file_is_found(self):
        self.assertTrue(os.environ.get("PDK_ROOT"), "PDK_ROOT is not set")
        self.assertPasses(pair(STRIPE, 5.0, STRIPE))


class Inputs(Case):
    def test_missing_gds_is_refused(self):
        self.assertRefuses(None, "cannot read GDS")

    def test_garbled_gds_is_refused(self):
        (self.folder / "case.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02")
        self.assertRefuses(None, "cannot read GDS")

    def test_two_top_cells_need_a_name(self):
        layout = pair(STRIPE, 4.2, STRIPE)
        layout.create_cell("other")
        self.assertRefuses(layout, "2 top cells")
        self.assertFinds(layout, 1, "--top", "block")

    def test_named_top_that_is_missing_is_refused(self):
        self.assertRefuses(pair(STRIPE, 5.0, STRIPE), "has no cell missing_top", "--top", "missing_top")


if __name__ == "__main__":
    unittest.main()
