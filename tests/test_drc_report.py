"""Tests of flow/drc_report.py, the reader of the kit DRC's reports."""

import contextlib
import io
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))

import drc_report  # noqa: E402

CATEGORIES = "<categories><category><name>pSD.b</name></category><category><name>Act.b</name></category></categories>"


def item(rule, multiplicity=1):
    return f"<item><category>'{rule}'</category><cell>pair</cell><multiplicity>{multiplicity}</multiplicity></item>"


def report(items, top="pair", categories=CATEGORIES):
    return (f"<?xml version='1.0' encoding='utf-8'?><report-database><top-cell>{top}</top-cell>"
            f"{categories}<items>{''.join(items)}</items></report-database>")


class ViolationsTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.run_dir = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text, name="pair_full.lyrdb"):
        (self.run_dir / name).write_text(text)

    def test_clean_report(self):
        self.write(report([]))
        self.assertEqual(drc_report.violations(0, str(self.run_dir), "pair"), {})

    def test_counts_by_rule_with_multiplicity(self):
        self.write(report([item("pSD.b"), item("Act.b", 3), item("pSD.b", 2)]))
        self.assertEqual(dict(drc_report.violations(1, str(self.run_dir), "pair")), {"pSD.b": 3, "Act.b": 3})

    def test_one_violation_is_not_clean(self):
        self.write(report([item("pSD.b")]))
        self.assertEqual(dict(drc_report.violations(1, str(self.run_dir), "pair")), {"pSD.b": 1})

    def test_exit_status_must_agree_with_the_report(self):
        self.write(report([item("pSD.b")]))
        with self.assertRaises(SystemExit):
            drc_report.violations(0, str(self.run_dir), "pair")
        with self.assertRaises(SystemExit):
            drc_report.violations(2, str(self.run_dir), "pair")

    def test_clean_report_with_failing_exit_fails(self):
        self.write(report([]))
        with self.assertRaises(SystemExit):
            drc_report.violations(1, str(self.run_dir), "pair")

    def test_missing_report_fails(self):
        with self.assertRaises(SystemExit):
            drc_report.violations(0, str(self.run_dir), "pair")

    def test_two_reports_fail(self):
        self.write(report([]), "a.lyrdb")
        self.write(report([]), "b.lyrdb")
        with self.assertRaises(SystemExit):
            drc_report.violations(0, str(self.run_dir), "pair")

    def test_garbled_report_fails(self):
        self.write(report([])[:-30])
        with self.assertRaises(SystemExit):
            drc_report.violations(0, str(self.run_dir), "pair")

    def test_report_without_categories_fails(self):
        self.write(report([], categories="<categories></categories>"))
        with self.assertRaises(SystemExit):
            drc_report.violations(0, str(self.run_dir), "pair")

    def test_report_for_another_cell_fails(self):
        self.write(report([], top="other"))
        with self.assertRaises(SystemExit):
            drc_report.violations(0, str(self.run_dir), "pair")

    def test_item_without_rule_fails(self):
        self.write(report(["<item><category></category><multiplicity>1</multiplicity></item>"]))
        with self.assertRaises(SystemExit):
            drc_report.violations(1, str(self.run_dir), "pair")

    def assert_bad_multiplicity(self, multiplicity):
        self.write(report([item("Act.b", multiplicity)]))
        stderr = io.StringIO()
        with contextlib.redirect_stderr(stderr), self.assertRaises(SystemExit) as raised:
            drc_report.violations(1, str(self.run_dir), "pair")
        self.assertEqual(raised.exception.code, 1)
        message = stderr.getvalue()
        self.assertTrue(message.startswith("drc_report: pair: "), message)
        self.assertIn("pair_full.lyrdb", message)
        self.assertIn("Act.b", message)
        self.assertIn(repr(str(multiplicity)), message)

    def test_multiplicity_one_passes(self):
        self.write(report([item("Act.b", 1)]))
        self.assertEqual(dict(drc_report.violations(1, str(self.run_dir), "pair")), {"Act.b": 1})

    def test_multiplicity_zero_fails(self):
        self.assert_bad_multiplicity(0)

    def test_negative_multiplicity_fails(self):
        self.assert_bad_multiplicity(-1)

    def test_non_numeric_multiplicity_fails(self):
        self.assert_bad_multiplicity("two")

    def test_fractional_multiplicity_fails(self):
        self.assert_bad_multiplicity("1.5")

    def test_empty_multiplicity_fails(self):
        self.assert_bad_multiplicity("")

    def test_missing_multiplicity_counts_once(self):
        self.write(report(["<item><category>'pSD.b'</category><cell>pair</cell></item>"]))
        self.assertEqual(dict(drc_report.violations(1, str(self.run_dir), "pair")), {"pSD.b": 1})


if __name__ == "__main__":
    unittest.main()
