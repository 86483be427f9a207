"""Tests of flow/row_load_match.py: its judge, its readers and its deck."""

import argparse
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
# run folders of python3 flow/row_load_match.py, kept with every tenth AC point and without the
# OSDI lines of the log
CASES = ROOT / "tests" / "cases" / "row_load_match"
sys.path.insert(0, str(ROOT / "flow"))

import row_load  # noqa: E402
import row_load_match as script  # noqa: E402

TT = ("tt", 3.2, 27)


def points(*ratios):
    """AC points whose real-row current is RATIO times the row load's, one decade apart from 100 kHz."""
    model = complex(-1e-3, -2e-3)
    return [(1e5 * 10 ** index, model, model * ratio) for index, ratio in enumerate(ratios)]


def turned(degrees, factor=1.0):
    return factor * complex(math.cos(math.radians(degrees)), math.sin(math.radians(degrees)))


class JudgeTest(unittest.TestCase):
    def test_magnitude_margin(self):
        margin = script.MAGNITUDE_MARGIN
        self.assertEqual(margin, 1.2)
        self.assertEqual(script.judge((margin, 1e9), (0.0, 1e9)), [])
        problems = script.judge((math.nextafter(margin, math.inf), 1e9), (0.0, 1e9))
        self.assertEqual(len(problems), 1)
        self.assertIn("factor of 1.2000 at 1e+09 Hz, past 1.2", problems[0])

    def test_phase_margin_both_signs(self):
        margin = script.PHASE_MARGIN_DEGREES
        self.assertEqual(margin, 15.0)
        for sign in (1, -1):
            with self.subTest(sign=sign):
                self.assertEqual(script.judge((1.0, 1e9), (sign * margin, 2e10)), [])
                problems = script.judge((1.0, 1e9), (sign * math.nextafter(margin, math.inf), 2e10))
                self.assertEqual(len(problems), 1)
                self.assertIn(f"phase off by {sign * 15:+.2f} degrees at 2e+10 Hz, past 15", problems[0])

    def test_both_past(self):
        self.assertEqual(len(script.judge((1.3, 1e9), (-20.0, 2e10))), 2)

    def test_magnitude_either_way_from_a_run(self):
        # the real row's impedance 1.19 or 1.21 times the row load's, and the other way round
        for ratio, passes in ((1.19, True), (1.21, False)):
            for factor in (ratio, 1 / ratio):
                with self.subTest(factor=factor):
                    magnitude, phase = script.compare(points(1.0, factor, 1.0))
                    self.assertAlmostEqual(magnitude[0], ratio, places=12)
                    self.assertEqual(magnitude[1], 1e6)
                    self.assertEqual(script.judge(magnitude, phase) == [], passes)

    def test_phase_from_a_run(self):
        for degrees, passes in ((14.9, True), (-14.9, True), (15.1, False), (-15.1, False)):
            with self.subTest(degrees=degrees):
                magnitude, phase = script.compare(points(1.0, 1.0, turned(degrees)))
                self.assertAlmostEqual(phase[0], degrees, places=9)
                self.assertEqual(phase[1], 1e7)
                self.assertEqual(script.judge(magnitude, phase) == [], passes)

    def test_worst_of_unequal_values_in_both_orders(self):
        # a factor of 1.10 high at 100 kHz, 1.15 low at 1 MHz; +10 degrees at 10 MHz, -12 at 100 MHz
        run = points(1.10, 1 / 1.15, turned(10), turned(-12))
        for order in (run, run[::-1]):
            magnitude, phase = script.compare(order)
            self.assertAlmostEqual(magnitude[0], 1.15, places=12)
            self.assertEqual(magnitude[1], 1e6)
            self.assertAlmostEqual(phase[0], -12, places=9)
            self.assertEqual(phase[1], 1e8)

    def test_no_points(self):
        with self.assertRaises(script.MatchError):
            script.compare([])


class FileCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.run_dir = pathlib.Path(self.folder.name) / "run"
        shutil.copytree(CASES, self.run_dir)
        self.tt = self.run_dir / script.condition_folder(TT)

    def edit(self, name, old, new, count=1):
        path = self.tt / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new, count))
        return path


class ImpedanceFileTest(FileCase):
    def test_fixture(self):
        found = script.read_impedances(self.tt / script.DATA_FILE)
        self.assertEqual(len(found), 12)
        self.assertEqual(found[0][0], 1e5)
        self.assertEqual(found[-1][0], 2e10)

    def test_missing_empty_or_header_only(self):
        path = self.tt / script.DATA_FILE
        header = path.read_text().splitlines()[0] + "\n"
        for text, message in ((None, "cannot read"), ("", "is empty"), (header, "header and no data")):
            with self.subTest(message=message):
                if text is None:
                    path.unlink()
                else:
                    path.write_text(text)
                with self.assertRaisesRegex(script.MatchError, message):
                    script.read_impedances(path)

    def test_garbled(self):
        lines = (self.tt / script.DATA_FILE).read_text().splitlines()
        first = lines[1].split()
        cases = [
            (0, lines[0].replace("i(vreal)", "i(vother)"), "has the columns"),
            (1, lines[1].replace(first[1], first[1] + "x"), "is not all numbers"),
            (1, lines[1].replace(first[2], "nan"), "is not all finite"),
            (1, lines[1].replace(first[2], "-inf"), "is not all finite"),
            (1, " ".join(first[:4]), "4 fields where the header has 5"),
            (2, lines[2].replace(lines[2].split()[0], "1.0e+09"), "frequencies do not rise"),
            (1, lines[1].replace(first[1], "0").replace(first[2], "0"), "no current into a row"),
        ]
        for index, line, message in cases:
            with self.subTest(message=message):
                changed = list(lines)
                changed[index] = line
                path = self.tt / script.DATA_FILE
                path.write_text("\n".join(changed) + "\n")
                with self.assertRaisesRegex(script.MatchError, message):
                    script.read_impedances(path)

    def test_run_cut_short_of_either_end(self):
        lines = (self.tt / script.DATA_FILE).read_text().splitlines()
        path = self.tt / script.DATA_FILE
        for kept in (lines[:-1], lines[:1] + lines[2:]):
            with self.subTest(rows=len(kept)):
                path.write_text("\n".join(kept) + "\n")
                with self.assertRaisesRegex(script.MatchError, "not 100000 Hz to 2e\\+10 Hz"):
                    script.read_impedances(path)


class OperatingPointTest(FileCase):
    def test_fixture(self):
        figures, problems = script.read_operating_point(self.tt / script.OPERATING_FILE)
        self.assertEqual(problems, [])
        self.assertAlmostEqual(figures["vb"], 1.128, places=3)
        self.assertGreater(figures["collector"], 1.3)
        self.assertLess(figures["collector"], 1.5)

    def problems_with(self, **changes):
        """Problems of the fixture's operating point with CHANGES, a vector each, "." written "__"."""
        path = self.tt / script.OPERATING_FILE
        header, rows = script.read_rows(CASES / script.condition_folder(TT) / script.OPERATING_FILE)
        values = dict(zip(header, rows[0]))
        values.update({f"v({name})".replace("__", "."): value for name, value in changes.items()})
        path.write_text(" ".join(values) + "\n" + " ".join(repr(value) for value in values.values()) + "\n")
        return script.read_operating_point(path)[1]

    def test_cell_in_the_wrong_state(self):
        # the buffer on the first tap is high and the one on the fourth low
        self.assertIn("cell 1 of the real row settled at v(xreal.y1) - v(xreal.y_n1) = -300 mV",
                      self.problems_with(xreal__y1=2.9, xreal__y_n1=3.2))
        self.assertIn("cell 4 of the real row settled at v(xreal.y4) - v(xreal.y_n4) = 300 mV",
                      self.problems_with(xreal__y4=3.2, xreal__y_n4=2.9))

    def test_state_margin_on_both_signs(self):
        margin = script.STATE_MARGIN
        inside = math.nextafter(margin, 0.0)
        self.assertEqual(self.problems_with(xreal__y1=margin, xreal__y_n1=0.0), [])
        self.assertEqual(self.problems_with(xreal__y4=0.0, xreal__y_n4=margin), [])
        self.assertEqual(len(self.problems_with(xreal__y1=inside, xreal__y_n1=0.0)), 1)
        self.assertEqual(len(self.problems_with(xreal__y4=0.0, xreal__y_n4=inside)), 1)

    def test_copies_of_vb(self):
        vb = script.read_rows(self.tt / script.OPERATING_FILE)[1][0][1]
        self.assertEqual(self.problems_with(vb_model=vb + 0.9e-6, vb_real=vb - 0.9e-6), [])
        problems = self.problems_with(vb_model=vb + 1.1e-6, vb_real=vb - 1.1e-6)
        self.assertEqual(len(problems), 2)
        self.assertRegex(problems[0], r"^v\(vb_model\) is 1.128\d+ V, not the bias cell's")

    def test_garbled(self):
        path = self.tt / script.OPERATING_FILE
        lines = path.read_text().splitlines()
        cases = [
            ([lines[0].replace("v(xreal.xcell7.tail)", "v(xreal.xcell7.other)"), lines[1]],
             "no column v.xreal.xcell7.tail"),
            (lines + lines[1:], "2 rows, not one operating point"),
            (lines[:1], "header and no data"),
            ([], "is empty"),
        ]
        for changed, message in cases:
            with self.subTest(message=message):
                path.write_text("\n".join(changed) + "\n")
                with self.assertRaisesRegex(script.MatchError, message):
                    script.read_operating_point(path)


class LogTest(FileCase):
    def test_fixture(self):
        script.check_log(self.tt / "run.log", 27)

    def test_error_or_other_temperature(self):
        cases = [
            ("Note: Simulation executed", "Error: no such vector i(vreal)\nNote: Simulation executed",
             "ngspice reported 'Error: no such vector"),
            ("No. of Data Rows : 107", "doAnalyses: iteration limit reached", "iteration limit"),
            ("TEMP = 27.000000", "TEMP = 125.000000", "analysis at 125.000000 C, not 27 C"),
            ("TEMP = 27.000000", "TEMP = 27.0x", "analysis at 27.0x C"),
        ]
        for old, new, message in cases:
            with self.subTest(message=message):
                text = (self.tt / "run.log").read_text()
                path = self.edit("run.log", old, new)
                with self.assertRaisesRegex(script.MatchError, message):
                    script.check_log(path, 27)
                path.write_text(text)

    def test_missing_analysis_or_log(self):
        path = self.tt / "run.log"
        text = path.read_text()
        path.write_text(text[:text.rindex("Doing analysis")])
        with self.assertRaisesRegex(script.MatchError, "names 1 analyses"):
            script.check_log(path, 27)
        path.unlink()
        with self.assertRaisesRegex(script.MatchError, "cannot read the ngspice log"):
            script.check_log(path, 27)


class JudgeRunTest(FileCase):
    """The script on the run folders of tests/cases/row_load_match, without ngspice."""

    def run_script(self, *options):
        command = [sys.executable, str(ROOT / "flow" / "row_load_match.py"), "--judge",
                   "--run-dir", str(self.run_dir), *options]
        return subprocess.run(command, capture_output=True, text=True, timeout=60)

    def test_fixture_passes(self):
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("tt 3.2 V 27 C: row load's |Z| 0.9576 to 1.0084 times the real row's, "
                      "worst magnitude factor 1.0442 at 3.169e+09 Hz", result.stdout)
        self.assertIn("slow 3.04 V 125 C: row load's |Z| 0.9527 to 1.0241 times", result.stdout)

    def turn_last_point(self, degrees):
        path = self.tt / script.DATA_FILE
        lines = path.read_text().splitlines()
        words = lines[-1].split()
        current = turned(degrees) * complex(float(words[1]), float(words[2]))
        words[1:3] = [f"{current.real:.10e}", f"{current.imag:.10e}"]
        path.write_text("\n".join(lines[:-1] + [" ".join(words)]) + "\n")

    def test_row_load_past_the_margin_fails(self):
        # at 20 GHz the row load's phase lies 6.51 degrees above the real row's; 8 more stays
        # inside the margin, 10 more does not
        self.turn_last_point(-8)
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("worst magnitude factor 1.0442 at 3.169e+09 Hz, worst phase difference "
                      "+14.51 degrees at 2e+10 Hz", result.stdout)
        self.turn_last_point(-2)
        result = self.run_script()
        self.assertEqual(result.returncode, 1)
        self.assertIn("row_load_match: tt 3.2 V 27 C: phase off by +16.51 degrees at 2e+10 Hz, past 15",
                      result.stderr)
        self.assertIn("slow 3.04 V 125 C: row load's |Z| 0.9527 to 1.0241 times", result.stdout)

    def test_missing_condition_fails(self):
        shutil.rmtree(self.run_dir / script.condition_folder(("slow", 3.04, 125)))
        result = self.run_script()
        self.assertEqual(result.returncode, 1)
        self.assertIn("row_load_match: slow 3.04 V 125 C: cannot read the ngspice log", result.stderr)

    def test_at_most_two_sessions(self):
        for jobs in ("0", "3"):
            with self.subTest(jobs=jobs):
                self.assertEqual(self.run_script("--jobs", jobs).returncode, 2)


class DeckTest(unittest.TestCase):
    def setUp(self):
        self.row_load = row_load.deck()

    def test_track_of_the_row_load(self):
        lines, taps = script.track(self.row_load)
        self.assertEqual(len(lines), 32)
        self.assertEqual(lines[0], "Rtrack1 VB track1 3.52")
        self.assertEqual(taps, [f"track{index}" for index in range(1, 33)])

    def test_track_that_is_not_one_chain_of_32(self):
        cases = [
            (self.row_load.replace("Rtrack5 track4 track5", "Rtrack5 track3 track5"), "Rtrack5 starts at track3"),
            (self.row_load.replace("Rtrack32 track31 track32 3.52\n", ""), "31 Rtrack segments"),
            (self.row_load.replace(".ends cml_row_load", ".ends"), "closed by .ends"),
            ("", "no .subckt cml_row_load"),
        ]
        for text, message in cases:
            with self.subTest(message=message):
                with self.assertRaisesRegex(script.MatchError, message):
                    script.track(text)

    def test_row_of_cells(self):
        cells = [cell for cell, _ in script.cell_states()]
        self.assertEqual(len(cells), 32)
        self.assertEqual({cell: cells.count(cell) for cell in set(cells)},
                         {"cml_buf_1": 11, "cml_latch_1": 11, "cml_bufef_1": 10})

    def test_row_of_one_kind(self):
        self.assertEqual(script.row_order("cml_latch_1"), ["cml_latch_1"])
        row = script.cell_states(["cml_latch_1"])
        self.assertEqual([cell for cell, _ in row], ["cml_latch_1"] * 32)
        self.assertEqual([state["Q"] for _, state in row[:4]], [1, 0, 1, 0])
        extracted = [pathlib.Path(f"/extracted/{cell}.spice") for cell in ("cml_bias_1", *script.CELLS)]
        lines = script.deck(TT, self.row_load, extracted, ["cml_latch_1"]).splitlines()
        self.assertIn("Xcell1 d1 d_n1 clk1 clk_n1 q1 q_n1 track1 VCC VEE cml_latch_1", lines)
        self.assertIn("v(xreal.q_n32)", script.operating_vectors(["cml_latch_1"]))

    def test_unknown_or_empty_order(self):
        for text in ("nocell", "cml_buf_1,nocell", "", "cml_buf_1,"):
            with self.subTest(text=text):
                with self.assertRaisesRegex(argparse.ArgumentTypeError, "is none of cml_buf_1, cml_bufef_1"):
                    script.row_order(text)

    def test_deck(self):
        extracted = [pathlib.Path(f"/extracted/{cell}.spice") for cell in ("cml_bias_1", *script.CELLS)]
        lines = script.deck(("slow", 3.04, 125), self.row_load, extracted).splitlines()
        self.assertIn(".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs".replace(
            "$PDK_ROOT", os.environ.get("PDK_ROOT", "$PDK_ROOT")), lines)
        self.assertIn(".temp 125", lines)
        self.assertIn(".param vdd=3.04", lines)
        self.assertIn(".include /extracted/cml_latch_1.spice", lines)
        # every tap of the real row has one cell, with its inputs at static levels below VCC
        self.assertIn("Xcell1 a1 a_n1 y1 y_n1 track1 VCC VEE cml_buf_1", lines)
        self.assertIn("Va1 VCC a1 0", lines)
        self.assertIn("Va_n1 VCC a_n1 0.3", lines)
        self.assertIn("Xcell2 d2 d_n2 clk2 clk_n2 q2 q_n2 track2 VCC VEE cml_latch_1", lines)
        self.assertIn("Vclk2 VCC clk2 0.85", lines)
        self.assertIn("Vclk_n2 VCC clk_n2 1.15", lines)
        self.assertIn("Xcell3 a3 a_n3 y3 y_n3 track3 VCC VEE cml_bufef_1", lines)
        self.assertIn("Xcell32 d32 d_n32 clk32 clk_n32 q32 q_n32 track32 VCC VEE cml_latch_1", lines)
        self.assertEqual(sum(line.startswith("Xcell") for line in lines), 32)
        # the real row takes the track's resistance and no capacitance of its own
        real = lines[lines.index(".subckt real_row VB VCC VEE"):lines.index(".ends real_row")]
        self.assertIn("Rtrack32 track31 track32 3.52", real)
        self.assertFalse(any(line.startswith("C") for line in real))
        self.assertIn("Xbias_row VB VCC VEE cml_row_load", lines)
        self.assertIn("Vmodel VB_MODEL VB_COPY dc 0 ac 1", lines)
        self.assertIn("Vreal VB_REAL VB_COPY dc 0 ac 1", lines)
        self.assertIn("ac dec 20 100000 2e+10", lines)


class RunFailureTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.tree = pathlib.Path(self.folder.name)
        self.extracted = self.tree / "extracted"
        self.extracted.mkdir()
        for cell in ("cml_bias_1", *script.CELLS):
            (self.extracted / f"{cell}.spice").write_text(f".subckt {cell}\n.ends {cell}\n")

    def run_script(self, path):
        command = [sys.executable, str(ROOT / "flow" / "row_load_match.py"), "--extracted", str(self.extracted),
                   "--run-dir", str(self.tree / "run"), "--jobs", "1"]
        environment = dict(os.environ, PATH=path)
        return subprocess.run(command, capture_output=True, text=True, env=environment, timeout=120)

    def test_missing_extracted_netlist(self):
        (self.extracted / "cml_latch_1.spice").unlink()
        result = self.run_script(os.environ["PATH"])
        self.assertEqual(result.returncode, 1)
        self.assertIn("no extracted netlist", result.stderr)
        self.assertIn("cml_latch_1.spice; run make extract", result.stderr)

    def fake_ngspice(self, status):
        """A folder holding an ngspice that writes nothing and exits with STATUS."""
        fake = self.tree / "bin" / "ngspice"
        fake.parent.mkdir()
        fake.write_text(f"#!/bin/sh\nexit {status}\n")
        fake.chmod(0o755)
        return fake.parent

    def test_ngspice_that_writes_nothing(self):
        result = self.run_script(f"{self.fake_ngspice(0)}:{os.environ['PATH']}")
        self.assertEqual(result.returncode, 1)
        for condition in script.CONDITIONS:
            self.assertIn(f"row_load_match: {script.condition_label(condition)}: cannot read the ngspice log",
                          result.stderr)

    def test_ngspice_that_fails_or_is_missing(self):
        result = self.run_script(f"{self.fake_ngspice(1)}:{os.environ['PATH']}")
        self.assertEqual(result.returncode, 1)
        self.assertIn("ngspice failed at tt 3.2 V 27 C with exit status 1", result.stderr)
        result = self.run_script(str(self.tree / "nothing"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("ngspice is not on the PATH", result.stderr)


if __name__ == "__main__":
    unittest.main()
