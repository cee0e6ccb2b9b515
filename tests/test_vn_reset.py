import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tb", "vn_reset.py")
STUB = os.path.join(ROOT, "tests", "cases", "vn_noreset_stub.sv")
HEALTH_STUB = os.path.join(ROOT, "tests", "cases", "health_noreset_stub.sv")
RTL = {name: os.path.join(ROOT, "rtl", name + ".sv") for name in ("hual_vn4w", "hual_health", "hual_logic")}
sys.path.insert(0, os.path.join(ROOT, "tb"))

import vn_reset

LOG = "samples = 269\nunknown_outputs = 17\ntb.sv:71: $finish called at 5371000 (1ps)\n"


class Counts(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(vn_reset.read_counts(LOG), 17)

    def test_missing_garbled_or_repeated_lines_fail(self):
        for text in [LOG.replace("unknown_outputs = 17\n", ""), LOG.replace("= 17", "= x"),
                     LOG.replace("= 17", "="), LOG + "unknown_outputs = 0\n",
                     LOG.replace("samples = 269", "samples = 0"), ""]:
            with self.subTest(text=text), self.assertRaises(vn_reset.ResetError):
                vn_reset.read_counts(text)


class Command(unittest.TestCase):
    def run_script(self, *rtl):
        with tempfile.TemporaryDirectory() as work:
            env = dict(os.environ, SIGNOFF_DIR=work)
            return subprocess.run([sys.executable, SCRIPT, "--rtl", *rtl], env=env,
                                  capture_output=True, text=True)

    def unknown(self, *rtl):
        run = self.run_script(*rtl)
        self.assertEqual(run.returncode, 0, run.stderr)
        lines = run.stdout.splitlines()
        self.assertEqual(len(lines), 1)
        name, count = lines[0].split(" = ")
        self.assertEqual(name, "unknown_outputs")
        return int(count)

    def test_flops_without_reset_count(self):
        self.assertGreater(self.unknown(STUB, RTL["hual_health"], RTL["hual_logic"]), 0)

    def test_health_counts_without_reset_count(self):
        self.assertGreater(self.unknown(RTL["hual_vn4w"], HEALTH_STUB, RTL["hual_logic"]), 0)

    def test_the_design_has_none(self):
        self.assertEqual(self.unknown(*RTL.values()), 0)

    def test_a_design_that_does_not_compile_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".sv", delete=False) as broken:
            broken.write("module hual_vn4w (input logic clk;\nendmodule\n")
        self.addCleanup(os.remove, broken.name)
        run = self.run_script(broken.name, RTL["hual_health"], RTL["hual_logic"])
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("unknown_outputs", run.stdout)


if __name__ == "__main__":
    unittest.main()
