"""flow/block.tcl stops on a broken VB connection or row before it places anything more."""

import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import block_netlist  # noqa: E402

TIMEOUT = 300


def run_block(script, rows_text=None):
    """Run a copy of the block script on the register; return (status, stderr)."""
    work = pathlib.Path(tempfile.mkdtemp(prefix="block_flow_"))
    block = block_netlist.read_block(ROOT / "blocks" / "cml_register" / "block.toml")
    verilog, order = block_netlist.build(block, ROOT / "cells")
    (work / "block.v").write_text(verilog)
    (work / "rows.tcl").write_text(rows_text or block_netlist.rows_tcl(block, order))
    environment = dict(os.environ, BLOCK_ROWS=str(work / "rows.tcl"), BLOCK_NETLIST=str(work / "block.v"),
                       BLOCK_OUT=str(work / "out"), BLOCK_CELLS=str(ROOT / "cells"),
                       BLOCK_LIBERTY=str(ROOT / "tests" / "cases" / "timing" / "register.lib"))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], cwd=work,
                            env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    return result.returncode, result.stderr + result.stdout


def patched_script(patch):
    work = pathlib.Path(tempfile.mkdtemp(prefix="block_fault_"))
    (work / "flow").mkdir()
    for script in ("block.tcl", "block_timing.tcl"):
        shutil.copy(ROOT / "flow" / script, work / "flow" / script)
    result = subprocess.run(["patch", "-p1", "-d", str(work), "-i", str(ROOT / "tests" / "faults" / patch)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"{patch} does not apply: {result.stdout}{result.stderr}")
    return work / "flow" / "block.tcl"


@unittest.skipIf(shutil.which("openroad") is None, "openroad is not installed")
class BlockFaults(unittest.TestCase):
    def test_vb_pattern_that_matches_no_whole_name(self):
        status, output = run_block(patched_script("vb_pattern_prefix.patch"))
        self.assertEqual(status, 1, output[-2000:])
        self.assertIn("block: VB of r0_bias in row 0 is not on VB_r0", output)

    def test_row_that_does_not_start_with_a_bias_cell(self):
        rows = ("set block_name cml_register\n"
                "set block_rows {\n    {r0_bias 0 r0_data_buf 14 r0_master 13}\n    {r1_clock_buf 0 r1_bias 12 r1_slave 15}\n}\n")
        status, output = run_block(ROOT / "flow" / "block.tcl", rows)
        self.assertEqual(status, 1, output[-2000:])
        self.assertIn("block: row 1 does not start with cml_bias_1", output)

    def test_gap_just_under_the_narrowest_filler(self):
        rows = ("set block_name cml_register\n"
                "set block_rows {\n    {r0_bias 0 r0_data_buf 3 r0_master 13}\n    {r1_bias 0 r1_clock_buf 12 r1_slave 15}\n}\n")
        status, output = run_block(ROOT / "flow" / "block.tcl", rows)
        self.assertEqual(status, 1, output[-2000:])
        self.assertIn("block: the gap of 3 sites before r0_data_buf is narrower than the narrowest filler", output)

    def test_rows_file_that_names_no_instance(self):
        rows = ("set block_name cml_register\n"
                "set block_rows {\n    {r0_bias 0 r0_data_buf 14 r0_master 13 r0_spare 4}\n    {r1_bias 0 r1_clock_buf 12 r1_slave 15}\n}\n")
        status, output = run_block(ROOT / "flow" / "block.tcl", rows)
        self.assertEqual(status, 1, output[-2000:])
        self.assertIn("block: the netlist has no instance r0_spare", output)


if __name__ == "__main__":
    unittest.main()
