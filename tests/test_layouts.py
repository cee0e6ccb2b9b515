import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
PORTS = {
    "hual_es": ["VDD", "VSS", "PH1", "PH1B", "PH2", "PH2B", "PH2D", "A", "B", "Q", "QB"],
    "hual_xor4": ["VDD", "VSS", "Q0", "QB0", "Q1", "QB1", "Q2", "QB2", "Q3", "QB3", "X"],
    "hual_ngen": ["VDD", "VSS", "CLK", "PH1", "PH1B", "PH2", "PH2B", "PH2D"],
    "hual_dff": ["VDD", "VSS", "D", "CK", "Q"],
}
# cells whose port labels sit on pin shapes (the latch labels its drawing layers)
PINNED = ["hual_xor4", "hual_dff"]

# reads back the GDS: top cell name, the text labels on it and those of them
# that lie on a pin shape of their own layer
READ_BACK = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
texts = []
pins = []
for info in layout.layer_infos():
    for shape in top.shapes(layout.layer(info)).each():
        if shape.is_text():
            texts.append((info.layer, shape.text))
        elif info.datatype == 16:
            pins.append((info.layer, shape.bbox()))
print(top.name)
print(" ".join(sorted({text.string for _, text in texts})))
print(" ".join(sorted({text.string for layer, text in texts
                       if any(pin_layer == layer and box.contains(text.position())
                              for pin_layer, box in pins)})))
"""


def run(*args):
    return subprocess.run([PYTHON, *args], capture_output=True, text=True, cwd=ROOT)


class DrawnCells(unittest.TestCase):
    def draw(self, cell, folder, *extra):
        gds = os.path.join(folder, f"{cell}.gds")
        result = run(os.path.join("layout", f"{cell}.py"), gds, *extra)
        return result, gds

    def read_back(self, gds):
        result = run("-c", READ_BACK, gds)
        self.assertEqual(result.returncode, 0, result.stderr)
        name, labels, pinned = result.stdout.split("\n")[:3]
        return name, set(labels.split()), set(pinned.split())

    def test_every_port_labelled(self):
        for cell, ports in PORTS.items():
            with self.subTest(cell=cell), tempfile.TemporaryDirectory() as folder:
                result, gds = self.draw(cell, folder)
                self.assertEqual(result.returncode, 0, result.stderr)
                name, labels, _ = self.read_back(gds)
                self.assertEqual(name, cell)
                self.assertTrue(set(ports) <= labels, set(ports) - labels)

    def test_ports_on_pin_shapes(self):
        for cell in PINNED:
            with self.subTest(cell=cell), tempfile.TemporaryDirectory() as folder:
                result, gds = self.draw(cell, folder)
                self.assertEqual(result.returncode, 0, result.stderr)
                pinned = self.read_back(gds)[2]
                self.assertTrue(set(PORTS[cell]) <= pinned, set(PORTS[cell]) - pinned)

    def test_latch_probes_labelled(self):
        with tempfile.TemporaryDirectory() as folder:
            result, gds = self.draw("hual_es", folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertTrue({"DL", "DR", "ALOW", "BLOW"} <= self.read_back(gds)[1])

    def test_latch_refuses_an_asymmetric_schematic(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(ROOT, "cells", "hual_es.spice")) as handle:
                text = handle.read()
            text, count = re.subn(r"^(XMNL .* W=)([0-9.]+) ",
                                  lambda m: f"{m.group(1)}{float(m.group(2)) + 0.2:g} ",
                                  text, flags=re.M)
            self.assertEqual(count, 1)
            schematic = os.path.join(folder, "hual_es.spice")
            with open(schematic, "w") as handle:
                handle.write(text)
            result, gds = self.draw("hual_es", folder, "--schematic", schematic)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("mirror", result.stdout + result.stderr)
            self.assertFalse(os.path.exists(gds))

    def test_latch_missing_schematic_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result, gds = self.draw("hual_es", folder, "--schematic",
                                    os.path.join(folder, "none.spice"))
            self.assertNotEqual(result.returncode, 0)
            self.assertFalse(os.path.exists(gds))

    def test_generator_missing_schematic_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result, gds = self.draw("hual_ngen", folder, "--schematic",
                                    os.path.join(folder, "none.spice"))
            self.assertNotEqual(result.returncode, 0)
            self.assertFalse(os.path.exists(gds))

    def test_wrong_arguments_fail(self):
        for cell in ("hual_xor4", "hual_dff"):
            for args in ([], ["a.gds", "b.gds"]):
                with self.subTest(cell=cell, args=args):
                    result = run(os.path.join("layout", f"{cell}.py"), *args)
                    self.assertNotEqual(result.returncode, 0)
                    self.assertIn("usage", result.stderr)


if __name__ == "__main__":
    unittest.main()
