import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "offset_summary.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import offset_summary

# d and a part orthogonal to both 1 and d, so the regression is exact
D = [-6.0, -3.0, 0.0, 3.0, 6.0]
E = [1.0, -2.0, 0.0, 2.0, -1.0]


def log_text(offset, d, memory=0.01, ca=18.6):
    return ("Circuit: * run at tt, 1.8 v, 27 c\n"
            f"offset_mv = {offset}\n"
            f"memory_mv = {memory}\n"
            f"d_mv = {d}\n"
            f"ca_ff = {ca}\n"
            "Note: Simulation executed from .control section \n")


def write_corner(root, corner, pairs, first=1, ca=18.6):
    for n, (d, offset) in enumerate(pairs, first):
        folder = os.path.join(root, f"{corner}_sample_{n}")
        os.makedirs(folder)
        value = ca[n - first] if isinstance(ca, list) else ca
        with open(os.path.join(folder, "run.log"), "w") as out:
            out.write(log_text(offset, d, ca=value))


def corner_pairs(mean, slope, spread):
    return [(d, mean + slope * d + spread * e) for d, e in zip(D, E)]


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.root = self.tmp.name

    def tearDown(self):
        self.tmp.cleanup()

    def test_regression(self):
        write_corner(self.root, "tt", corner_pairs(0.3, 0.05, 0.5))
        row = offset_summary.summarize(self.root)["tt"]
        self.assertEqual(row["samples"], 5)
        self.assertAlmostEqual(row["slope"], 0.05, places=9)
        self.assertAlmostEqual(row["uncorrelated_mv"], 0.5 * math.sqrt(10 / 3), places=9)
        self.assertAlmostEqual(row["sigma_d_mv"], 3 * math.sqrt(2.5), places=9)
        self.assertAlmostEqual(row["sigma_offset_mv"], math.sqrt((0.0025 * 90 + 2.5) / 4), places=9)
        self.assertAlmostEqual(row["mean_offset_mv"], 0.3, places=9)
        self.assertAlmostEqual(row["ca_ff"], 18.6, places=9)
        self.assertAlmostEqual(row["charge_ac"], 18.6 * 0.5 * math.sqrt(10 / 3), places=9)
        self.assertTrue(row["slope_ok"])
        self.assertFalse(row["charge_ok"])

    def test_charge_takes_the_mean_capacitance(self):
        write_corner(self.root, "ff", corner_pairs(0, 0.1, 0.3), ca=[10, 20, 30, 40, 50])
        row = offset_summary.summarize(self.root)["ff"]
        self.assertAlmostEqual(row["ca_ff"], 30, places=9)
        self.assertAlmostEqual(row["charge_ac"], 30 * 0.3 * math.sqrt(10 / 3), places=9)

    def test_negative_slope_keeps_its_sign(self):
        write_corner(self.root, "ss", corner_pairs(-0.2, -0.15, 0.2))
        row = offset_summary.summarize(self.root)["ss"]
        self.assertAlmostEqual(row["slope"], -0.15, places=9)
        self.assertAlmostEqual(row["mean_offset_mv"], -0.2, places=9)
        self.assertFalse(row["slope_ok"])
        self.assertTrue(row["charge_ok"])

    def test_budget_edges(self):
        write_corner(self.root, "a", corner_pairs(0, 0.119, 13.9 / 18.6 / math.sqrt(10 / 3)))
        write_corner(self.root, "b", corner_pairs(0, -0.121, 14.1 / 18.6 / math.sqrt(10 / 3)))
        rows = offset_summary.summarize(self.root)
        self.assertTrue(rows["a"]["slope_ok"] and rows["a"]["charge_ok"])
        self.assertFalse(rows["b"]["slope_ok"] or rows["b"]["charge_ok"])

    def test_other_runs_are_not_samples(self):
        write_corner(self.root, "tt", corner_pairs(0, 0.05, 0.1))
        os.makedirs(os.path.join(self.root, "tt"))
        with open(os.path.join(self.root, "tt", "run.log"), "w") as out:
            out.write(log_text(0.4, 0.0))
        self.assertEqual(offset_summary.summarize(self.root)["tt"]["samples"], 5)

    def test_corner_with_conditions(self):
        write_corner(self.root, "ss_vdd_1.5_temp_-40", corner_pairs(0, 0.05, 0.1))
        self.assertEqual(list(offset_summary.summarize(self.root)), ["ss_vdd_1.5_temp_-40"])


class WorstCorner(unittest.TestCase):
    def worst_line(self, first, second, ca_first=18.6, ca_second=18.6):
        with tempfile.TemporaryDirectory() as root:
            write_corner(root, "aa", corner_pairs(0, *first), ca=ca_first)
            write_corner(root, "zz", corner_pairs(0, *second), ca=ca_second)
            return offset_summary.report(offset_summary.summarize(root)).splitlines()[-1]

    def test_both_orders(self):
        line = self.worst_line((0.02, 0.6), (-0.10, 0.1))
        self.assertIn("worst slope -0.1000 at zz", line)
        self.assertIn(f"{18.6 * 0.6 * math.sqrt(10 / 3):.1f} aC at aa", line)
        line = self.worst_line((-0.10, 0.1), (0.02, 0.6))
        self.assertIn("worst slope -0.1000 at aa", line)
        self.assertIn(f"{18.6 * 0.6 * math.sqrt(10 / 3):.1f} aC at zz", line)

    def test_charge_not_voltage_picks_the_worst(self):
        # the larger part not following d sits on the smaller C_A
        line = self.worst_line((0.02, 0.6), (0.02, 0.5), ca_first=10, ca_second=20)
        self.assertIn(f"{20 * 0.5 * math.sqrt(10 / 3):.1f} aC at zz", line)
        line = self.worst_line((0.02, 0.5), (0.02, 0.6), ca_first=20, ca_second=10)
        self.assertIn(f"{20 * 0.5 * math.sqrt(10 / 3):.1f} aC at aa", line)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.root = self.tmp.name
        write_corner(self.root, "tt", corner_pairs(0.1, 0.05, 0.2))

    def tearDown(self):
        self.tmp.cleanup()

    def replace_log(self, text, sample=3):
        with open(os.path.join(self.root, f"tt_sample_{sample}", "run.log"), "w") as out:
            out.write(text)

    def assertFails(self, pattern):
        with self.assertRaisesRegex(offset_summary.SummaryError, pattern):
            offset_summary.summarize(self.root)

    def test_missing_log(self):
        os.remove(os.path.join(self.root, "tt_sample_2", "run.log"))
        self.assertFails("missing")

    def test_log_without_figures(self):
        self.replace_log("offset_mv = 0.2\nNote: Simulation executed from .control section\n")
        self.assertFails("no offset_mv or d_mv")
        self.replace_log("")
        self.assertFails("no offset_mv or d_mv")

    def test_nan(self):
        self.replace_log(log_text("nan", 1.0))
        self.assertFails("failing value")
        self.replace_log(log_text(0.1, "-nan"))
        self.assertFails("failing value")

    def test_sentinel(self):
        self.replace_log(log_text("1e6", 1.0))
        self.assertFails("failing value")
        self.replace_log(log_text(0.2, "-1.000000e+06"))
        self.assertFails("failing value")
        self.replace_log(log_text(0.2, 1.0, memory="1e+09"))
        self.assertFails("failing value")

    def test_capacitance_missing_or_garbled(self):
        self.replace_log(log_text(0.2, 1.0).replace("ca_ff = 18.6\n", ""))
        self.assertFails("no positive ca_ff")
        self.replace_log(log_text(0.2, 1.0, ca=0))
        self.assertFails("no positive ca_ff")
        self.replace_log(log_text(0.2, 1.0, ca="18.6f"))
        self.assertFails("not a number")

    def test_garbled_number(self):
        self.replace_log(log_text("0.2mV", 1.0))
        self.assertFails("not a number")

    def test_search_at_its_bound(self):
        self.replace_log(log_text("1E+06", 1.0, memory=0.0))
        self.assertFails("failing value")

    def test_no_samples(self):
        with tempfile.TemporaryDirectory() as empty:
            with self.assertRaisesRegex(offset_summary.SummaryError, "no sample runs"):
                offset_summary.summarize(empty)
        with self.assertRaises(offset_summary.SummaryError):
            offset_summary.summarize(os.path.join(self.root, "nothing"))

    def test_too_few_samples(self):
        write_corner(self.root, "ff", [(1.0, 0.1), (2.0, 0.3)])
        self.assertFails("ff: 2 samples")

    def test_mismatch_did_not_act(self):
        write_corner(self.root, "ff", [(1.0, 0.1), (1.0, 0.3), (1.0, 0.2)])
        self.assertFails("same d")


class CommandLine(unittest.TestCase):
    def run_script(self, *args):
        return subprocess.run([sys.executable, SCRIPT, *args],
                              capture_output=True, text=True)

    def test_prints_table(self):
        with tempfile.TemporaryDirectory() as root:
            write_corner(root, "tt", corner_pairs(0.3, 0.05, 0.5))
            done = self.run_script(root)
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.splitlines()
        self.assertEqual(lines[1].split(),
                         ["tt", "5", "4.743", "0.825", "0.0500", "0.913", "18.60", "17.0", "0.300",
                          "pass", "fail"])

    def test_fails_loudly(self):
        with tempfile.TemporaryDirectory() as root:
            write_corner(root, "tt", corner_pairs(0.3, 0.05, 0.5))
            os.remove(os.path.join(root, "tt_sample_4", "run.log"))
            done = self.run_script(root)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("tt_sample_4", done.stderr)
        self.assertEqual(done.stdout, "")
        self.assertNotEqual(self.run_script().returncode, 0)


if __name__ == "__main__":
    unittest.main()
