"""flow/slicegen.py passes on slicegen's JSON and refuses what it can't use."""

import os
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import slicegen  # noqa: E402

DEVICE = {"name": "XQ1", "model": "npn13G2", "nets": ["C", "B", "E", "VEE"], "terminals": ["C", "B", "E", "S"],
          "params": {"nx": "1"},
          "line": 2, "variant": "npn13G2_nx1", "pcell": {"name": "npn13G2", "params": {"Nx": 1}}}


class WrapperTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.bin = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def fake(self, script):
        path = self.bin / "slicegen"
        path.write_text("#!/bin/sh\n" + script)
        path.chmod(0o755)
        return mock.patch.dict(os.environ, {"SLICEGEN": str(path)})

    def test_real_schematic(self):
        found = slicegen.schematic("cml_buf_1", ROOT / "cells" / "cml_buf_1" / "cml_buf_1.spice")
        self.assertEqual(found["ports"], ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"])
        self.assertEqual(len(found["devices"]), 7)

    def test_refusal_carries_slicegen_message(self):
        with self.fake("echo 'slicegen: cell x: line 3: a garbled parameter l=1q' >&2\nexit 1\n"):
            with self.assertRaisesRegex(slicegen.SlicegenError, "^cell x: line 3: a garbled parameter"):
                slicegen.schematic("x", "x.spice")

    def test_output_that_is_not_json(self):
        with self.fake("echo '{\"cell\": '\n"):
            with self.assertRaisesRegex(slicegen.SlicegenError, "no JSON"):
                slicegen.schematic("x", "x.spice")

    def test_missing_binary(self):
        with mock.patch.dict(os.environ, {"SLICEGEN": str(self.bin / "none")}):
            with self.assertRaisesRegex(slicegen.SlicegenError, "not built"):
                slicegen.geometry()

    def test_device_fields_each_missing(self):
        for key in ("name", "model", "nets", "terminals", "params", "variant", "pcell"):
            device = {field: value for field, value in DEVICE.items() if field != key}
            found = {"cell": "x", "ports": ["VCC"], "devices": [device]}
            with self.subTest(key=key), mock.patch.object(slicegen, "run", return_value=found):
                with self.assertRaisesRegex(slicegen.SlicegenError, f"no {key}"):
                    slicegen.schematic("x", "x.spice")
        found = {"cell": "x", "ports": ["VCC"], "devices": [dict(DEVICE, pcell={"name": "npn13G2"})]}
        with mock.patch.object(slicegen, "run", return_value=found):
            with self.assertRaisesRegex(slicegen.SlicegenError, "no pcell params"):
                slicegen.schematic("x", "x.spice")
        found = {"cell": "x", "ports": ["VCC"], "devices": [dict(DEVICE, terminals=["C", "B", "E"])]}
        with mock.patch.object(slicegen, "run", return_value=found):
            with self.assertRaisesRegex(slicegen.SlicegenError, "4 nets and 3 terminals"):
                slicegen.schematic("x", "x.spice")
        with mock.patch.object(slicegen, "run", return_value={"cell": "x", "ports": []}):
            with self.assertRaisesRegex(slicegen.SlicegenError, "has no devices"):
                slicegen.schematic("x", "x.spice")
        with mock.patch.object(slicegen, "run", return_value={"cell": "x", "ports": [], "devices": [DEVICE]}):
            self.assertEqual(slicegen.schematic("x", "x.spice")["devices"], [DEVICE])

    def test_geometry_parts_asked_for(self):
        with mock.patch.object(slicegen, "run", return_value={"template": {}, "frame": {}}):
            self.assertIn("frame", slicegen.geometry(sites=4))
            with self.assertRaisesRegex(slicegen.SlicegenError, "no device"):
                slicegen.geometry(sites=4, variant="npn13G2_nx1")
        with mock.patch.object(slicegen, "run", return_value={"frame": {}}):
            with self.assertRaisesRegex(slicegen.SlicegenError, "no template"):
                slicegen.geometry(sites=4)
        found = slicegen.geometry(sites=4, variant="npn13G2_nx1", devices=ROOT / "build" / "devices")
        self.assertEqual(found["frame"]["sites"], 4)


if __name__ == "__main__":
    unittest.main()
