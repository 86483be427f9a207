"""The committed loads of the stability bench against their generator and a hand count."""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "stability_loads.py"
sys.path.insert(0, str(ROOT / "flow"))

import stability_loads  # noqa: E402


def subckt(text, name):
    found = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends {name}$", text)
    if not found:
        raise AssertionError(f"no subcircuit {name}")
    return found[0]


class StabilityLoadsTest(unittest.TestCase):
    def test_committed_file_is_the_generators(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "--check"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_cells_and_track_of_each_load(self):
        text = stability_loads.deck()
        counts = {name: len(re.findall(r"(?m)^X\S+ .* cml_\w+_1$", subckt(text, name)))
                  for name in ("stability_one", "stability_cluster", "stability_spread", "stability_far",
                               "stability_latches")}
        self.assertEqual(counts, {"stability_one": 1, "stability_cluster": 12,
                                  "stability_spread": stability_loads.LIMIT_TAILS, "stability_far": 1,
                                  "stability_latches": 12})

        # the limit row's track: every tap holds a cell, and the far end is the last tap
        spread = subckt(text, "stability_spread")
        ohm = sum(float(value) for value in re.findall(r"(?m)^Rtap\d+ \S+ \S+ (\S+)$", spread))
        # 536.16 um of 0.5 um track at 118.2 mohm a square is 126.7 ohm
        self.assertAlmostEqual(ohm, 126.7, delta=0.2)
        self.assertIn(f"Rfar FAR tap{stability_loads.LIMIT_TAILS} 1m", spread)
        self.assertEqual(len(re.findall(r"(?m)^X\S+ .* cml_bufef_1$", spread)),
                         len(range(2, stability_loads.LIMIT_TAILS + 1, 3)))

        # finding 16: eight on the pin, four beyond 60 ohm
        cluster = subckt(text, "stability_cluster")
        self.assertEqual(len(re.findall(r"(?m)^X\S+ .* VB VCC VEE cml_buf_1$", cluster)), 8)
        self.assertEqual(len(re.findall(r"(?m)^X\S+ .* FAR VCC VEE cml_buf_1$", cluster)), 4)
        self.assertIn("Rcluster VB FAR 60", cluster)
        latches = subckt(text, "stability_latches")
        self.assertEqual(len(re.findall(r"(?m)^X\S+ .* VB VCC VEE cml_latch_1$", latches)), 8)
        self.assertEqual(len(re.findall(r"(?m)^X\S+ .* FAR VCC VEE cml_latch_1$", latches)), 4)

    def test_a_changed_or_missing_file_fails_the_check(self):
        with tempfile.TemporaryDirectory() as folder:
            changed = Path(folder) / "stability_loads.spice"
            changed.write_text(stability_loads.deck().replace("Rcluster VB FAR 60", "Rcluster VB FAR 6"))
            for path in [changed, Path(folder) / "missing.spice"]:
                result = subprocess.run([sys.executable, str(SCRIPT), "--check", "--file", str(path)],
                                        capture_output=True, text=True)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("differs", result.stderr)


if __name__ == "__main__":
    unittest.main()
