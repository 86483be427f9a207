"""Tests of flow/vb_check.py on small hand-written blocks in tests/cases/vb."""

import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHECK = ROOT / "flow" / "vb_check.py"
sys.path.insert(0, str(ROOT / "flow"))

import vb_check  # noqa: E402
CASES = "tests/cases/vb"
TEST_LEF = f"{CASES}/cells.lef"
TEST_SCHEMATIC = f"{CASES}/cells.spice"
CELL_LEFS = ["cells/cml_site.lef"] + sorted(str(path.relative_to(ROOT)) for path in ROOT.glob("cells/*/*.lef"))
CELL_SCHEMATICS = sorted(str(path.relative_to(ROOT)) for path in ROOT.glob("cells/*/*.spice"))
TIMEOUT = 120


def tech_lef():
    return str(pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef"
               / "sg13g2_tech.lef")


def run(def_path, lefs=(TEST_LEF,), bias="vb_bias", schematics=(TEST_SCHEMATIC,)):
    command = [sys.executable, str(CHECK), "--def", def_path]
    for lef in lefs:
        command += ["--lef", lef]
    for schematic in schematics:
        command += ["--schematic", schematic]
    if bias:
        command += ["--bias", bias]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    lines = [line.removeprefix("vb_check: ") for line in result.stdout.splitlines()]
    return result.returncode, lines, result.stderr


class PassingBlocks(unittest.TestCase):
    def test_good_two_row_block_passes(self):
        status, lines, errors = run(f"{CASES}/good.def")
        self.assertEqual(status, 0, lines + [errors])
        self.assertEqual(lines, ["pass, 19 VB pins on 2 nets in 2 rows, at most 2 tails and 14.40 um of VB track a row"])

    def test_property_value_over_lines_in_a_lef_passes(self):
        status, lines, errors = run(f"{CASES}/good.def", (f"{CASES}/property_lines.lef",))
        self.assertEqual(status, 0, lines + [errors])

    def test_our_cells_after_the_kit_technology_lef_pass(self):
        status, lines, errors = run(f"{CASES}/cml_rows.def", [tech_lef()] + CELL_LEFS, bias=None,
                                    schematics=CELL_SCHEMATICS)
        self.assertEqual(status, 0, lines + [errors])
        self.assertEqual(lines, ["pass, 4 VB pins on 2 nets in 2 rows, at most 1 tail and 75.36 um of VB track a row"])

    def test_openroad_rewrite_of_the_good_blocks_passes(self):
        # OpenROAD reads each passing case and writes it again, so the check meets write_def's own form
        openroad = shutil.which("openroad")
        self.assertIsNotNone(openroad, "openroad is not on PATH")
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            for name, lefs in (("good", [TEST_LEF]), ("cml_rows", CELL_LEFS)):
                reads = "".join(f"read_lef {ROOT / lef}\n" for lef in [tech_lef()] + lefs)
                script = folder / f"{name}.tcl"
                script.write_text(f"{reads}read_def {ROOT / CASES / name}.def\nwrite_def {folder / name}.def\n")
                result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                                        capture_output=True, text=True, timeout=TIMEOUT)
                self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
                self.assertNotIn("[ERROR", result.stdout)
                status, lines, errors = run(str(folder / f"{name}.def"), lefs, bias="vb_bias" if name == "good" else None,
                                            schematics=[TEST_SCHEMATIC] if name == "good" else CELL_SCHEMATICS)
                self.assertEqual(status, 0, lines + [errors])
                self.assertTrue(lines[-1].startswith("pass, "), lines)


class FindingCase(unittest.TestCase):
    def assertFindings(self, case, expected, **options):
        status, lines, errors = run(f"{CASES}/{case}", **options)
        self.assertEqual(status, 1, lines + [errors])
        self.assertEqual(lines[:-1], expected)
        count = len(expected)
        self.assertTrue(lines[-1].startswith(f"fail, {count} finding{'' if count == 1 else 's'} ("), lines)


class Findings(FindingCase):
    def test_planted_router_wire_on_a_vb_net_fails(self):
        self.assertFindings("routed_wire.def", [
            "net VB_0 is listed in NETS (line 58), so it is not marked special",
            "net VB_0 has router wiring in NETS (line 58): ROUTED Metal3, NEW Metal2",
        ])

    def test_vb_net_under_nets_without_wire_fails(self):
        self.assertFindings("nets_no_wire.def", ["net VB_1 is listed in NETS (line 56), so it is not marked special"])

    def test_vb_pins_left_under_nets_by_a_special_net_fail(self):
        # the form write_def gives when only the net, and not its pins, was marked special
        self.assertFindings("pins_not_special.def", [
            "net VB_0 is listed in NETS (line 56), so it is not marked special",
            "net VB_1 is listed in NETS (line 58), so it is not marked special",
        ])

    def test_special_wiring_on_a_vb_net_fails(self):
        self.assertFindings("special_wiring.def", [
            "net VB_0 has special wiring in SPECIALNETS (line 47): ROUTED Metal3, and the flow draws none",
        ])

    def test_two_rows_on_one_vb_net_fail(self):
        self.assertFindings("two_rows_one_net.def", [
            "net VB_0 spans rows ROW_0 and ROW_1 (ROW_0: r0_bias r0_buf0 r0_buf1 6 more, ROW_1: r1_buf0)",
            "row ROW_1 has VB pins on 2 nets: VB_0, VB_1",
        ])

    def test_wildcard_vb_net_over_two_rows_fails(self):
        self.assertFindings("wildcard_two_rows.def", [
            "net VB_0 spans rows ROW_0 and ROW_1 (ROW_0: r0_bias r0_buf0 r0_buf1 6 more, "
            "ROW_1: r1_bias r1_buf0 r1_fill0 7 more)",
            "net VB_0 holds 2 vb_bias (r0_bias, r1_bias), not exactly one",
        ])

    def test_component_one_row_pitch_up_on_the_first_rows_net_fails(self):
        self.assertFindings("next_row.def", [
            "net VB_0 spans rows ROW_0 and ROW_1 (ROW_0: r0_bias r0_buf0 r0_buf1 6 more, ROW_1: r0_fill6)",
            "row ROW_1 has VB pins on 2 nets: VB_0, VB_1",
        ])

    def test_vb_pin_on_no_net_fails(self):
        self.assertFindings("no_net.def", ["VB pin of r0_fill0 (vb_fill) is on no net"])

    def test_vb_pin_on_two_nets_fails(self):
        self.assertFindings("two_nets.def", [
            "VB pin of r0_fill0 (vb_fill) is on 2 nets: VB_0, VB_1",
            "net VB_1 spans rows ROW_0 and ROW_1 (ROW_0: r0_fill0, ROW_1: r1_bias r1_buf0 r1_fill0 7 more)",
        ])

    def test_vb_net_holding_an_input_pin_fails(self):
        self.assertFindings("holds_a.def", ["net VB_0 holds r0_buf0/A, which is not a VB pin"])

    def test_vb_net_holding_a_block_pin_fails(self):
        self.assertFindings("holds_block_pin.def", ["net VB_0 holds block pin vb_out"])

    def test_block_pin_on_a_vb_net_by_its_pins_entry_alone_fails(self):
        self.assertFindings("block_pin_by_pins.def", ["net VB_1 holds block pin vb_out"])

    def test_two_bias_cells_on_one_row_net_fail(self):
        self.assertFindings("two_bias.def", ["net VB_0 holds 2 vb_bias (r0_bias, r0_bias2), not exactly one"])

    def test_vb_net_without_bias_cell_fails(self):
        self.assertFindings("no_bias.def", [
            "net VB_1 holds no vb_bias",
            "row ROW_1 starts with r1_buf0 (vb_buf), not vb_bias",
            "row ROW_1 has a gap of 10 sites in its VB track from x 960 to 5760, before r1_buf0",
        ])

    def test_unplaced_component_fails(self):
        self.assertFindings("unplaced.def", [
            "r0_fill0 (vb_fill) is not placed",
            "row ROW_0 has a gap of 2 sites in its VB track from x 8160 to 9120, between r0_buf0 and r0_fill1",
        ])


class RowLimits(FindingCase):
    """Each case sits one step past a limit that good.def meets exactly."""

    def test_one_unit_above_the_row_fails(self):
        self.assertFindings("y_off.def", [
            "r0_fill0 (vb_fill) at ( 8160 4801 ) N sits in no row, because no ROW starts at y 4801",
            "row ROW_0 has a gap of 2 sites in its VB track from x 8160 to 9120, between r0_buf0 and r0_fill1",
        ])

    def test_one_site_past_the_row_end_fails(self):
        self.assertFindings("row_end.def", [
            "r0_buf1 (vb_buf) at ( 13440 4800 ) N sits in no row, because x 13440 to 15840 leaves row ROW_0 "
            "(x 960 to 15360)",
            "row ROW_0 has a gap of 5 sites in its VB track from x 12960 to 15360, after r0_fill5",
        ])

    def test_one_site_before_the_row_start_fails(self):
        self.assertFindings("row_start.def", [
            "r0_bias (vb_bias) at ( 480 4800 ) N sits in no row, because x 480 to 5280 leaves row ROW_0 "
            "(x 960 to 15360)",
            "row ROW_0 starts with r0_buf0 (vb_buf), not vb_bias",
            "row ROW_0 has a gap of 10 sites in its VB track from x 960 to 5760, before r0_buf0",
        ])

    def test_one_unit_off_the_site_grid_fails(self):
        self.assertFindings("off_grid.def", [
            "r0_fill0 (vb_fill) at ( 8161 4800 ) N sits in no row, because x 8161 is off the site grid of row ROW_0",
            "row ROW_0 has a gap of 2 sites in its VB track from x 8160 to 9120, between r0_buf0 and r0_fill1",
        ])

    def test_unflipped_cell_in_a_flipped_row_fails(self):
        self.assertFindings("orient.def", [
            "r1_fill0 (vb_fill) at ( 8160 35040 ) N sits in no row, because N does not fit FS row ROW_1",
            "row ROW_1 has a gap of 2 sites in its VB track from x 8160 to 9120, between r1_buf0 and r1_fill1",
        ])

    def test_cell_lower_than_its_rows_site_fails(self):
        self.assertFindings("tall_row.def", [
            f"{name} ({macro}) at ( {x} 35040 ) {orient} sits in no row, because it is 30240 tall and row ROW_1 is 60480"
            for name, macro, x, orient in (("r1_bias", "vb_bias", 960, "FS"), ("r1_buf0", "vb_buf", 5760, "S"),
                                           ("r1_fill0", "vb_fill", 8160, "FS"), ("r1_fill1", "vb_fill1", 9120, "FS"),
                                           ("r1_fill2", "vb_fill", 9600, "FS"), ("r1_fill3", "vb_fill", 10560, "S"),
                                           ("r1_fill4", "vb_fill", 11520, "FS"), ("r1_fill5", "vb_fill", 12480, "FS"),
                                           ("r1_fill6", "vb_fill", 13440, "FS"), ("r1_fill7", "vb_fill", 14400, "FS"))
        ])

    def test_cell_in_two_rows_fails(self):
        self.assertFindings("overlapping_rows.def", [
            f"{name} ({macro}) at ( {x} 4800 ) {orient} sits in rows ROW_0 and ROW_0B"
            for name, macro, x, orient in (("r0_bias", "vb_bias", 960, "N"), ("r0_buf0", "vb_buf", 5760, "FN"),
                                           ("r0_buf1", "vb_buf", 12960, "N"), ("r0_fill0", "vb_fill", 8160, "N"),
                                           ("r0_fill1", "vb_fill1", 9120, "N"), ("r0_fill2", "vb_fill", 9600, "FN"),
                                           ("r0_fill3", "vb_fill", 10560, "N"), ("r0_fill4", "vb_fill", 11520, "N"),
                                           ("r0_fill5", "vb_fill1", 12480, "N"))
        ])


class TrackLimits(FindingCase):
    """good.def abuts the cells of each row from its bias cell to the row's last site."""

    def test_one_site_gap_between_two_cells_fails(self):
        self.assertFindings("gap_between.def", [
            "row ROW_0 has a gap of 1 site in its VB track from x 9120 to 9600, between r0_fill0 and r0_fill2",
        ])

    def test_one_site_gap_at_the_row_start_fails(self):
        self.assertFindings("gap_start.def", [
            "row ROW_0 has a gap of 1 site in its VB track from x 960 to 1440, before r0_bias",
        ])

    def test_one_site_gap_at_the_row_end_fails(self):
        self.assertFindings("gap_end.def", [
            "row ROW_0 has a gap of 1 site in its VB track from x 14880 to 15360, after r0_buf1",
        ])

    def test_one_site_overlap_fails(self):
        self.assertFindings("overlap.def", [
            "row ROW_0 has r0_fill1 and r0_fill2 overlapping by 1 site from x 9600 to 10080",
        ])

    def test_bias_cell_second_in_its_row_fails(self):
        # the bias cell is still listed first in COMPONENTS, so only its x can tell
        self.assertFindings("bias_second.def", ["row ROW_1 starts with r1_buf0 (vb_buf), not vb_bias"])

    def test_cell_without_vb_in_a_row_fails(self):
        self.assertFindings("plain_cell.def", [
            "row ROW_0 has a gap of 5 sites in its VB track from x 12960 to 15360, after r0_fill5",
            "r0_buf1 (vb_plain) at ( 12960 4800 ) N sits in row ROW_0 and has no VB pin",
        ])

    def test_cells_without_vb_abutting_the_rows_pass(self):
        status, lines, errors = run(f"{CASES}/plain_beside.def")
        self.assertEqual(status, 0, lines + [errors])
        self.assertEqual(lines, ["pass, 19 VB pins on 2 nets in 2 rows, at most 2 tails and 14.40 um of VB track a row"])

    def test_cells_without_vb_one_unit_into_the_rows_fail(self):
        self.assertFindings("plain_edge.def", [
            "plain0 (vb_plain) at ( 15359 4800 ) N sits in row ROW_0 and has no VB pin",
            "plain3 (vb_plain) at ( 960 -25439 ) FS sits in row ROW_0 and has no VB pin",
            "plain4 (vb_plain) at ( 960 2401 ) E sits in row ROW_0 and has no VB pin",
            "plain1 (vb_plain) at ( -1439 35040 ) FS sits in row ROW_1 and has no VB pin",
            "plain2 (vb_plain) at ( 960 65279 ) N sits in row ROW_1 and has no VB pin",
        ])


class TailLimits(FindingCase):
    """Tails and VB track of one bias cell, at most 33 and 536.16 um; each case's other row is well inside."""

    def test_33_tails_pass(self):
        # a pair counts two, a bank eight and a filler none
        status, lines, errors = run(f"{CASES}/count_inside.def")
        self.assertEqual(status, 0, lines + [errors])
        self.assertEqual(lines, ["pass, 18 VB pins on 2 nets in 2 rows, at most 33 tails and 249.60 um of VB track a row"])

    def test_34_tails_fail(self):
        self.assertFindings("count_past.def", [
            "row ROW_0: r0_bias (vb_bias) serves 34 tails over 76.80 um of VB track, past the limit of 33 tails",
        ])

    def test_farthest_tail_at_the_track_limit_passes(self):
        # a filler after the farthest tail takes the row past 536.16 um and does not count
        status, lines, errors = run(f"{CASES}/length_inside.def")
        self.assertEqual(status, 0, lines + [errors])
        self.assertEqual(lines, ["pass, 19 VB pins on 2 nets in 2 rows, at most 18 tails and 536.16 um of VB track a row"])

    def test_farthest_tail_one_site_past_the_track_limit_fails(self):
        self.assertFindings("length_past.def", [
            "row ROW_0: r0_bias (vb_bias) serves 1 tail over 536.64 um of VB track, past the limit of 536.16 um",
        ])

    def test_limits_are_those_of_the_row_load(self):
        self.assertEqual((vb_check.LIMIT_TAILS, vb_check.LIMIT_TRACK), (33, 536160))

    def test_a_tail_is_an_npn13g2_with_its_base_on_vb(self):
        # vb_pair also has an HBT with VB on its collector
        found = {macro: vb_check.tails_of(macro, [TEST_SCHEMATIC]) for macro in ("vb_buf", "vb_pair", "vb_bank", "vb_span")}
        self.assertEqual(found, {"vb_buf": 1, "vb_pair": 2, "vb_bank": 8, "vb_span": 0})

    def test_tails_of_our_cells(self):
        cells = ["cml_buf_1", "cml_bufef_1", "cml_latch_1"] + [f"cml_fill_{sites}" for sites in (4, 5, 6, 7, 8, 16)]
        found = {cell: vb_check.tails_of(cell, CELL_SCHEMATICS) for cell in cells}
        self.assertEqual(found, {cell: 0 if "fill" in cell else 1 for cell in cells})


class UnreadableInput(unittest.TestCase):
    def assertUnread(self, case, message, **options):
        status, lines, errors = run(case, **options)
        self.assertEqual(status, 1, lines + [errors])
        self.assertEqual(lines, [message, "fail, 1 finding, input not read"])

    def test_truncated_def_fails(self):
        self.assertUnread(f"{CASES}/truncated.def",
                          f"cannot read DEF {CASES}/truncated.def: line 66: the statement is cut off before its ';'")

    def test_def_without_components_fails(self):
        self.assertUnread(f"{CASES}/no_components.def",
                          f"cannot read DEF {CASES}/no_components.def: there is no COMPONENTS section")

    def test_missing_def_fails(self):
        self.assertUnread(f"{CASES}/absent.def", f"cannot read DEF {CASES}/absent.def: No such file or directory")

    def test_missing_lef_fails(self):
        self.assertUnread(f"{CASES}/good.def", f"cannot read LEF {CASES}/absent.lef: No such file or directory",
                          lefs=(TEST_LEF, f"{CASES}/absent.lef"))

    def test_truncated_lef_fails(self):
        self.assertUnread(f"{CASES}/good.def",
                          f"cannot read LEF {CASES}/truncated.lef: line 69: the statement is cut off before its ';'",
                          lefs=(f"{CASES}/truncated.lef",))

    def test_lef_quote_left_open_fails(self):
        self.assertUnread(f"{CASES}/good.def", f"cannot read LEF {CASES}/open_quote.lef: line 2: "
                          "a quoted string runs over lines outside a LEF property", lefs=(f"{CASES}/open_quote.lef",))

    def test_component_of_a_macro_no_lef_has_fails(self):
        self.assertUnread(f"{CASES}/unknown_macro.def", f"cannot read DEF {CASES}/unknown_macro.def: line 18: "
                          "component r0_fill0 is of macro vb_inv, which no LEF defines")

    def test_unread_component_option_fails(self):
        self.assertUnread(f"{CASES}/unknown_option.def",
                          f"cannot read DEF {CASES}/unknown_option.def: line 16: + SPIN is not read in component r0_bias")

    def test_section_count_other_than_its_items_fails(self):
        self.assertUnread(f"{CASES}/count.def", f"cannot read DEF {CASES}/count.def: line 15: COMPONENTS 20 holds 19 items")

    def test_other_def_units_fail(self):
        self.assertUnread(f"{CASES}/units.def",
                          f"cannot read DEF {CASES}/units.def: line 5: UNITS DISTANCE MICRONS 2000 is not handled, only 1000")

    def test_bias_macro_missing_from_the_lefs_fails(self):
        self.assertUnread(f"{CASES}/good.def", "bias macro cml_bias_1 is in no LEF", bias=None)

    def test_macro_in_no_schematic_fails(self):
        self.assertUnread(f"{CASES}/count_inside.def", "no schematic given defines vb_bank, so its tails are not known",
                          schematics=("cells/cml_buf_1/cml_buf_1.spice",))

    def test_macro_in_two_schematics_fails(self):
        self.assertUnread(f"{CASES}/good.def",
                          f"vb_buf is defined in 2 schematics: {TEST_SCHEMATIC}, {CASES}/no_vb_port.spice",
                          schematics=(TEST_SCHEMATIC, f"{CASES}/no_vb_port.spice"))

    def test_missing_schematic_fails(self):
        self.assertUnread(f"{CASES}/good.def", f"cannot read schematic {CASES}/absent.spice: No such file or directory",
                          schematics=(TEST_SCHEMATIC, f"{CASES}/absent.spice"))

    def test_subcircuit_cut_off_fails(self):
        self.assertUnread(f"{CASES}/good.def", f"cannot read vb_buf: schematic {CASES}/unterminated.spice: "
                          "a .subckt is not closed by .ends", schematics=(f"{CASES}/unterminated.spice",))

    def test_schematic_without_a_vb_port_fails(self):
        self.assertUnread(f"{CASES}/good.def", f"the schematic of vb_buf in {CASES}/no_vb_port.spice has no port VB",
                          schematics=(f"{CASES}/no_vb_port.spice",))

    def test_block_without_vb_pins_fails(self):
        status, lines, errors = run(f"{CASES}/no_vb.def")
        self.assertEqual(status, 1, lines + [errors])
        self.assertEqual(lines, ["no component has a pin VB",
                                 "fail, 1 finding (0 VB pins on 0 nets in 0 rows, at most 0 tails and 0.00 um of VB "
                                 "track a row)"])

    def test_missing_argument_fails(self):
        result = subprocess.run([sys.executable, str(CHECK), "--def", f"{CASES}/good.def"], cwd=ROOT,
                                capture_output=True, text=True, timeout=TIMEOUT)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout.splitlines()[-1], "vb_check: fail, the check did not run")

    def test_missing_schematic_argument_fails(self):
        status, lines, errors = run(f"{CASES}/good.def", schematics=())
        self.assertEqual(status, 1, lines + [errors])
        self.assertEqual(lines, ["the following arguments are required: --schematic", "fail, the check did not run"])


if __name__ == "__main__":
    unittest.main()
