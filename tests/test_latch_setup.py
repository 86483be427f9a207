"""Setup and hold of cml_latch_1 in lib/cml_tt.lib and lib/cml_slow.lib against runs with one
cml_buf_1 input and with the Liberty's max_capacitance on Q and Q_N (flow/latch_setup.py), and the
script's own criterion, search, comparison and refusals."""

import concurrent.futures
import os
import pathlib
import stat
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import latch_setup as script  # noqa: E402

PS = 1e-12


class Resimulated(unittest.TestCase):
    """At both corners: the 5 ps entry with both loads and both senses of D, and the 60 ps entry of
    D falling with one input, where setup is that of charlib's fanout run: 20 figures from about
    220 ngspice runs."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        folder = pathlib.Path(cls.folder.name)
        jobs = max(1, (os.cpu_count() or 1) // 2)
        studies = []
        for corner in ("tt", "slow"):
            liberty = ROOT / "lib" / f"cml_{corner}.lib"
            studies.append(lambda liberty=liberty, corner=corner: script.study(liberty, corner, jobs, folder / corner))
            studies.append(lambda liberty=liberty, corner=corner: script.study(
                liberty, corner, 1, folder / f"{corner}_60", loads=("cell",), slews=((60 * PS, 60 * PS),), senses=(False,)))
        # the four studies run side by side, so that the two long ones at 60 ps overlap the others
        with concurrent.futures.ThreadPoolExecutor(len(studies)) as pool:
            cls.rows = [row for rows in pool.map(lambda study: study(), studies) for row in rows]
        print("\n" + script.report(cls.rows), file=sys.stderr)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def rows_of(self, check):
        rows = [row for row in self.rows if row["check"] == check]
        self.assertEqual(len(rows), 10)
        return rows

    def test_setup_is_not_optimistic_at_one_input_or_at_max_capacitance(self):
        for row in self.rows_of("setup"):
            with self.subTest(corner=row["corner"], load=script.load_label(row["load"]), rises=row["data_rises"]):
                self.assertEqual(script.optimism(row["liberty"], row["simulated"]), 0.0, script.report([row]))

    def test_hold_is_not_optimistic_at_one_input_or_at_max_capacitance(self):
        for row in self.rows_of("hold"):
            with self.subTest(corner=row["corner"], load=script.load_label(row["load"]), rises=row["data_rises"]):
                self.assertEqual(script.optimism(row["liberty"], row["simulated"]), 0.0, script.report([row]))

    def test_setup_at_max_capacitance_is_charlibs_figure_by_a_second_simulation(self):
        # charlib takes setup at the Liberty's max_capacitance, so the two must agree both ways;
        # D rise and D fall differ by about 3 ps there, which a swapped edge would show
        for row in self.rows_of("setup"):
            if row["load"] != "cell":
                with self.subTest(corner=row["corner"], rises=row["data_rises"]):
                    tolerance = max(script.TOLERANCE, script.TOLERANCE_SHARE * row["simulated"])
                    self.assertAlmostEqual(row["liberty"], row["simulated"], delta=tolerance, msg=script.report([row]))

    def test_setup_at_60_ps_with_one_input_is_charlibs_fanout_figure_by_a_second_simulation(self):
        # there one cml_buf_1 input needs 3.7 ps more than 30 fF, so the Liberty's figure is the
        # one of charlib's fanout run, and the two must agree both ways
        rows = [row for row in self.rows_of("setup") if row["slews"] == (60 * PS, 60 * PS)]
        self.assertEqual(len(rows), 2)
        for row in rows:
            with self.subTest(corner=row["corner"]):
                tolerance = max(script.TOLERANCE, script.TOLERANCE_SHARE * row["simulated"])
                self.assertAlmostEqual(row["liberty"], row["simulated"], delta=tolerance, msg=script.report([row]))


def ramp(low, high, start, end, points=6000, stop=600e-12):
    """(time, values) of a straight edge from LOW to HIGH between START and END."""
    time = [stop * index / points for index in range(points + 1)]
    values = [low if t <= start else high if t >= end else low + (high - low) * (t - start) / (end - start) for t in time]
    return time, values


class Criterion(unittest.TestCase):
    # data at 250 ps, open-latch delay 10 ps: Q may cross its middle up to 11 ps after D
    def test_setup_push_out_just_inside_and_just_past_the_limit(self):
        inside = ramp(2.95, 3.15, 250e-12 + 10.9e-12 - 1e-12, 250e-12 + 10.9e-12 + 1e-12)
        self.assertTrue(script.setup_works(*inside, 250e-12, 10e-12, 2.95, 3.15))
        past = ramp(2.95, 3.15, 250e-12 + 11.1e-12 - 1e-12, 250e-12 + 11.1e-12 + 1e-12)
        self.assertFalse(script.setup_works(*past, 250e-12, 10e-12, 2.95, 3.15))

    def test_setup_refuses_a_lost_value_a_wrong_sense_and_a_glitch(self):
        time, values = ramp(2.95, 3.15, 255e-12, 257e-12)
        lost = values[:4000] + [2.95] * (len(values) - 4000)
        self.assertFalse(script.setup_works(time, lost, 250e-12, 10e-12, 2.95, 3.15))
        falling = ramp(3.15, 2.95, 255e-12, 257e-12)
        self.assertFalse(script.setup_works(*falling, 250e-12, 10e-12, 2.95, 3.15))
        glitch = list(values)
        glitch[3600] = 2.95
        self.assertFalse(script.setup_works(time, glitch, 250e-12, 10e-12, 2.95, 3.15))

    def test_hold_stray_just_inside_and_just_past_the_limit(self):
        # a 50 mV feedthrough bump on the still run is not counted; 10% of 0.2 V is 20 mV
        time = [0.0, 250e-12, 260e-12, 270e-12, 600e-12]
        still = [3.15, 3.15, 3.10, 3.15, 3.15]
        inside = [3.15, 3.15, 3.10 - 0.0199, 3.15, 3.15]
        past = [3.15, 3.15, 3.10 - 0.0201, 3.15, 3.15]
        self.assertTrue(script.hold_works(time, inside, time, still, 3.15, 2.95))
        self.assertFalse(script.hold_works(time, past, time, still, 3.15, 2.95))
        # the other sense: Q held low, the new value high
        low_still = [2.95, 2.95, 3.0, 2.95, 2.95]
        self.assertTrue(script.hold_works(time, [2.95, 2.95, 3.0199, 2.95, 2.95], time, low_still, 2.95, 3.15))
        self.assertFalse(script.hold_works(time, [2.95, 2.95, 3.0201, 2.95, 2.95], time, low_still, 2.95, 3.15))
        self.assertFalse(script.hold_works(time, [3.15, 3.15, 3.0, 2.95, 2.95], time, still, 3.15, 2.95))

    def test_the_open_latch_must_follow_d(self):
        with self.assertRaises(script.SetupError):
            script.reference(*ramp(3.15, 3.16, 255e-12, 257e-12), 250e-12)
        held, new, delay = script.reference(*ramp(2.95, 3.15, 259e-12, 261e-12), 250e-12)
        self.assertAlmostEqual(delay, 10e-12, delta=0.01e-12)

    def test_the_bracket_widens_with_the_slowest_slew(self):
        low, high, steps = script.bracket(5 * PS, 5 * PS)
        self.assertEqual((round(low / PS, 6), round(high / PS, 6), steps), (-10.0, 40.0, 8))
        for clock, data in ((60 * PS, 5 * PS), (5 * PS, 60 * PS)):
            low, high, steps = script.bracket(clock, data)
            self.assertEqual((round(low / PS, 6), round(high / PS, 6), steps), (-10.0, 150.0, 10))
            self.assertLessEqual((high - low) / 2 ** steps, 0.2 * PS)

    def test_the_search_finds_an_edge_and_refuses_a_bracket_that_does_not_hold(self):
        found = script.bisect(lambda offset: offset >= 7.3 * PS)
        self.assertTrue(7.3 * PS <= found < 7.3 * PS + 0.2 * PS, found)
        with self.assertRaises(script.SetupError):
            script.bisect(lambda offset: True)
        with self.assertRaises(script.SetupError):
            script.bisect(lambda offset: False)


class Comparison(unittest.TestCase):
    def test_two_picoseconds_just_inside_and_just_past(self):
        self.assertEqual(script.optimism(6.0 * PS, 7.99 * PS), 0.0)
        self.assertAlmostEqual(script.optimism(6.0 * PS, 8.01 * PS), 0.01 * PS)
        # a pessimistic figure is never counted
        self.assertEqual(script.optimism(20.0 * PS, 8.0 * PS), 0.0)

    def test_five_percent_just_inside_and_just_past_for_a_long_figure(self):
        # 5% of 60 ps is 3 ps, which is more than 2 ps
        self.assertEqual(script.optimism(57.01 * PS, 60.0 * PS), 0.0)
        self.assertGreater(script.optimism(56.99 * PS, 60.0 * PS), 0.0)

    def test_the_worst_row_in_both_orders(self):
        good = {"liberty": 9.0 * PS, "simulated": 9.0 * PS}
        bad = {"liberty": 3.0 * PS, "simulated": 9.0 * PS}
        self.assertIs(script.worst([good, bad]), bad)
        self.assertIs(script.worst([bad, good]), bad)
        with self.assertRaises(script.SetupError):
            script.worst([])


class Refusals(unittest.TestCase):
    def setUp(self):
        self.text = (ROOT / "lib" / "cml_tt.lib").read_text()

    def test_the_committed_liberty_is_read(self):
        constraints, capacitance = script.liberty_figures(self.text)
        self.assertEqual(len(constraints), 4)
        self.assertEqual(set(capacitance), {"Q", "Q_N"})

    def test_a_cut_empty_or_garbled_liberty_fails(self):
        start = self.text.find("cell (cml_latch_1)")
        setup = self.text.find("setup_falling", start)
        broken = {
            "empty": "",
            "cut": self.text[: start + 2000],
            "no latch": self.text.replace("cell (cml_latch_1)", "cell (cml_latch_2)"),
            "garbled values": self.text[:setup] + self.text[setup:].replace('"0.', '"lots', 1),
            "no max_capacitance": self.text.replace("max_capacitance", "max_cap"),
            "time unit": self.text.replace('time_unit : "1ns"', 'time_unit : "1ps"'),
            "no setup": self.text.replace("setup_falling", "setup_rising"),
        }
        for name, text in broken.items():
            with self.subTest(name), self.assertRaises(script.SetupError):
                script.liberty_figures(text)

    def test_a_table_entry_is_found_only_at_its_indices(self):
        constraints, _ = script.liberty_figures(self.text)
        table = constraints[("setup", True)]
        self.assertEqual(script.entry(table, 5 * PS, 5 * PS), table[2][0][0])
        # rows are the clock's slew and columns the data's: the corners of the table differ
        self.assertEqual(script.entry(table, 60 * PS, 5 * PS), table[2][1][0])
        self.assertEqual(script.entry(table, 5 * PS, 60 * PS), table[2][0][1])
        self.assertNotEqual(table[2][1][0], table[2][0][1])
        for clock, data in ((10 * PS, 5 * PS), (5 * PS, 25 * PS)):
            with self.assertRaises(script.SetupError):
                script.entry(table, clock, data)

    def test_garbled_arguments_fail(self):
        for arguments in (["--load", "lots"], ["--load", "-3"], ["--slews", "5"], ["--slews", "5,x"], ["--slews", "7,5"]):
            with self.subTest(arguments), tempfile.TemporaryDirectory() as folder:
                self.assertEqual(script.main(["--liberty", str(ROOT / "lib" / "cml_tt.lib"), "--corner", "tt", "--dir", folder] + arguments), 2)

    def test_the_fanout_load_comes_from_the_plan_and_a_bad_plan_fails(self):
        self.assertAlmostEqual(script.fanout_load(), 8e-15, delta=1e-21)
        with tempfile.TemporaryDirectory() as folder:
            plan = pathlib.Path(folder) / "charlib.toml"
            for text in ("slews_ps = [5]\n", "loads_ff = [2]\n", "loads_ff = [2, \"lots\"]\n", "loads_ff = [2, -8]\n", "loads_ff = [2, 8"):
                plan.write_text(text)
                with self.subTest(text), self.assertRaises(script.SetupError):
                    script.fanout_load(plan)
            with self.assertRaises(script.SetupError):
                script.fanout_load(pathlib.Path(folder) / "missing.toml")

    def test_a_garbled_level_fails(self):
        self.assertAlmostEqual(script.level("vdd - 1.15", 3.2), 2.05)
        self.assertAlmostEqual(script.level("vdd", 3.04), 3.04)
        for text in ("vcc - 0.3", "vdd -", "", "vdd * 2"):
            with self.subTest(text), self.assertRaises(script.SetupError):
                script.level(text, 3.2)

    def test_a_missing_liberty_or_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(script.main(["--liberty", f"{folder}/missing.lib", "--corner", "tt", "--dir", folder]), 2)
            with self.assertRaises(script.SetupError):
                script.study(ROOT / "lib" / "cml_tt.lib", "tt", 1, pathlib.Path(folder) / "run", extracted=pathlib.Path(folder))
            with self.assertRaises(script.SetupError):
                script.study(ROOT / "lib" / "cml_tt.lib", "nokit", 1, pathlib.Path(folder) / "run")
            for senses in ((), ("rise",)):
                with self.assertRaises(script.SetupError):
                    script.study(ROOT / "lib" / "cml_tt.lib", "tt", 1, pathlib.Path(folder) / "run", senses=senses)


FAKE = """#!/bin/sh
# a stand-in for ngspice: writes what the test asks for into the run folder
{body}
"""


class BrokenRuns(unittest.TestCase):
    """A run whose ngspice fails, reports an error, or writes a cut or garbled file must fail."""

    def run_with(self, body):
        with tempfile.TemporaryDirectory() as folder:
            bin_folder = pathlib.Path(folder) / "bin"
            bin_folder.mkdir()
            fake = bin_folder / "ngspice"
            fake.write_text(FAKE.format(body=body))
            fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
            path = os.environ["PATH"]
            os.environ["PATH"] = f"{bin_folder}:{path}"
            try:
                return script.simulate(pathlib.Path(folder) / "run", "* deck\n.end\n", 6.5e-10)
            finally:
                os.environ["PATH"] = path

    def test_a_good_file_is_read(self):
        time, q = self.run_with("printf ' time v(q) v(q_n)\\n 0 3.1 3.0\\n 6.5e-10 3.0 3.1\\n' > run.txt")
        self.assertEqual(q, [3.1, 3.0])

    def test_failures(self):
        cases = {
            "exit status": "exit 3",
            "error line": "echo 'Error: unknown subckt: cml_latch_1'; printf ' time v(q)\\n 0 3.1\\n 6.5e-10 3.0\\n' > run.txt",
            "no file": "true",
            "cut run": "printf ' time v(q)\\n 0 3.1\\n 3e-10 3.0\\n' > run.txt",
            "garbled": "printf ' time v(q)\\n 0 3.1\\n 6.5e-10 lots\\n' > run.txt",
            "no column": "printf ' time v(d)\\n 0 3.1\\n 6.5e-10 3.0\\n' > run.txt",
        }
        for name, body in cases.items():
            with self.subTest(name), self.assertRaises(script.BenchError):
                self.run_with(body)


if __name__ == "__main__":
    unittest.main()
