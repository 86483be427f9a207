"""flow/devices.py draws the variants that slicegen reads from a schematic, and nothing when slicegen refuses it."""

import os
import pathlib
import shutil
import subprocess
import tempfile
import unittest

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "devices.py"

HEADER = ".subckt {cell} A B C VEE\n"
FOOTER = ".ends {cell}\n"


class DevicesTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise AssertionError("PDK_ROOT is not set, so the kit's PCells cannot be drawn")
        cls.klayout_path = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout"
        if not cls.klayout_path.is_dir():
            raise AssertionError(f"{cls.klayout_path} is missing")
        if not shutil.which("klayout"):
            raise AssertionError("klayout is not on PATH")

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.scratch = pathlib.Path(self.folder.name)
        self.out = self.scratch / "devices"

    def tearDown(self):
        self.folder.cleanup()

    def schematic(self, cell, lines):
        path = self.scratch / f"{cell}.spice"
        path.write_text(HEADER.format(cell=cell) + "".join(line + "\n" for line in lines) + FOOTER.format(cell=cell))
        return path

    def run_devices(self, *schematics, extra=(), environment=None):
        env = dict(os.environ, KLAYOUT_PATH=str(self.klayout_path), **(environment or {}))
        command = ["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"out={self.out}",
                   "-rd", "schematics=" + " ".join(str(path) for path in schematics), *extra]
        return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)

    def assert_refused(self, result, message):
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn(message, result.stderr)
        self.assertFalse(self.out.exists(), "a refused run wrote device cells")

    def test_schematic_writes_one_cell_per_variant(self):
        path = self.schematic("pair", [
            "XQ1 A B C VEE npn13G2 Nx=1",
            "XQ2 B A C VEE npn13G2 Nx=2",
            "XQ3 A A C VEE npn13G2",
            "XR1 C VEE VEE rppd w=1.8u l=1470n b=0",
        ])
        result = self.run_devices(path)
        self.assertEqual(result.returncode, 0, result.stderr)

        expected = {"npn13G2_nx1", "npn13G2_nx2", "rppd_w1800_l1470"}
        self.assertEqual({file.stem for file in self.out.glob("*.gds")}, expected)
        for variant in expected:
            layout = db.Layout()
            layout.read(str(self.out / f"{variant}.gds"))
            self.assertEqual([cell.name for cell in layout.top_cells()], [variant])
            self.assertFalse(layout.top_cell().bbox().empty())

    def test_capacitor_is_the_kit_pcell_at_its_size(self):
        path = self.schematic("cap", ["XC1 A VEE cap_cmim w=26.5u l=25u"])
        result = self.run_devices(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual([file.stem for file in self.out.glob("*.gds")], ["cap_cmim_w26500_l25000"])
        layout = db.Layout()
        layout.read(str(self.out / "cap_cmim_w26500_l25000.gds"))
        cell = layout.top_cell()
        boxes = {}
        for layer, datatype in ((36, 0), (67, 0), (126, 0)):
            region = db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype)))
            boxes[layer] = region.bbox().to_dtype(layout.dbu)
        self.assertEqual(boxes[36], db.DBox(0, 0, 26.5, 25))
        self.assertEqual(boxes[67], db.DBox(-0.6, -0.6, 27.1, 25.6))
        self.assertTrue(boxes[36].contains(boxes[126].p1) and boxes[36].contains(boxes[126].p2))
        self.assertEqual(cell.child_cells(), 0)

    def test_capacitor_off_the_grid_fails(self):
        path = self.schematic("cap", ["XC1 A VEE cap_cmim w=26.502u l=25u"])
        self.assert_refused(self.run_devices(path), "w = 26.502u")

    def test_unknown_suffix_fails_instead_of_reading_metres(self):
        # the old reader took l=1.82q as 1.82 m and drew rppd_w1800_l1820000000
        path = self.schematic("load", ["XR1 A B VEE rppd w=1.8u l=1.82q b=0"])
        self.assert_refused(self.run_devices(path), "garbled parameter l=1.82q")

    def test_fractional_nx_fails_instead_of_truncating(self):
        # the old reader truncated Nx=1.6 to 1
        path = self.schematic("pair", ["XQ1 A B C VEE npn13G2 Nx=1.6"])
        self.assert_refused(self.run_devices(path), "Nx = 1.6")

    def test_nx_past_ten_fails(self):
        path = self.schematic("pair", ["XQ1 A B C VEE npn13G2 Nx=11"])
        self.assert_refused(self.run_devices(path), "Nx = 11")

    def test_refusal_in_a_later_schematic_writes_nothing(self):
        good = self.schematic("pair", ["XQ1 A B C VEE npn13G2 Nx=1"])
        bad = self.schematic("load", ["XR1 A B VEE rppd w=1.8u l=1.823u b=0"])
        self.assert_refused(self.run_devices(good, bad), "l = 1.823u")

    def test_missing_schematic_fails(self):
        self.assert_refused(self.run_devices(self.scratch / "absent.spice"), "cannot read schematic")

    def test_missing_slicegen_in_environment_fails(self):
        missing = self.scratch / "bin" / "slicegen"
        path = self.schematic("pair", ["XQ1 A B C VEE npn13G2 Nx=1"])
        self.assert_refused(self.run_devices(path, environment={"SLICEGEN": str(missing)}), f"slicegen is not built at {missing}")

    def test_missing_slicegen_given_with_rd_fails(self):
        missing = self.scratch / "bin" / "slicegen"
        path = self.schematic("pair", ["XQ1 A B C VEE npn13G2 Nx=1"])
        self.assert_refused(self.run_devices(path, extra=("-rd", f"slicegen={missing}")), f"slicegen is not built at {missing}")


if __name__ == "__main__":
    unittest.main()
