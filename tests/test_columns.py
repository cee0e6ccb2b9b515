import json
import os
import subprocess
import sys
import textwrap
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

# layout/columns.py needs klayout.db, so each case runs in the kit's Python
PRELUDE = """
import json
import sys
sys.path.insert(0, "layout")
import klayout.db as db
import columns
from columns import Plan, inv

PLAN = Plan(n_bottom=0.80, p_bottom=2.10, gate_y=1.50, top=2.94, vss_y=0.30, vdd_y=3.70)


LAYOUTS = []


def cell(name="t"):
    # the layout is kept, because a cell does not keep its layout alive
    layout = db.Layout()
    layout.dbu = 0.001
    LAYOUTS.append(layout)
    return layout.create_cell(name)


def boxes(drawing, layer):
    index = drawing.layout.layer(*layer)
    return sorted([round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)]
                  for b in (s.dbox for s in drawing.cell.shapes(index).each() if s.is_box()))


def texts(drawing, layer):
    index = drawing.layout.layer(*layer)
    return sorted([s.text.string, round(s.dtext.x, 3), round(s.dtext.y, 3)]
                  for s in drawing.cell.shapes(index).each() if s.is_text())


def chain(drawing):
    # two inverters in series, A to B to C
    width = drawing.columns([inv("I1", "A", "B", 0.42, 0.84), inv("I2", "B", "C", 0.42, 0.84)])
    drawing.rails(width)
    return width


def nets(drawing, rows):
    found = []
    for net, terminals in drawing.terminals.items():
        xs = [t[1] for t in terminals]
        found.append((len(rows), min(xs) - 0.3, max(xs) + 0.3, net, rows))
    return found
"""


def run(body):
    code = PRELUDE + textwrap.dedent(body)
    return subprocess.run([PYTHON, "-c", code], capture_output=True, text=True, cwd=ROOT, timeout=120)


def answer(case, body):
    result = run(body)
    case.assertEqual(result.returncode, 0, result.stderr)
    return json.loads(result.stdout.strip().splitlines()[-1])


class Columns(unittest.TestCase):
    def test_known_answers(self):
        found = answer(self, """
            drawing = columns.Drawing(cell(), PLAN, ["A", "C"])
            width = chain(drawing)
            terminals = {net: sorted(t[:2] for t in found) for net, found in drawing.terminals.items()}
            strip = ("strip", 0.0, 1.0, 2.0, None, None)
            gate = ("gate", 1.0, 1.5, 1.5, None, None)
            print(json.dumps({"width": width, "reach": columns.reach([strip, gate], 3.0),
                              "terminals": terminals,
                              "rails": texts(drawing, columns.MET1_LABEL)}))
            """)
        # 0.9 um in from each edge and one pitch between the two columns
        self.assertAlmostEqual(found["width"], 0.9 + 1.44 + 0.9)
        # 1 um of strip drawn on to the track and 1.5 um of metal 1 from the gate
        self.assertAlmostEqual(found["reach"], 2.5)
        # the gates, and B's shared strips on the output side of I1 (x 1.34)
        # and of I2 (x 2.78); the rail sides draw no terminal
        self.assertEqual(found["terminals"], {"A": [["gate", 0.9]], "B": [["gate", 2.34], ["strip", 1.34]],
                                              "C": [["strip", 2.78]]})
        self.assertEqual(found["rails"], [["VDD", 1.62, 3.7], ["VSS", 1.62, 0.3]])

    def test_tap_rail(self):
        found = answer(self, """
            drawing = columns.Drawing(cell(), PLAN, [])
            columns.tap_rail(drawing, 0.3, columns.PSDM, "VSS", 2.0)
            print(json.dumps({"licon": boxes(drawing, columns.LICON), "pin": boxes(drawing, columns.MET1_PIN),
                              "label": texts(drawing, columns.MET1_LABEL)}))
            """)
        # contacts every 0.5 um from 0.4 um while 0.4 um from the far edge
        self.assertEqual([box[0] for box in found["licon"]], [0.315, 0.815, 1.315])
        self.assertEqual(found["pin"], [[0.0, 0.0, 2.0, 0.6]])
        self.assertEqual(found["label"], [["VSS", 1.0, 0.3]])

    def test_route_takes_nets_in_either_order(self):
        found = answer(self, """
            shapes = []
            for reverse in (False, True):
                drawing = columns.Drawing(cell(), PLAN, ["A", "C"])
                chain(drawing)
                rows = [[y, []] for y in (0.95, 1.66, 2.17)]
                given = nets(drawing, rows)
                drawing.route(sorted(given, key=lambda n: n[3], reverse=reverse), rows)
                shapes.append([boxes(drawing, columns.MET2), texts(drawing, columns.MET2_LABEL)])
            print(json.dumps(shapes))
            """)
        self.assertEqual(found[0], found[1])
        labels = [label for label, _, _ in found[0][1]]
        self.assertEqual(labels, ["A", "C"])
        self.assertEqual(len(found[0][0]), 3)

    def test_no_free_track_fails_naming_the_cell_and_net(self):
        result = run("""
            drawing = columns.Drawing(cell("hual_t"), PLAN, ["A", "C"])
            chain(drawing)
            rows = [[0.95, []]]
            drawing.route(nets(drawing, rows), rows)
            """)
        self.assertNotEqual(result.returncode, 0)
        self.assertRegex(result.stderr, r"hual_t: no metal 2 track left for [ABC]")

    def test_a_device_without_its_width_fails(self):
        result = run("""
            drawing = columns.Drawing(cell(), PLAN, [])
            drawing.columns([("I1", "A", ("VSS", "B"), ("VDD", "B", 0.84))])
            """)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("IndexError", result.stderr)


if __name__ == "__main__":
    unittest.main()
