import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import plot_study
from plot_study import StudyError, read_table

HEADER = ("| candidate | change | I_eq ss / tt (uA) | tres ss (ns) | noise tt / ss / ff (mV) "
          "| offset ff (mV) | power tt (uW) |\n|---|---|---|---|---|---|---|\n")


def table(*rows):
    return "Some text.\n\n" + HEADER + "".join(rows) + "\nMore text.\n"


class ReadTableTest(unittest.TestCase):
    def test_known_row(self):
        rows = read_table(table("| A | none | 5.9 / 24.4 | 6.70 | 0.604 / 0.615 / 0.603 | 1.62 | 247.3 |\n"))
        self.assertEqual(len(rows), 1)
        row = rows[0]
        self.assertEqual(row["candidate"], "A")
        self.assertEqual(row["current_ss"], 5.9)
        self.assertEqual(row["current_tt"], 24.4)
        self.assertEqual(row["tres"], 6.70)
        self.assertEqual(row["offset"], 1.62)
        self.assertEqual(row["power"], 247.3)

    def test_lowest_noise_in_either_order(self):
        low_first = read_table(table("| A | x | 1 / 2 | 3 | 0.55 / 0.70 / 0.65 | 1 | 2 |\n"))
        low_last = read_table(table("| A | x | 1 / 2 | 3 | 0.70 / 0.65 / 0.55 | 1 | 2 |\n"))
        self.assertEqual(low_first[0]["noise_min"], 0.55)
        self.assertEqual(low_last[0]["noise_min"], 0.55)

    def test_not_run_is_blank(self):
        rows = read_table(table("| A | x | 1 / 2 | not run | not run | not run | 240 |\n"))
        self.assertTrue(math.isnan(rows[0]["tres"]))
        self.assertTrue(math.isnan(rows[0]["noise_min"]))

    def test_table_ends_at_first_other_line(self):
        rows = read_table(table("| A | x | 1 / 2 | 3 | 0.6 / 0.6 / 0.6 | 1 | 2 |\n",
                                "| B | y | 2 / 4 | 5 | 0.7 / 0.7 / 0.7 | 2 | 3 |\n"))
        self.assertEqual([row["candidate"] for row in rows], ["A", "B"])

    def test_indented_table(self):
        text = "\n".join("    " + line for line in table("| A | x | 1 / 2 | 3 | 0.6 / 0.6 / 0.6 | 1 | 2 |\n").splitlines())
        self.assertEqual(read_table(text)[0]["tres"], 3.0)

    def test_garbled_number_fails(self):
        with self.assertRaises(StudyError):
            read_table(table("| A | x | 1 / two | 3 | 0.6 / 0.6 / 0.6 | 1 | 2 |\n"))

    def test_wrong_count_fails(self):
        with self.assertRaises(StudyError):
            read_table(table("| A | x | 1 | 3 | 0.6 / 0.6 / 0.6 | 1 | 2 |\n"))

    def test_missing_cell_fails(self):
        with self.assertRaises(StudyError):
            read_table(table("| A | x | 1 / 2 | 3 | 0.6 / 0.6 / 0.6 | 1 |\n"))

    def test_missing_table_fails(self):
        with self.assertRaises(StudyError):
            read_table("no table here\n")

    def test_missing_column_fails(self):
        text = HEADER.replace("| tres ss (ns) ", "| speed ").replace("|---|---|---|---|---|---|---|", "|---|---|---|---|---|---|---|")
        with self.assertRaises(StudyError):
            read_table(text + "| A | x | 1 / 2 | 3 | 0.6 / 0.6 / 0.6 | 1 | 2 |\n")

    def test_empty_table_fails(self):
        with self.assertRaises(StudyError):
            read_table(HEADER)


class MainTest(unittest.TestCase):
    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status = plot_study.main(["--log", os.path.join(folder, "none.md"),
                                      "--out", os.path.join(folder, "out.png")])
            self.assertEqual(status, 1)
            self.assertFalse(os.path.exists(os.path.join(folder, "out.png")))


if __name__ == "__main__":
    unittest.main()
