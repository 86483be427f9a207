"""A run folder for a bench's post script, filled as an ngspice run of sign-off would fill it."""

import os
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

GOOD_LOG = "Doing analysis at TEMP = 27.000000\nNote: Simulation executed from .control section\n"


class PostScriptCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = pathlib.Path(self.folder.name)
        self.run_dir = self.root / "run"
        self.run_dir.mkdir()

    def tearDown(self):
        self.folder.cleanup()

    def run_post(self, script, deck_path, lines, log):
        """Write the deck's data file and the log, as far as given, and run the script on them."""
        if lines is not None:
            (self.run_dir / f"{deck_path.stem}.txt").write_text("\n".join(lines) + "\n")
        if log is not None:
            (self.run_dir / "run.log").write_text(log)
        environment = dict(os.environ, SIGNOFF_DIR=str(self.run_dir))
        return subprocess.run([sys.executable, str(script), str(deck_path)], capture_output=True, text=True,
                              env=environment, timeout=60)

    def figures(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        return {name: (float(value), where) for name, value, where in
                re.findall(r"(?m)^(\w+) = (\S+) at (.*)$", result.stdout)}

    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertNotIn(" = ", result.stdout)
