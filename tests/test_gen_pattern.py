import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "gen_pattern.py")
PATTERN = os.path.join(ROOT, "tests", "cases", "pattern64.txt")
GENERATED = os.path.join(ROOT, "benches", "pattern_sources.inc")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import gen_pattern

FIRST = ["+---", "++--", "----", "++++", "+++-", "-+-+"]


def pattern_file(folder, lines):
    path = os.path.join(folder, "pattern.txt")
    with open(path, "w") as out:
        out.write("# signs of latches 0 to 3\n\n" + "\n".join(lines) + "\n")
    return path


def source(text, name):
    found = re.search(rf"^{name} \S+ 0 pwl\(\n\+ (.*?) \)$", text, re.M | re.S)
    return found.group(1)


def level(text, name, cycle):
    # the source's level just after cycle's step edge
    found = re.search(rf"\{{tpat\+{cycle}\*tper\+tph1f\+20p\}} (\{{[^}}]*\}})",
                      source(text, name))
    return found.group(1)


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        lines = FIRST + ["----"] * (64 - len(FIRST))
        self.rows = gen_pattern.read_pattern(pattern_file(self.tmp.name, lines))
        self.text = gen_pattern.render(self.rows)

    def tearDown(self):
        self.tmp.cleanup()

    def test_rows(self):
        self.assertEqual(len(self.rows), 64)
        self.assertEqual(self.rows[0], [1, -1, -1, -1])
        self.assertEqual(self.rows[5], [-1, 1, -1, 1])

    def test_raw_is_parity_of_plus(self):
        self.assertEqual(gen_pattern.raw_bits(self.rows)[:6], [1, 0, 0, 0, 1, 0])
        line = re.search(r"^compose raw_expected values (.*)$", self.text, re.M).group(1)
        self.assertEqual(line.split()[:7], ["1", "0", "0", "0", "1", "0", "0"])
        self.assertEqual(len(line.split()), 64)

    def test_signs_per_latch(self):
        self.assertEqual(level(self.text, "VIMA0", 0), "{1*amp/2}")
        self.assertEqual(level(self.text, "VIMB0", 0), "{-1*amp/2}")
        self.assertEqual(level(self.text, "VIMA1", 0), "{-1*amp/2}")
        self.assertEqual(level(self.text, "VIMB1", 0), "{1*amp/2}")
        self.assertEqual(level(self.text, "VIMA3", 5), "{1*amp/2}")
        self.assertEqual(level(self.text, "VIMA2", 5), "{-1*amp/2}")
        pos = re.search(r"^compose pos1 values (.*)$", self.text, re.M).group(1).split()
        self.assertEqual(pos[:6], ["0", "1", "0", "1", "1", "1"])

    def test_cycle_order(self):
        reversed_rows = list(reversed(self.rows))
        text = gen_pattern.render(reversed_rows)
        self.assertEqual(level(text, "VIMA0", 63), "{1*amp/2}")
        self.assertEqual(level(text, "VIMA1", 58), "{1*amp/2}")
        self.assertEqual(level(text, "VIMA1", 63), "{-1*amp/2}")
        raw = re.search(r"^compose raw_expected values (.*)$", text, re.M).group(1).split()
        self.assertEqual(raw[-6:], ["0", "1", "0", "0", "0", "1"])

    def test_step_timing(self):
        points = source(self.text, "VIMA0").split("\n+ ")
        self.assertEqual(points[0], "0 0")
        self.assertEqual(points[1:5], ["{tpat+0*tper+tph1f} 0",
                                       "{tpat+0*tper+tph1f+20p} {1*amp/2}",
                                       "{tpat+0*tper+tph1f+12n} {1*amp/2}",
                                       "{tpat+0*tper+tph1f+12n+20p} 0"])
        self.assertEqual(len(points), 1 + 4 * 64)


class ProjectPattern(unittest.TestCase):
    def setUp(self):
        self.rows = gen_pattern.read_pattern(PATTERN)

    def test_generated_file_is_current(self):
        with open(GENERATED) as stream:
            self.assertEqual(stream.read(), gen_pattern.render(self.rows))

    def test_each_latch_alone_flips_raw(self):
        raw = gen_pattern.raw_bits(self.rows)
        for i in range(4):
            alone = [k for k in range(1, 64)
                     if [j for j in range(4) if self.rows[k][j] != self.rows[k - 1][j]] == [i]]
            self.assertTrue(alone, f"latch {i} never flips alone")
            self.assertTrue(all(raw[k] != raw[k - 1] for k in alone))

    def test_both_signs_and_runs_of_four(self):
        for i in range(4):
            signs = [row[i] for row in self.rows]
            self.assertIn(1, signs)
            self.assertIn(-1, signs)
            self.assertTrue(any(len(set(signs[k:k + 4])) == 1 for k in range(61)))


class BadInput(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.tmp.cleanup()

    def assertFails(self, lines, pattern):
        path = pattern_file(self.tmp.name, lines)
        with self.assertRaisesRegex(gen_pattern.PatternError, pattern):
            gen_pattern.read_pattern(path)

    def test_garbled_lines(self):
        good = ["+-+-"] * 64
        self.assertFails(good[:10] + ["+-+"] + good[11:], "bad line")
        self.assertFails(good[:10] + ["+-x-"] + good[11:], "bad line")
        self.assertFails(good[:10] + ["+-+-+"] + good[11:], "bad line")
        self.assertFails(good[:10] + ["1010"] + good[11:], "bad line")

    def test_wrong_length(self):
        self.assertFails(["++--"] * 63, "63 cycles")
        self.assertFails(["++--"] * 65, "65 cycles")
        self.assertFails([], "0 cycles")

    def test_missing_file(self):
        with self.assertRaises(OSError):
            gen_pattern.read_pattern(os.path.join(self.tmp.name, "none.txt"))
        done = subprocess.run([sys.executable, SCRIPT, os.path.join(self.tmp.name, "none.txt")],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_command_line_fails(self):
        path = pattern_file(self.tmp.name, ["++--"] * 63)
        done = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("63 cycles", done.stderr)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
