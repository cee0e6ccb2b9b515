import os
import sys
import tempfile
import unittest
from fractions import Fraction

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))

import vn_bench
import vn_check

TABLE = os.path.join(ROOT, "tests", "cases", "vn_table.txt")
FIXTURE = os.path.join(ROOT, "tests", "fixtures", "thesis_figure_3_7.txt")
NAMES = ["blocks", "figure_3_7", "random_stream"]

RESULTS = """result blocks words=116 mismatched=2 malformed=1 failed_checks=0
result figure_3_7 words=6 mismatched=0 malformed=0 failed_checks=1
result random_stream words=700 mismatched=3 malformed=0 failed_checks=0 input_bits=3200 output_bits=1530
"""

VERDICTS = """<testsuites><testsuite name="all">
<testcase name="test_blocks" classname="vn_cocotb"><failure message="x"/></testcase>
<testcase name="test_figure_3_7" classname="vn_cocotb"><failure message="x"/></testcase>
<testcase name="test_random_stream" classname="vn_cocotb"><failure message="x"/></testcase>
</testsuite></testsuites>
"""


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as out:
            out.write(text)
        return path

    def table_without(self, line):
        with open(TABLE) as source:
            lines = source.read().splitlines(keepends=True)
        self.assertIn(line + "\n", lines)
        return self.write("table.txt", "".join(l for l in lines if l != line + "\n"))


class Table(Files):
    def test_known_entries(self):
        table = vn_check.read_table(TABLE)
        self.assertEqual(table.direct["0000"], ("", None))
        self.assertEqual(table.direct["0100"], ("10", None))
        self.assertEqual(table.direct["0101"], ("1", 2))
        self.assertEqual(table.direct["1001"], ("0", 1))
        self.assertEqual(table.waiting[(0, 2)], "010")
        self.assertEqual(table.waiting[(2, 0)], "110")
        self.assertEqual(table.waiting[(2, 2)], "")
        self.assertEqual(table.efficiency, Fraction(15, 32))

    def test_missing_lines_fail(self):
        for line in ["direct 1100 0 2", "waiting 1 0 011", "efficiency 15/32"]:
            with self.subTest(line=line), self.assertRaises(vn_check.CheckError):
                vn_check.read_table(self.table_without(line))

    def test_garbled_lines_fail(self):
        with open(TABLE) as source:
            text = source.read()
        for old, new in [("direct 0101 1 2", "direct 0101 1 x"), ("waiting 1 2 101", "waiting 1 2"),
                         ("efficiency 15/32", "efficiency 0.47"), ("waiting 2 2 -", "waiting 0 0 000"),
                         ("direct 1111 - -", "direct 0000 - -"), ("waiting 2 2 -", "waiting 2 3 -"),
                         ("efficiency 15/32", "efficiency 15/32\nefficiency 15/32"),
                         ("efficiency 15/32", "efficiency 15/32\nspare 1")]:
            with self.subTest(new=new), self.assertRaises(vn_check.CheckError):
                vn_check.read_table(self.write("table.txt", text.replace(old, new)))

    def test_reference_gives_figure_3_7(self):
        blocks, words = vn_check.read_fixture(FIXTURE)
        reference = vn_check.TableReference(vn_check.read_table(TABLE))
        self.assertEqual([reference.word(block) for block in blocks], words)
        self.assertEqual(reference.pairs, {(1, 2), (0, 2)})


class Fixture(Files):
    def test_known_answer(self):
        blocks, words = vn_check.read_fixture(FIXTURE)
        self.assertEqual(blocks, ["0001", "1001", "1101", "0101", "1111", "1010", "1100"])
        self.assertEqual(words, ["00", "0", "11", "1101", "", "0", "0010"])

    def test_garbled_or_empty_fails(self):
        for text in ["0101 1 2\n", "0101 1 3 101\n", "010 1 2 101\n", "# only a comment\n"]:
            with self.subTest(text=text), self.assertRaises(vn_check.CheckError):
                vn_check.read_fixture(self.write("fixture.txt", text))


class Words(unittest.TestCase):
    def test_valid_bits_are_the_low_nbits(self):
        self.assertEqual(vn_check.take_word("1", "100", "1101"), ("1101", None))
        self.assertEqual(vn_check.take_word("1", "010", "0001"), ("01", None))
        self.assertEqual(vn_check.take_word("1", "010", "0010"), ("10", None))
        self.assertEqual(vn_check.take_word("1", "001", "0001"), ("1", None))
        self.assertEqual(vn_check.take_word("0", "xxx", "zzzz"), (None, None))

    def test_malformed_words(self):
        for sample in [("1", "000", "0000"), ("1", "001", "0011"), ("1", "010", "1001"),
                       ("1", "101", "0001"), ("x", "010", "0001"), ("1", "01x", "0001"),
                       ("1", "010", "00z1"), ("z", "000", "0000")]:
            with self.subTest(sample=sample):
                word, problem = vn_check.take_word(*sample)
                self.assertIsNone(word)
                self.assertTrue(problem)

    def collect(self, samples):
        collector = vn_check.Collector()
        idle = ("0", "000", "0000")
        for cycle in range(max(samples) + 4):
            collector.sample(*samples.get(cycle, idle))
        return collector

    def test_compare_counts(self):
        # block 0 right, block 1 wrong, block 2 missing, block 3 none but given,
        # block 4 malformed, and a word off its block's clock
        samples = {4: ("1", "010", "0001"), 8: ("1", "001", "0000"), 16: ("1", "010", "0011"),
                   20: ("1", "000", "0000"), 22: ("1", "001", "0001")}
        expected = ["01", "1", "1101", "", "10"]
        mismatched, malformed = vn_check.compare(self.collect(samples), expected)
        self.assertEqual(len(mismatched), 3)
        self.assertEqual(len(malformed), 2)
        self.assertTrue(mismatched[0].startswith("block 1"))

    def test_a_held_valid_is_malformed(self):
        samples = {4: ("1", "010", "0001"), 5: ("1", "010", "0001")}
        mismatched, malformed = vn_check.compare(self.collect(samples), ["01"])
        self.assertEqual((len(mismatched), len(malformed)), (0, 1))

    def test_a_word_after_the_last_block_is_malformed(self):
        samples = {4: ("1", "010", "0001"), 8: ("1", "010", "0001")}
        mismatched, malformed = vn_check.compare(self.collect(samples), ["01"])
        self.assertEqual((len(mismatched), len(malformed)), (0, 1))


class Results(Files):
    def test_known_answer(self):
        results = vn_check.read_results(self.write("r.txt", RESULTS), NAMES)
        verdicts = vn_check.read_verdicts(self.write("r.xml", VERDICTS), NAMES)
        failures, error_pct = vn_check.figures(results, verdicts, Fraction(15, 32), "random_stream")
        self.assertEqual(failures, 7)
        self.assertAlmostEqual(error_pct, 2.0, places=9)

    def test_error_is_absolute(self):
        low = RESULTS.replace("output_bits=1530", "output_bits=1470")
        results = vn_check.read_results(self.write("r.txt", low), NAMES)
        verdicts = vn_check.read_verdicts(self.write("r.xml", VERDICTS), NAMES)
        self.assertAlmostEqual(vn_check.figures(results, verdicts, Fraction(15, 32),
                                                "random_stream")[1], 2.0, places=9)

    def test_garbled_or_missing_results_fail(self):
        for old, new in [("mismatched=2", "mismatched=two"), ("mismatched=2", "mismatched=-2"),
                         ("result figure_3_7", "resalt figure_3_7"),
                         ("malformed=0 failed_checks=1\n", "malformed=0\n"),
                         (" input_bits=3200", ""), ("result blocks", "result blocks2"),
                         ("result figure_3_7", "result blocks")]:
            with self.subTest(new=new), self.assertRaises(vn_check.CheckError):
                vn_check.read_results(self.write("r.txt", RESULTS.replace(old, new)), NAMES)
        lines = RESULTS.splitlines(keepends=True)
        with self.assertRaises(vn_check.CheckError):
            vn_check.read_results(self.write("r.txt", "".join(lines[:2])), NAMES)

    def test_verdicts_must_agree_with_counts(self):
        results = vn_check.read_results(self.write("r.txt", RESULTS), NAMES)
        passed = VERDICTS.replace('<failure message="x"/>', "", 1)
        verdicts = vn_check.read_verdicts(self.write("r.xml", passed), NAMES)
        with self.assertRaisesRegex(vn_check.CheckError, "blocks passed"):
            vn_check.figures(results, verdicts, Fraction(15, 32), "random_stream")

        clean = ("result blocks words=1 mismatched=0 malformed=0 failed_checks=0\n"
                 "result figure_3_7 words=1 mismatched=0 malformed=0 failed_checks=0\n"
                 "result random_stream words=1 mismatched=0 malformed=0 failed_checks=0"
                 " input_bits=32 output_bits=15\n")
        results = vn_check.read_results(self.write("r.txt", clean), NAMES)
        verdicts = vn_check.read_verdicts(self.write("r.xml", VERDICTS), NAMES)
        with self.assertRaisesRegex(vn_check.CheckError, "failed with 0"):
            vn_check.figures(results, verdicts, Fraction(15, 32), "random_stream")

    def test_missing_or_garbled_verdicts_fail(self):
        for text in [VERDICTS.replace("test_random_stream", "test_other"), VERDICTS[:80], ""]:
            with self.subTest(text=text[:40]), self.assertRaises(vn_check.CheckError):
                vn_check.read_verdicts(self.write("r.xml", text), NAMES)

    def test_no_input_bits_fails(self):
        empty = RESULTS.replace("input_bits=3200", "input_bits=0")
        results = vn_check.read_results(self.write("r.txt", empty), NAMES)
        verdicts = vn_check.read_verdicts(self.write("r.xml", VERDICTS), NAMES)
        with self.assertRaises(vn_check.CheckError):
            vn_check.figures(results, verdicts, Fraction(15, 32), "random_stream")


class Command(unittest.TestCase):
    def test_no_work_folder_fails(self):
        saved = os.environ.pop("SIGNOFF_DIR", None)
        try:
            self.assertNotEqual(vn_bench.main(["vn_bench.py"]), 0)
        finally:
            if saved is not None:
                os.environ["SIGNOFF_DIR"] = saved


if __name__ == "__main__":
    unittest.main()
