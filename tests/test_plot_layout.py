import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "plot_layout.py")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


class PlotLayoutTest(unittest.TestCase):
    def run_script(self, *args):
        return subprocess.run([PYTHON, SCRIPT, *args], capture_output=True, text=True)

    def test_missing_layout_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            png = os.path.join(folder, "out.png")
            result = self.run_script(os.path.join(folder, "none.gds"), png)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("no layout", result.stderr)
            self.assertFalse(os.path.exists(png))

    def test_wrong_arguments_fail(self):
        result = self.run_script("only_one.gds")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("usage", result.stderr)


if __name__ == "__main__":
    unittest.main()
