"""Block netlists written from a cell list."""

import contextlib
import io
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import block_netlist  # noqa: E402

CASES = ROOT / "tests" / "cases" / "block"


def run(case):
    """(exit status, stderr, out folder) of block_netlist on one case."""
    out = pathlib.Path(tempfile.mkdtemp(prefix="block_netlist_"))
    errors = io.StringIO()
    with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
        status = block_netlist.main([str(case), "--out", str(out)])
    return status, errors.getvalue(), out


class GoodBlocks(unittest.TestCase):
    def test_two_rows_each_start_with_a_bias_cell(self):
        status, errors, out = run(CASES / "good.toml")
        self.assertEqual(status, 0, errors)
        verilog = (out / "pair.v").read_text()
        self.assertIn("cml_bias_1 r0_bias ();", verilog)
        self.assertIn("cml_bias_1 r1_bias ();", verilog)
        self.assertIn("cml_buf_1 r1_second (.A(mid), .A_N(mid_n), .Y(Y), .Y_N(Y_N));", verilog)
        self.assertIn("wire mid;", verilog)
        rows = (out / "pair.rows.tcl").read_text()
        self.assertIn("{r0_bias 0 r0_first 4}", rows)
        self.assertIn("{r1_bias 0 r1_second 4}", rows)

    def test_gap_of_an_entry_at_the_narrowest_filler_and_none(self):
        status, errors, out = run(CASES / "entry_gaps.toml")
        self.assertEqual(status, 0, errors)
        self.assertIn("{r0_bias 0 r0_first 0 r0_second 4}", (out / "pair.rows.tcl").read_text())

    def test_the_register_uses_every_logic_cell(self):
        status, errors, out = run(ROOT / "blocks" / "cml_register" / "block.toml")
        self.assertEqual(status, 0, errors)
        verilog = (out / "cml_register.v").read_text()
        for cell in ("cml_bias_1", "cml_buf_1", "cml_bufef_1", "cml_latch_1"):
            self.assertIn(f"    {cell} ", verilog)


class BadBlocks(unittest.TestCase):
    def refused(self, case, words):
        status, errors, out = run(CASES / case)
        self.assertEqual(status, 1)
        self.assertIn(words, errors)
        self.assertEqual(list(out.iterdir()), [])

    def test_unknown_pin(self):
        self.refused("unknown_pin.toml", "has no signal pin B")

    def test_open_pin(self):
        self.refused("open_pin.toml", "pin Y_N of cml_buf_1 is not connected")

    def test_two_drivers(self):
        self.refused("two_drivers.toml", "net Y has 2 drivers")

    def test_undriven_input(self):
        self.refused("undriven.toml", "net floating has no driver")

    def test_output_going_nowhere(self):
        self.refused("dangling.toml", "net spare of r0_second/Y goes nowhere")

    def test_rows_with_a_gap(self):
        self.refused("row_gap.toml", "rows must run from 0 without a gap")

    def test_bias_cell_in_the_list(self):
        self.refused("bias_listed.toml", "every row gets its cml_bias_1 from the script")

    def test_names_that_differ_only_in_case(self):
        self.refused("case_only.toml", "differ only in case")

    def test_cell_with_no_lef(self):
        self.refused("unknown_cell.toml", "cannot read")

    def test_garbled_list(self):
        self.refused("garbled.toml", "garbled.toml")

    def test_gap_just_under_the_narrowest_filler(self):
        self.refused("narrow_gap.toml", "a gap of 3 sites is narrower than the narrowest filler (4 sites)")

    def test_gap_of_an_entry_just_under_the_narrowest_filler(self):
        self.refused("narrow_entry_gap.toml", "second: a gap of 3 sites is narrower than the narrowest filler")

    def test_unknown_key_of_an_entry(self):
        self.refused("unknown_key.toml", "cell entry first has an unknown key spacing")

    def test_missing_list(self):
        self.refused("no_such_block.toml", "cannot read")


if __name__ == "__main__":
    unittest.main()
