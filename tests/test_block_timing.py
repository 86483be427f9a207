"""flow/block_timing.tcl on the unplaced register and latch chains, with the constant delays of register.lib.

Clock buffer arcs of register.lib (ns): Y rise 0.030 and fall 0.026, Y_N rise 0.034 and fall 0.028. Latch: CLK or
CLK_N to Q rise 0.041 and fall 0.04703, setup 0.013 (D rising) and 0.009 (D falling), hold 0.004 and 0.006.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import block_netlist  # noqa: E402

CASES = ROOT / "tests" / "cases" / "timing"
LIBERTY = (CASES / "register.lib").read_text()
TIMEOUT = 120
FIGURES = re.compile(r"^block: timing at \S+: register paths close at (\S+) ns with time borrowing, (\S+) ns without, "
                     r"hold slack (\S+) ns \(.*\)$", re.M)

# the block.tcl steps around the timing, without placement or routing
DRIVER = """
proc fail {message} {
    puts stderr "block: $message"
    exit 1
}
source $env(TIMING_SCRIPT)
read_lef $env(TIMING_TECH_LEF)
read_lef $env(TIMING_CELLS)/cml_site.lef
foreach lef [lsort [glob $env(TIMING_CELLS)/*/*.lef]] {
    read_lef $lef
}
read_block_liberty $env(TIMING_LIBERTY)
read_verilog block.v
link_design $env(TIMING_BLOCK)
set bare_inputs [check_block_cells]
file mkdir out
if {$env(TIMING_STEP) eq "extract"} {
    if {$env(TIMING_DIE) ne ""} {
        [ord::get_db_block] setDieArea [odb::new_Rect 0 0 {*}$env(TIMING_DIE)]
    }
    extract_block_parasitics $env(TIMING_RULES) out/block.spef
}
if {$env(TIMING_STEP) eq "spef"} {
    read_block_parasitics $env(TIMING_SPEF)
}
time_block out $env(TIMING_BLOCK) $env(TIMING_CLOCK) CLK_N $bare_inputs "none, the block is not placed"
"""


def flow_home():
    return pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def run(liberty_text=LIBERTY, block="blocks/cml_register/block.toml", step="time", clock="CLK", liberty_path=None,
        rules=None, die="", spef=""):
    """Time a block in OpenROAD; return (status, output, report text or None)."""
    openroad = shutil.which("openroad")
    if openroad is None:
        raise AssertionError("openroad is not on PATH")
    with tempfile.TemporaryDirectory(prefix="block_timing_") as folder:
        return run_in(pathlib.Path(folder), openroad, liberty_text, block, step, clock, liberty_path, rules, die, spef)


def run_in(work, openroad, liberty_text, block, step, clock, liberty_path, rules, die, spef):
    description = block_netlist.read_block(ROOT / block)
    verilog, _ = block_netlist.build(description, ROOT / "cells")
    (work / "block.v").write_text(verilog)
    (work / "driver.tcl").write_text(DRIVER)
    if liberty_path is None:
        liberty_path = work / "cells.lib"
        liberty_path.write_text(liberty_text)
    environment = dict(os.environ, TIMING_SCRIPT=str(ROOT / "flow" / "block_timing.tcl"),
                       TIMING_TECH_LEF=str(flow_home() / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"),
                       TIMING_CELLS=str(ROOT / "cells"), TIMING_LIBERTY=str(liberty_path),
                       TIMING_BLOCK=description["block"], TIMING_STEP=step, TIMING_CLOCK=clock, TIMING_DIE=die,
                       TIMING_SPEF=str(spef),
                       TIMING_RULES=str(rules or flow_home() / "platforms" / "ihp-sg13g2" / "rcx_patterns.rules"))
    result = subprocess.run([openroad, "-exit", "-no_init", "-threads", "1", "driver.tcl"], cwd=work, env=environment,
                            capture_output=True, text=True, timeout=TIMEOUT)
    report = work / "out" / f"{description['block']}.timing.rpt"
    return result.returncode, result.stdout + result.stderr, report.read_text() if report.exists() else None


def values(text, changes):
    """Replace the table values named by their figure in register.lib, all at once, so two can swap."""
    for old in changes:
        if f'values ("{old}")' not in text:
            raise AssertionError(f"register.lib has no value {old}")
    return re.sub(r'values \("([^"]*)"\)', lambda match: f'values ("{changes.get(match[1], match[1])}")', text)


def pin_values(text, pin, changes):
    """values() inside one pin group of the latch."""
    start = text.index(f"    pin ({pin}) {{\n")
    end = text.index("\n    }\n", start)
    return text[:start] + values(text[start:end], changes) + text[end:]


GROUP = re.compile(r"        timing \(\) \{\n.*?\n        \}\n", re.S)


def drop_timing(text, cell, holding=""):
    """Remove the timing groups of a cell that hold the given text."""
    start = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    part = GROUP.sub(lambda match: "" if holding in match[0] else match[0], text[start:end])
    return text[:start] + part + text[end:]


class Figures(unittest.TestCase):
    def assertFigures(self, expected, **options):
        status, output, report = run(**options)
        self.assertEqual(status, 0, output[-3000:])
        found = FIGURES.findall(output)
        self.assertEqual(len(found), 1, output[-3000:])
        self.assertEqual(found[0], expected)
        self.assertNotIn("VIOLATED", report)
        return report

    def test_register_figures_are_the_hand_sums(self):
        # borrowing: Y_N rise 0.034 - Y fall 0.026 + CLK to Q fall 0.04703 + setup 0.009 = 0.06403, up to 0.0641
        # without: 2 x (Y_N rise 0.034 - Y rise 0.030 + 0.04703) = 0.10206; hold: 0.041 - 0.004 from CLK_N
        report = self.assertFigures(("0.0641", "0.1021", "0.0370"))
        self.assertIn("Register paths: r0_master to r1_slave\n", report)
        self.assertIn("Input pins without arcs: none\n", report)
        for section in ("== setup, r0_master to r1_slave, at 0.0641 ns with time borrowing",
                        "== hold, r0_master to r1_slave, at 0.0641 ns",
                        "== setup, r0_master to r1_slave, at 0.1021 ns without time borrowing",
                        "== inputs to registers", "== registers to outputs", "== signal nets", "== parasitics",
                        "== clock tree and register arcs", "\nr1_clock_buf/A to r1_clock_buf/Y_N\n",
                        "\nr1_slave/CLK to r1_slave/D\n"):
            self.assertIn(section, report)
        self.assertRegex(report, r"actual time borrow\s+0\.0190")

    def test_longer_clock_to_q_rise_or_fall_gives_one_period(self):
        # equal setups of 0.011, so the longer arc sets 0.008 + 0.04703 + 0.011 = 0.06603
        equal = values(LIBERTY, {"0.013": "0.011", "0.009": "0.011"})
        self.assertFigures(("0.0661", "0.1021", "0.0370"), liberty_text=equal)
        swapped = values(equal, {"0.041": "0.04703", "0.04703": "0.041"})
        # hold now from the fall: 0.041 - 0.006
        self.assertFigures(("0.0661", "0.1021", "0.0350"), liberty_text=swapped)

    def test_larger_setup_on_d_or_d_n_gives_one_period(self):
        # 0.008 + 0.04703 + 0.015 = 0.07003 whichever pin has the larger setup
        for pin in ("D", "D_N"):
            with self.subTest(pin=pin):
                larger = pin_values(LIBERTY, pin, {"0.013": "0.015", "0.009": "0.015"})
                self.assertFigures(("0.0701", "0.1021", "0.0370"), liberty_text=larger)

    def test_larger_hold_on_d_or_d_n_gives_one_slack(self):
        # 0.041 - 0.010 whichever pin has the larger hold
        for pin in ("D", "D_N"):
            with self.subTest(pin=pin):
                larger = pin_values(LIBERTY, pin, {"0.004": "0.010", "0.006": "0.010"})
                self.assertFigures(("0.0641", "0.1021", "0.0310"), liberty_text=larger)

    def test_worst_of_two_register_pairs_in_either_order(self):
        # first to second: Y_N rise 0.034 - Y fall 0.026, second to third: Y rise 0.030 - Y_N fall 0.028
        report = self.assertFigures(("0.0641", "0.1021", "0.0370"), block="tests/cases/timing/chain.toml")
        self.assertIn("Register paths: r0_first to r0_second, r0_second to r1_third\n", report)
        # Y and Y_N swapped, so second to third is the worse pair
        swapped = values(LIBERTY, {"0.030": "0.034", "0.026": "0.028", "0.034": "0.030", "0.028": "0.026"})
        self.assertFigures(("0.0641", "0.1021", "0.0370"), block="tests/cases/timing/chain.toml", liberty_text=swapped)

    def test_register_pair_through_a_gate(self):
        status, output, report = run(block="tests/cases/timing/chain_gate.toml")
        self.assertEqual(status, 0, output[-3000:])
        self.assertIn("Register paths: r0_first to r0_second, r0_second to r1_third\n", report)


class Limits(unittest.TestCase):
    def assertFails(self, message, **options):
        status, output, _ = run(**options)
        self.assertEqual(status, 1, output[-3000:])
        self.assertIn(f"block: {message}", output)

    @staticmethod
    def fast(clock_to_q):
        # clock buffer arcs all 0.0001 ns, setup 0.0003 and hold 0.0001
        return values(LIBERTY, {"0.030": "0.0001", "0.026": "0.0001", "0.034": "0.0001", "0.028": "0.0001",
                                "0.013": "0.0003", "0.009": "0.0003", "0.004": "0.0001", "0.006": "0.0001",
                                "0.041": clock_to_q, "0.04703": clock_to_q})

    def test_period_just_over_the_shortest_passes(self):
        # 0.00083 + 0.0003 = 0.00113, and 2 x 0.00083 = 0.00166 without borrowing
        status, output, _ = run(liberty_text=self.fast("0.00083"))
        self.assertEqual(status, 0, output[-3000:])
        self.assertEqual(FIGURES.findall(output), [("0.0012", "0.0017", "0.0007")])

    def test_period_just_under_the_shortest_fails(self):
        # 0.00068 + 0.0003 = 0.00098
        self.assertFails("the register paths close at 0.001 ns already with time borrowing",
                         liberty_text=self.fast("0.00068"))

    def test_period_just_under_the_longest_passes(self):
        # 0.008 + 49.99 + 0.013 = 50.011, without borrowing 2 x (0.004 + 49.99) = 99.988, hold 49.99 - 0.006
        slow = values(LIBERTY, {"0.041": "49.99", "0.04703": "49.99"})
        status, output, _ = run(liberty_text=slow)
        self.assertEqual(status, 0, output[-3000:])
        self.assertEqual(FIGURES.findall(output), [("50.0110", "99.9880", "49.9840")])

    def test_period_just_over_the_longest_fails(self):
        # without borrowing 2 x (0.004 + 50.0) = 100.008
        self.assertFails("the register paths do not close even at 100.0 ns without time borrowing",
                         liberty_text=values(LIBERTY, {"0.041": "50.0", "0.04703": "50.0"}))

    def test_hold_just_met_passes(self):
        # 0.041 - 0.0409
        status, output, _ = run(liberty_text=values(LIBERTY, {"0.004": "0.0409", "0.006": "0.0409"}))
        self.assertEqual(status, 0, output[-3000:])
        self.assertEqual(FIGURES.findall(output), [("0.0641", "0.1021", "0.0001")])

    def test_hold_just_missed_fails(self):
        self.assertFails("hold slack of the register paths is -0.0001 ns",
                         liberty_text=values(LIBERTY, {"0.004": "0.0411", "0.006": "0.0411"}))


class BadInputs(unittest.TestCase):
    def assertFails(self, message, **options):
        status, output, report = run(**options)
        self.assertEqual(status, 1, output[-3000:])
        self.assertIn(f"block: {message}", output)
        self.assertIsNone(report)

    def test_missing_liberty(self):
        with tempfile.TemporaryDirectory() as folder:
            missing = pathlib.Path(folder) / "cml_tt.lib"
            self.assertFails(f"no Liberty {missing} to time the block with", liberty_path=missing)

    def test_truncated_liberty(self):
        self.assertFails("cannot read the Liberty", liberty_text=LIBERTY[:len(LIBERTY) // 2])

    def test_liberty_in_picoseconds(self):
        status, output, _ = run(liberty_text=LIBERTY.replace('"1ns"', '"1ps"'))
        self.assertEqual(status, 1, output[-3000:])
        self.assertRegex(output, r"block: the Liberty \S+cells.lib gives time in 1ps, not 1ns")

    def test_cell_missing_from_the_liberty(self):
        start = LIBERTY.index("  cell (cml_buf_1) {")
        end = LIBERTY.index("  cell (cml_bufef_1) {")
        self.assertFails("the Liberty has no cell for r0_data_buf (cml_buf_1)",
                         liberty_text=LIBERTY[:start] + LIBERTY[end:])

    def test_cell_without_timing(self):
        self.assertFails("no timing arc of the Liberty reaches r1_clock_buf/Y, r1_clock_buf/Y_N",
                         liberty_text=drop_timing(LIBERTY, "cml_bufef_1"))

    def test_latch_without_setup_and_hold(self):
        text = drop_timing(drop_timing(LIBERTY, "cml_latch_1", "setup_falling"), "cml_latch_1", "hold_falling")
        self.assertNotIn("hold_falling", text)
        self.assertFails("the path from r0_master to r1_slave is unconstrained", liberty_text=text)

    def test_latch_without_its_latch_group(self):
        start = LIBERTY.index("    latch (IQ, IQN) {")
        end = LIBERTY.index("    }\n", start) + len("    }\n")
        text = LIBERTY[:start] + LIBERTY[end:]
        text = text.replace('function : "IQ";', "").replace('function : "IQN";', "")
        text = text.replace("timing_type : rising_edge;", "").replace("timing_type : falling_edge;", "")
        text = text.replace("timing_type : setup_falling;", "timing_type : combinational;")
        text = text.replace("timing_type : hold_falling;", "timing_type : combinational;")
        self.assertFails("no instance of the block is a latch or flip-flop in the Liberty", liberty_text=text)

    def test_missing_clock_port(self):
        self.assertFails("the block has no clock port CLOCK", clock="CLOCK")

    def test_extraction_without_rules(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertFails("no extraction rules", step="extract", rules=pathlib.Path(folder) / "none.rules")

    def test_extraction_without_a_die_area(self):
        self.assertFails("extraction failed: RCX-0081", step="extract")

    def test_extraction_of_an_unrouted_block_writes_no_parasitics(self):
        self.assertFails("extraction wrote no parasitics to out/block.spef", step="extract", die="100000 100000")

    def test_parasitics_of_one_net_leave_the_others_unannotated(self):
        # D, D_N, CLK, CLK_N and seven cell outputs are left, none of them on a special net
        spef = CASES / "one_net.spef.txt"
        self.assertFails(f"a signal net has no parasitics after reading {spef}", step="spef", spef=spef)

    def test_truncated_parasitics(self):
        text = (CASES / "one_net.spef.txt").read_text()
        with tempfile.TemporaryDirectory() as folder:
            spef = pathlib.Path(folder) / "cut.spef"
            spef.write_text(text[:text.index("*RES")])
            self.assertFails(f"cannot read the parasitics {spef}", step="spef", spef=spef)


if __name__ == "__main__":
    unittest.main()
