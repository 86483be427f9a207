"""Tests of flow/grid_check.py on small hand-written blocks in tests/cases/grid."""

import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHECK = ROOT / "flow" / "grid_check.py"
CASES = "tests/cases/grid"
TIMEOUT = 120

SHORT = "3 rails, 9 straps, 3 feeds"
SHORT_FEEDS = "largest feed gap none and end distance 22.80 um"
STACK = "strap_topvia1, strap_via1, strap_via2, strap_via3, strap_via4"
LONG = "2 rails, 54 straps, 4 feeds, largest strap gap 25 sites and end distance 12 sites"


def tech_lef():
    return str(pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef"
               / "sg13g2_tech.lef")


def run(*arguments):
    result = subprocess.run([sys.executable, str(CHECK), *arguments], cwd=ROOT, capture_output=True, text=True,
                            timeout=TIMEOUT)
    lines = [line.removeprefix("grid_check: ") for line in result.stdout.splitlines()]
    return result.returncode, lines, result.stderr


def run_case(case):
    return run("--def", f"{CASES}/{case}")


class PassingGrids(unittest.TestCase):
    def assertPasses(self, case, summary):
        status, lines, errors = run_case(case)
        self.assertEqual(status, 0, lines + [errors])
        self.assertEqual(lines, [f"pass, {summary}"])

    def test_good_two_row_block_passes(self):
        # strap gaps of 25 then 12 sites on one rail and 12 then 25 on the next, ends of 12 and 11 both ways
        self.assertPasses("good.def", f"{SHORT}, largest strap gap 25 sites and end distance 12 sites, {SHORT_FEEDS}")

    def test_feeds_192_um_apart_and_102_um_from_the_end_pass(self):
        # the wider feed gap on the lower rail, the longer end on the upper
        self.assertPasses("feed_192.def", f"{LONG}, largest feed gap 192.00 um and end distance 102.00 um")

    def test_feeds_192_um_apart_and_102_um_from_the_end_in_the_other_order_pass(self):
        self.assertPasses("feed_order.def", f"{LONG}, largest feed gap 192.00 um and end distance 102.00 um")

    def test_openroad_rewrite_of_the_passing_blocks_passes(self):
        # OpenROAD reads each passing case and writes it again, so the check meets write_def's own form
        openroad = shutil.which("openroad")
        self.assertIsNotNone(openroad, "openroad is not on PATH")
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            for name in ("good", "feed_192"):
                script = folder / f"{name}.tcl"
                script.write_text(f"read_lef {tech_lef()}\nread_lef {ROOT / 'cells' / 'cml_site.lef'}\n"
                                  f"read_def {ROOT / CASES / name}.def\nwrite_def {folder / name}.def\n")
                result = subprocess.run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                        cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
                self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
                self.assertNotIn("[ERROR", result.stdout)
                status, lines, errors = run("--def", str(folder / f"{name}.def"))
                self.assertEqual(status, 0, lines + [errors])
                self.assertEqual(len(lines), 1, lines)
                self.assertTrue(lines[0].startswith("pass, "), lines)


class Findings(unittest.TestCase):
    def assertFindings(self, case, expected, summary=None):
        status, lines, errors = run_case(case)
        self.assertEqual(status, 1, lines + [errors])
        self.assertEqual(lines[:-1], expected)
        count = len(expected)
        self.assertTrue(lines[-1].startswith(f"fail, {count} finding{'' if count == 1 else 's'} ("), lines)
        if summary is not None:
            self.assertEqual(lines[-1], f"fail, {count} finding{'' if count == 1 else 's'} ({summary})")

    def test_strap_gap_of_26_sites_fails(self):
        self.assertFindings("gap_26.def", ["VEE rail at y 4800: straps at x 10560 and 23040 are 26 sites apart, "
                                           "over 25 sites"],
                            f"{SHORT}, largest strap gap 26 sites and end distance 12 sites, {SHORT_FEEDS}")

    def test_first_strap_13_sites_from_the_left_end_fails(self):
        self.assertFindings("end_13.def", ["VEE rail at y 65280: the first strap at x 11040 is 13 sites from the left "
                                           "end at x 4800, over 12 sites"],
                            f"{SHORT}, largest strap gap 25 sites and end distance 13 sites, {SHORT_FEEDS}")

    def test_last_strap_13_sites_from_the_right_end_fails(self):
        self.assertFindings("end_right_13.def", ["VCC rail at y 35040: the last strap at x 27360 is 13 sites from the "
                                                 "right end at x 33600, over 12 sites"],
                            f"{SHORT}, largest strap gap 25 sites and end distance 13 sites, {SHORT_FEEDS}")

    def test_strap_with_8_cuts_of_via3_fails(self):
        self.assertFindings("via3_8.def", ["VEE rail at y 4800: the strap at x 22560 has 8 Via3 cuts, 9 needed"])

    def test_strap_without_its_topvia1_fails(self):
        self.assertFindings("no_topvia1.def", ["VCC rail at y 35040: the strap at x 15840 has no TopVia1 cut, "
                                               "3 needed"])

    def test_strap_with_2_topvia1_fails(self):
        self.assertFindings("topvia1_2.def", ["VEE rail at y 4800: the strap at x 28320 has 2 TopVia1 cuts, 3 needed"])

    def test_feed_of_5_topvia2_fails(self):
        self.assertFindings("topvia2_5.def", ["VEE rail at y 65280: the feed at x 10800 has 5 TopVia2 cuts, 6 needed"])

    def test_feeds_193_um_apart_fail(self):
        self.assertFindings("feed_193.def", ["VEE rail at y 4800: feeds at x 64800 and 257800 are 193.00 um apart, "
                                             "over 192.00 um"],
                            f"{LONG}, largest feed gap 193.00 um and end distance 102.00 um")

    def test_first_feed_103_um_from_the_left_end_fails(self):
        self.assertFindings("feed_end_103.def", ["VCC rail at y 35040: the first feed at x 107800 is 103.00 um from "
                                                 "the left end at x 4800, over 102.00 um"],
                            f"{LONG}, largest feed gap 192.00 um and end distance 103.00 um")

    def test_last_feed_103_um_from_the_right_end_fails(self):
        self.assertFindings("feed_end_right_103.def", ["VEE rail at y 4800: the last feed at x 213800 is 103.00 um "
                                                       "from the right end at x 316800, over 102.00 um"],
                            f"{LONG}, largest feed gap 190.00 um and end distance 103.00 um")

    def test_feed_under_the_stripe_of_the_other_net_fails(self):
        self.assertFindings("uncovered_feed.def", ["VCC rail at y 35040: the feed at x 10800 lies under no TopMetal2 "
                                                   "stripe of VCC"])

    def test_vcc_strap_on_a_vee_rail_fails(self):
        self.assertFindings("vcc_on_vee.def", [
            f"VEE rail at y 4800: vias of VCC at x 22560 ({STACK})",
            "VEE rail at y 4800: straps at x 10560 and 28320 are 37 sites apart, over 25 sites",
        ])

    def test_strap_beyond_the_row_end_fails(self):
        self.assertFindings("beyond_end.def", ["VCC rail at y 35040: vias at x 34080 lie beyond the row ends at x 4800 "
                                               "and 33600"])

    def test_rows_that_give_one_rail_two_nets_fail(self):
        self.assertFindings("same_orient.def", [
            "the rail at y 35040 is VCC for ROW_0 and VEE for ROW_1, so its vias are not checked",
            f"VCC rail at y 65280: vias of VEE at x 10560 ({STACK})",
            "VCC rail at y 65280: vias of VEE at x 10800 (feed_topvia2)",
            f"VCC rail at y 65280: vias of VEE at x 22560 ({STACK})",
            f"VCC rail at y 65280: vias of VEE at x 27840 ({STACK})",
            "VCC rail at y 65280 has no strap",
            "VCC rail at y 65280 has no feed",
        ])

    def test_via_not_defined_in_vias_fails(self):
        self.assertFindings("undefined_via.def", [
            "via strap_via5 of VEE at ( 22560 4800 ) is not defined in VIAS",
            "VEE rail at y 4800: the strap at x 22560 has no Via4 cut, 9 needed",
        ])

    def test_generated_via_is_not_counted(self):
        self.assertFindings("viarule.def", [
            "via strap_via2_rule is generated from VIARULE Via2_rule, and only cuts drawn with RECT are counted",
            "VCC rail at y 35040: the strap at x 15840 has no Via2 cut, 9 needed",
        ])

    def test_via_off_the_rail_fails(self):
        self.assertFindings("off_rail.def", [
            "via strap_via1 of VEE at ( 10560 4900 ) is on no rail",
            "VEE rail at y 4800: the strap at x 10560 has no Via1 cut, 9 needed",
        ])

    def test_rail_without_straps_fails(self):
        self.assertFindings("rail_no_straps.def", ["VEE rail at y 65280 has no strap"])

    def test_block_without_straps_fails(self):
        self.assertFindings("no_straps.def", [
            "VEE rail at y 4800 has no strap",
            "VCC rail at y 35040 has no strap",
            "VEE rail at y 65280 has no strap",
            "the DEF has no strap on any rail",
        ], f"3 rails, 0 straps, 3 feeds, largest strap gap none and end distance none, {SHORT_FEEDS}")


class Unreadable(unittest.TestCase):
    def assertUnread(self, arguments, message):
        status, lines, errors = run(*arguments)
        self.assertEqual(status, 1, lines + [errors])
        self.assertEqual(lines, [message, "fail, 1 finding, input not read"])

    def test_garbled_coordinate_fails(self):
        self.assertUnread(["--def", f"{CASES}/garbled.def"],
                          f"cannot read DEF {CASES}/garbled.def: line 51: '652O0' is not a whole number")

    def test_file_cut_off_in_specialnets_fails(self):
        self.assertUnread(["--def", f"{CASES}/truncated.def"],
                          f"cannot read DEF {CASES}/truncated.def: line 51: the statement is cut off before its ';'")

    def test_missing_file_fails(self):
        self.assertUnread(["--def", f"{CASES}/absent.def"],
                          f"cannot read DEF {CASES}/absent.def: No such file or directory")

    def test_def_without_specialnets_fails(self):
        self.assertUnread(["--def", f"{CASES}/no_specialnets.def"],
                          f"cannot read DEF {CASES}/no_specialnets.def: there is no SPECIALNETS section")

    def test_def_without_vias_fails(self):
        self.assertUnread(["--def", f"{CASES}/no_vias.def"],
                          f"cannot read DEF {CASES}/no_vias.def: there is no VIAS section")

    def test_polygon_in_the_wiring_fails(self):
        self.assertUnread(["--def", f"{CASES}/polygon.def"],
                          f"cannot read DEF {CASES}/polygon.def: line 51: + POLYGON in net VEE is not handled")

    def test_no_def_argument_fails(self):
        status, lines, errors = run()
        self.assertEqual(status, 1, lines + [errors])
        self.assertEqual(lines, ["the following arguments are required: --def", "fail, the check did not run"])


if __name__ == "__main__":
    unittest.main()
