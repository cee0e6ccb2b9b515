import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "bench_times.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import bench_times

START = 1_800_000_000.0
DECK_END = "residual_uv = 4.45\nNote: Simulation executed from .control section \n"
QUIT_END = "x = 1\nngspice-45 done\n"
COMMAND_END = "pm_deg = 75.583\nugf_mhz = 834.880\nt_dc = 50.430\n"


def make_run(root, bench, run, seconds, log="run.log", text=DECK_END, start=START):
    folder = os.path.join(root, bench, run)
    os.makedirs(folder, exist_ok=True)
    cmd = os.path.join(folder, log + ".cmd")
    with open(cmd, "w") as out:
        out.write(f"cd {folder} && ngspice -b run.sp\n")
    os.utime(cmd, (start, start))
    path = os.path.join(folder, log)
    if text is not None:
        with open(path, "w") as out:
            out.write(text)
        os.utime(path, (start + seconds, start + seconds))
    return folder


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.root = self.tmp.name

    def tearDown(self):
        self.tmp.cleanup()

    def test_sum_and_longest(self):
        make_run(self.root, "offset", "tt_sample_1", 3.0)
        make_run(self.root, "offset", "tt_sample_2", 10.0)
        make_run(self.root, "offset", "tt_sample_3", 1.5, text=QUIT_END)
        make_run(self.root, "stability", "tt", 0.5, log="command.log", text=COMMAND_END)
        with open(os.path.join(self.root, "values.csv"), "w") as out:
            out.write("row,value\n")
        rows = bench_times.bench_times(self.root)
        self.assertEqual(rows, [("offset", 3, 14.5, 10.0, "tt_sample_2"),
                                ("stability", 1, 0.5, 0.5, "tt")])

    def test_longest_in_both_orders(self):
        make_run(self.root, "a", "ff", 7.0)
        make_run(self.root, "a", "ss", 2.0)
        make_run(self.root, "b", "ff", 2.0)
        make_run(self.root, "b", "ss", 7.0)
        rows = {row[0]: row for row in bench_times.bench_times(self.root)}
        self.assertEqual(rows["a"][3:], (7.0, "ff"))
        self.assertEqual(rows["b"][3:], (7.0, "ss"))

    def test_post_script_ends_the_run(self):
        folder = make_run(self.root, "pattern", "tt", 4.0)
        make_run(self.root, "pattern", "tt", 0, log="post.log", text="gap_ns = 0.4\n",
                 start=START + 4.0)
        os.utime(os.path.join(folder, "post.log"), (START + 6.0, START + 6.0))
        self.assertEqual(bench_times.bench_times(self.root)[0][2], 6.0)


class Unfinished(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.root = self.tmp.name
        make_run(self.root, "offset", "tt_sample_1", 3.0)

    def tearDown(self):
        self.tmp.cleanup()

    def assertFails(self, pattern):
        with self.assertRaisesRegex(bench_times.TimesError, pattern):
            bench_times.bench_times(self.root)

    def test_log_cut_short(self):
        make_run(self.root, "offset", "tt_sample_2", 9.0,
                 text="Doing analysis at TEMP = 27.000000\nresidual_uv = 4.45\n")
        self.assertFails("tt_sample_2.*no end record")

    def test_log_never_written(self):
        make_run(self.root, "offset", "tt_sample_2", 9.0, text=None)
        self.assertFails("no end record")

    def test_command_that_stopped(self):
        make_run(self.root, "stability", "tt", 1.0, log="command.log",
                 text="pm_deg = 75.5\nstability: ngspice failed, see stability.log\n")
        self.assertFails("command.log has no end record")
        make_run(self.root, "stability", "tt", 1.0, log="command.log", text="")
        self.assertFails("command.log has no end record")

    def test_negative_time(self):
        make_run(self.root, "offset", "tt_sample_2", -2.0)
        self.assertFails("older than its command")

    def test_folder_without_record(self):
        os.makedirs(os.path.join(self.root, "offset", "tt_sample_2"))
        self.assertFails("no run record")

    def test_bench_without_runs(self):
        os.makedirs(os.path.join(self.root, "noise"))
        self.assertFails("no run folder")

    def test_no_benches(self):
        with tempfile.TemporaryDirectory() as empty:
            with self.assertRaisesRegex(bench_times.TimesError, "no bench folders"):
                bench_times.bench_times(empty)
        with self.assertRaisesRegex(bench_times.TimesError, "not a folder"):
            bench_times.bench_times(os.path.join(self.root, "nothing"))


class CommandLine(unittest.TestCase):
    def run_script(self, *args):
        return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)

    def test_table(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "eqres", "tt", 2.4)
            make_run(root, "eqres", "ss", 2.6)
            done = self.run_script(root)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.splitlines()[1].split(), ["eqres", "2", "5.0", "2.6", "ss"])

    def test_failure_prints_no_times(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "eqres", "tt", 2.4)
            make_run(root, "eqres", "ss", -1.0)
            done = self.run_script(root)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("older than its command", done.stderr)
        self.assertEqual(done.stdout, "")
        self.assertNotEqual(self.run_script().returncode, 0)


if __name__ == "__main__":
    unittest.main()
