"""make draws no cell from a recipe whose net currents disagree with a fresh run."""

import os
import pathlib
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]


class MakeCellsTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.tree = pathlib.Path(self.folder.name)
        shutil.copyfile(ROOT / "Makefile", self.tree / "Makefile")
        shutil.copytree(ROOT / "cells", self.tree / "cells")
        shutil.copytree(ROOT / "flow", self.tree / "flow", ignore=shutil.ignore_patterns("__pycache__"))
        (self.tree / "benches").mkdir()
        shutil.copyfile(ROOT / "benches" / "row_load.spice", self.tree / "benches" / "row_load.spice")

        # the project's own slicegen and device cells, which this test does not rebuild
        for needed in (ROOT / "target" / "release" / "slicegen", ROOT / "build" / "devices" / "stamp"):
            self.assertTrue(needed.is_file(), f"{needed} is missing; run make cells first")
        (self.tree / "target").symlink_to(ROOT / "target")
        (self.tree / "build").mkdir()
        (self.tree / "build" / "devices").symlink_to(ROOT / "build" / "devices")

    def tearDown(self):
        self.folder.cleanup()

    def make_cells(self):
        environment = dict(os.environ, MAKEFLAGS="")
        return subprocess.run(["make", "--no-print-directory", "-o", "generator", "-o", "devices", "cells"],
                              cwd=self.tree, env=environment, capture_output=True, text=True, timeout=600)

    def drawn(self):
        return sorted(path.name for path in (self.tree / "build").glob("gds/*.gds"))

    def test_recipes_as_committed_are_drawn(self):
        result = self.make_cells()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(self.drawn(), ["cml_bias_1.gds", "cml_buf_1.gds", "cml_bufef_1.gds", "cml_fill_16.gds",
                                        "cml_fill_4.gds", "cml_fill_5.gds", "cml_fill_6.gds", "cml_fill_7.gds",
                                        "cml_fill_8.gds", "cml_latch_1.gds"])

    def test_recipe_with_a_stale_current_stops_make_before_any_gds(self):
        recipe = self.tree / "cells" / "cml_buf_1" / "recipe.toml"
        lines = recipe.read_text().splitlines()
        tail = next(index for index, line in enumerate(lines) if line.startswith("tail = "))
        lines[tail] = "tail = 1"
        recipe.write_text("\n".join(lines) + "\n")
        result = self.make_cells()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("net tail is 1.000 mA", result.stderr)
        self.assertEqual(self.drawn(), [])


if __name__ == "__main__":
    unittest.main()
