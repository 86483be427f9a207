"""Tests of benches/worst.py and flow/soa_bench.py."""

import os
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "tests"))

from post_script import GOOD_LOG, PostScriptCase  # noqa: E402
import soa_bench  # noqa: E402

WORST = ROOT / "benches" / "worst.py"

STEERING = "steering test\n* expect op : share_pct : level0_pos level1_pos\n"
SWING = "swing test\n* expect dc : swing_mv : xbuf.y xbuf.y_n\n"
SOA = """soa test
* expect on off toggle : vce_v vbc_v vbe_reverse_v ic_ma : xbuf.xq1 xbuf.xq2
* expect on off : state_mv : xlatch.q
"""

BIAS = """* stand-in bias
.subckt cml_bias_1 VB VCC VEE
XQ1 VB VB emitter VEE npn13G2 Nx=1
XR1 emitter VEE VEE rppd w=1.8u l=1.47u b=0
.ends cml_bias_1
"""

FOLLOWER = """* stand-in follower buffer
.subckt cml_bufef_1 A A_N Y Y_N VB VCC VEE
XQ1 out_n A pair VEE npn13G2 Nx=1
XQ2 out A_N pair VEE npn13G2 Nx=1
XR1 VCC out_n VEE rppd w=1.8u l=1.82u b=0
XR2 VCC out VEE rppd w=1.8u l=1.82u b=0
XQ3 pair VB VEE VEE npn13G2 Nx=1
XQ4 VCC out Y VEE npn13G2 Nx=1
XQ5 VCC out_n Y_N VEE npn13G2 Nx=1
XR3 Y VEE VEE rppd w=1.8u l=31.1u b=0
XR4 Y_N VEE VEE rppd w=1.8u l=31.1u b=0
.ends cml_bufef_1
"""


def soa_lines(vce=None, state=300.0):
    """Data of the SOA test deck, with VCE of xbuf.xq1 and xbuf.xq2 at 'on' as given."""
    vce = vce or {"xbuf.xq1": 1.2, "xbuf.xq2": 1.1}
    lines = []
    for condition in ("on", "off", "toggle"):
        for device in ("xbuf.xq1", "xbuf.xq2"):
            values = {"vce_v": vce[device] if condition == "on" else 1.0, "vbc_v": 0.3,
                      "vbe_reverse_v": -0.5, "ic_ma": 1.0}
            lines += [f"{condition} {device} {quantity} {value}" for quantity, value in values.items()]
    lines += [f"{condition} xlatch.q state_mv {state}" for condition in ("on", "off")]
    return lines


def npn_names(path):
    """npn13G2 instances of a schematic, read without slicegen."""
    return [match[1].lower() for match in re.finditer(r"(?im)^(X\S+)\s.*\snpn13G2(\s|$)", pathlib.Path(path).read_text())]


class WorstTest(PostScriptCase):
    def run_worst(self, bench, deck, lines, log=GOOD_LOG):
        deck_path = self.root / f"{bench}.sp"
        deck_path.write_text(deck)
        return self.run_post(WORST, deck_path, lines, log)

    def test_least_share_in_both_orders(self):
        for first, second in ((99.2, 99.9), (99.9, 99.2)):
            with self.subTest(first=first, second=second):
                found = self.figures(self.run_worst("steering", STEERING, [
                    f"op level0_pos share_pct {first}", f"op level1_pos share_pct {second}"]))
                case = "level0_pos" if first < second else "level1_pos"
                self.assertEqual(found["share_min_pct"], (99.2, f"{case}, op"))

    def test_least_and_greatest_swing_in_both_orders(self):
        for first, second in ((260.0, 330.0), (330.0, 260.0)):
            with self.subTest(first=first, second=second):
                found = self.figures(self.run_worst("swing", SWING, [
                    f"dc xbuf.y swing_mv {first}", f"dc xbuf.y_n swing_mv {second}"]))
                self.assertEqual(found["min_mv"][0], 260.0)
                self.assertEqual(found["max_mv"][0], 330.0)
                self.assertEqual(found["min_mv"][1], "xbuf.y, dc" if first < second else "xbuf.y_n, dc")

    def test_greatest_vce_in_both_orders(self):
        for first, second in ((1.45, 1.25), (1.25, 1.45)):
            with self.subTest(first=first, second=second):
                found = self.figures(self.run_worst("soa", SOA, soa_lines({"xbuf.xq1": first, "xbuf.xq2": second})))
                device = "xbuf.xq1" if first > second else "xbuf.xq2"
                self.assertEqual(found["vce_max_v"], (1.45, f"{device}, on"))
                self.assertEqual(set(found), {"vce_max_v", "vbc_max_v", "vbe_reverse_max_v", "ic_max_ma"})
                self.assertEqual(found["vbe_reverse_max_v"][0], -0.5)

    def test_share_just_past_100(self):
        self.assertFails(self.run_worst("steering", STEERING, [
            "op level0_pos share_pct 100.001", "op level1_pos share_pct 99.5"]), "outside 0 to 100")
        self.figures(self.run_worst("steering", STEERING, [
            "op level0_pos share_pct 100", "op level1_pos share_pct 99.5"]))

    def test_latch_state_just_under_its_margin(self):
        self.assertFails(self.run_worst("soa", SOA, soa_lines(state=149.9)), "state_mv of xlatch.q")
        self.figures(self.run_worst("soa", SOA, soa_lines(state=150.1)))

    def test_missing_data_file(self):
        self.assertFails(self.run_worst("steering", STEERING, None), "cannot read")

    def test_missing_case(self):
        self.assertFails(self.run_worst("steering", STEERING, ["op level0_pos share_pct 99.5"]),
                         "no share_pct of level1_pos at op")
        lines = [line for line in soa_lines() if not line.startswith("toggle xbuf.xq2 ic_ma")]
        self.assertFails(self.run_worst("soa", SOA, lines), "no ic_ma of xbuf.xq2 at toggle")

    def test_case_that_the_deck_does_not_expect(self):
        self.assertFails(self.run_worst("steering", STEERING, [
            "op level0_pos share_pct 99.5", "op level1_pos share_pct 99.6", "op level2_pos share_pct 99.7"]),
            "not expected by the deck")

    def test_unparsable_lines(self):
        for bad in ("op level1_pos share_pct ninety", "op level1_pos share_pct", "op level1_pos share_pct nan",
                    "op level1_pos share_pct 99.5 99.6"):
            with self.subTest(line=bad):
                result = self.run_worst("steering", STEERING, ["op level0_pos share_pct 99.5", bad])
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("line 2", result.stderr)

    def test_value_written_twice(self):
        self.assertFails(self.run_worst("steering", STEERING, [
            "op level0_pos share_pct 99.5", "op level1_pos share_pct 99.6", "op level1_pos share_pct 99.7"]),
            "written twice")

    def test_ngspice_error(self):
        for log in ("Error: no such vector v(xbuf.pair)\n", "doAnalyses: TRAN:  Timestep too small\n",
                    "run simulation(s) aborted\n"):
            with self.subTest(log=log):
                self.assertFails(self.run_worst("steering", STEERING, [
                    "op level0_pos share_pct 99.5", "op level1_pos share_pct 99.6"], log), "ngspice reported")

    def test_missing_log(self):
        self.assertFails(self.run_worst("steering", STEERING, [
            "op level0_pos share_pct 99.5", "op level1_pos share_pct 99.6"], None), "ngspice log")

    def test_deck_without_expect_line(self):
        self.assertFails(self.run_worst("steering", "steering test\n", ["op level0_pos share_pct 99.5"]),
                         "no expect line")

    def test_garbled_expect_line(self):
        self.assertFails(self.run_worst("steering", "steering test\n* expect op : share_pct\n",
                                        ["op level0_pos share_pct 99.5"]), "conditions : quantities : cases")

    def test_bench_without_figures(self):
        self.assertFails(self.run_worst("ringing", STEERING, [
            "op level0_pos share_pct 99.5", "op level1_pos share_pct 99.6"]), "no figures")

    def test_no_run_folder(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, str(WORST), str(ROOT / "benches" / "steering.sp")],
                                capture_output=True, text=True, env=environment, timeout=60)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no run folder", result.stderr)

    def test_project_decks_expect_their_cases(self):
        sys.path.insert(0, str(ROOT / "benches"))
        import worst
        self.assertEqual(len(worst.read_expected(ROOT / "benches" / "steering.sp")), 4)
        self.assertEqual(len(worst.read_expected(ROOT / "benches" / "swing.sp")), 6)


class SoaBenchTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        folder = pathlib.Path(self.folder.name)
        self.paths = {"cml_bias_1": folder / "cml_bias_1.spice", "cml_bufef_1": folder / "cml_bufef_1.spice"}
        self.paths["cml_bias_1"].write_text(BIAS)
        self.paths["cml_bufef_1"].write_text(FOLLOWER)
        for cell in ("cml_buf_1", "cml_latch_1"):
            self.paths[cell] = ROOT / "cells" / cell / f"{cell}.spice"

    def tearDown(self):
        self.folder.cleanup()

    def test_hbt_list_equals_the_schematics(self):
        devices = soa_bench.hbts(soa_bench.read_cells(self.paths))
        for instance, cell, _ in soa_bench.INSTANCES:
            with self.subTest(instance=instance):
                listed = [hbt.device for hbt in devices if hbt.instance == instance]
                self.assertEqual(listed, npn_names(self.paths[cell]))
        self.assertEqual(len(devices), len({hbt.name for hbt in devices}))

    def test_committed_deck_lists_every_hbt_under_cells(self):
        # a cell that is not under cells/ yet came from a stand-in, and is checked once it is there
        text = (ROOT / "benches" / "soa.sp").read_text()
        listed = {}
        for line in re.findall(r"(?m)^\* expect .*: vce_v .*: (.*)$", text):
            for name in line.split():
                instance, device = name.split(".")
                listed.setdefault(instance, []).append(device)
        for instance, cell, _ in soa_bench.INSTANCES:
            schematic = ROOT / "cells" / cell / f"{cell}.spice"
            if schematic.is_file():
                with self.subTest(instance=instance):
                    self.assertEqual(listed.get(instance), npn_names(schematic))
        self.assertEqual(list(listed), [instance for instance, _, _ in soa_bench.INSTANCES])

    def test_ports_map_to_the_instance_nets(self):
        devices = {hbt.name: hbt for hbt in soa_bench.hbts(soa_bench.read_cells(self.paths))}
        first = devices["xbuf.xq1"]
        self.assertEqual((first.collector, first.base, first.emitter), ("buf_y_n", "buf_a", "xbuf.pair"))
        source = devices["xlatch.xq7"]
        self.assertEqual((source.collector, source.base, source.emitter), ("xlatch.tail", "vb", "xlatch.degen"))
        self.assertEqual(source.current, "@q.xlatch.xq7.qnpn13g2[ic]")
        deck = soa_bench.deck(soa_bench.read_cells(self.paths))
        self.assertIn("echo $condition xlatch.xq7 vce_v $&value >> soa.txt", deck)
        self.assertIn("echo toggle xlatch.xq7 ic_ma $&ic >> soa.txt", deck)

    def test_held_states(self):
        self.assertEqual(soa_bench.held_q(), ["1", "1", "1", "0", "0", "0"])
        with mock.patch.object(soa_bench, "STATES", [("hold", 1, 0)]):
            with self.assertRaisesRegex(soa_bench.BenchError, "transparent"):
                soa_bench.held_q()

    def test_walk_holds_each_state_until_it_is_read(self):
        numbers = soa_bench.walk().removeprefix("pwl(").removesuffix(")").split()
        corners = [(float(time.removesuffix("n")), int(index)) for time, index in zip(numbers[::2], numbers[1::2])]
        self.assertEqual(corners[0], (0.0, 0))
        for index, read in enumerate(soa_bench.read_times()):
            with self.subTest(state=soa_bench.STATES[index][0]):
                self.assertEqual(read, soa_bench.HOLD_NS * (index + 1))
                held = [time for time, value in corners if value == index]
                self.assertLessEqual(min(held), read - soa_bench.HOLD_NS + soa_bench.EDGE_NS + 1e-9)
                if index + 1 < len(soa_bench.STATES):
                    self.assertAlmostEqual(max(held), read)
        self.assertEqual([value for _, value in corners][-1], len(soa_bench.STATES) - 1)

    def test_levels_follow_the_states(self):
        for column, name in ((1, "data"), (2, "clock")):
            numbers = soa_bench.level(name).removeprefix("pwl(v(step), ").removesuffix(")").split(", ")
            levels = dict(zip(map(int, numbers[::2]), map(int, numbers[1::2])))
            self.assertEqual(levels, {index: state[column] for index, state in enumerate(soa_bench.STATES)})

    def test_walk_reads_the_end_of_each_hold_with_the_toggles_off(self):
        lines = soa_bench.deck(soa_bench.read_cells(self.paths)).splitlines()
        toggling = lines.index(soa_bench.TRANSIENT)
        walking = lines.index(f"tran {soa_bench.HOLD_NS}n {soa_bench.read_times()[-1]}n")
        self.assertLess(toggling, walking)
        for source in ("vtoggle_data", "vtoggle_clock"):
            self.assertIn(f"alter @{source}[pwl] = [ 0 0 1n 0 ]", lines[toggling:walking])
        self.assertTrue(soa_bench.DATA_TOGGLE.startswith("pwl(") and soa_bench.CLOCK_TOGGLE.startswith("pwl("))
        self.assertIn("linearize", lines[walking:walking + 3])
        self.assertIn("  let point = k + 1", lines)

    def test_shunt_stays_at_a_teraohm(self):
        deck = soa_bench.deck(soa_bench.read_cells(self.paths))
        shunts = re.findall(r"(?m)^\.option rshunt=(\S+)$", deck)
        self.assertEqual(len(shunts), 1)
        self.assertGreaterEqual(float(shunts[0]), 1e12)

    def test_each_step_of_the_walk_changes_one_input(self):
        for states, word in (([("transparent_d1", 1, 1), ("hold_q0_d0", 0, 0)], "both"),
                             ([("transparent_d1", 1, 1), ("transparent_again", 1, 1)], "none")):
            with self.subTest(states=states):
                with mock.patch.object(soa_bench, "STATES", states):
                    message = f"must change one input of transparent_d1, not {word}"
                    with self.assertRaisesRegex(soa_bench.BenchError, message):
                        soa_bench.walk()

    def test_wrong_number_of_nets(self):
        cells = soa_bench.read_cells(self.paths)
        with mock.patch.object(soa_bench, "INSTANCES", [("xbuf", "cml_buf_1", "a a_n y y_n VB VCC")]):
            with self.assertRaisesRegex(soa_bench.BenchError, "connects 6 nets to the 7 ports"):
                soa_bench.hbts(cells)

    def test_cell_without_hbt(self):
        self.paths["cml_bias_1"].write_text(BIAS.replace("XQ1 VB VB emitter VEE npn13G2 Nx=1",
                                                         "XR2 VB emitter VEE rppd w=1.8u l=1.47u b=0"))
        with self.assertRaisesRegex(soa_bench.BenchError, "cml_bias_1 has no npn13G2"):
            soa_bench.read_cells(self.paths)

    def test_missing_schematic(self):
        self.paths["cml_bufef_1"] = self.paths["cml_bufef_1"].with_name("none.spice")
        with self.assertRaisesRegex(soa_bench.BenchError, "cml_bufef_1 has no schematic"):
            soa_bench.read_cells(self.paths)


if __name__ == "__main__":
    unittest.main()
