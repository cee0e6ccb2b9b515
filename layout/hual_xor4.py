import sys

import columns
from columns import Plan, inv

PLAN = Plan(n_bottom=0.80, p_bottom=3.10, gate_y=2.76, top=6.46, vss_y=0.30, vdd_y=6.96)
TRACK_LOW, TRACK_STEP, TRACK_HIGH = 0.95, 0.5, 6.30

COLUMNS = [
    inv("SB0", "Q0", "SEL0B", 0.42, 0.84),
    inv("S0", "QB0", "SEL0", 0.42, 0.84),
    inv("N1", "Q1", "N1", 0.42, 0.84),
    inv("P1", "QB1", "P1", 0.42, 0.84),
    inv("D1", "N1", "D1", 1.68, 3.36),
    inv("DB1", "P1", "D1B", 1.68, 3.36),
    ("T0AN", "SEL0B", ("D1", "M01", 0.42), None),
    ("T0AP", "Q0", None, ("D1", "M01", 0.42)),
    ("T0BN", "SEL0", ("D1B", "M01", 0.42), None),
    ("T0BP", "QB0", None, ("D1B", "M01", 0.42)),
    inv("A", "M01", "A", 1.26, 1.26),
    inv("AB", "A", "AB", 0.84, 1.68),
    ("XA", "A", ("XN2", "X", 0.84), ("XP", "X", 2.52)),
    ("XAB", "AB", ("X", "XN1", 1.26), ("VDD", "XP", 2.52)),
    ("XB", "B", ("XN1", "VSS", 1.26), ("XP", "VDD", 2.52)),
    ("XN23", "N23", ("XN2", "VSS", 0.84), ("XP", "X", 2.52)),
    inv("B", "N23", "B", 0.84, 1.68),
    inv("N23", "M23", "N23", 1.26, 1.26),
    ("T2BP", "QB2", None, ("D3B", "M23", 0.42)),
    ("T2BN", "SEL2", ("D3B", "M23", 0.42), None),
    ("T2AP", "Q2", None, ("D3", "M23", 0.42)),
    ("T2AN", "SEL2B", ("D3", "M23", 0.42), None),
    inv("DB3", "P3", "D3B", 1.68, 3.36),
    inv("D3", "N3", "D3", 1.68, 3.36),
    inv("P3", "QB3", "P3", 0.42, 0.84),
    inv("N3", "Q3", "N3", 0.42, 0.84),
    inv("S2", "QB2", "SEL2", 0.42, 0.84),
    inv("SB2", "Q2", "SEL2B", 0.42, 0.84),
]
# the first level's tracks stay where the first drawing put them, so that the
# latch outputs keep their loads and their coupling to each other
FIRST_LEVEL_ROWS = {
    "Q0": 0.95, "SEL0B": 1.45, "QB0": 1.95, "SEL0": 2.45, "D1": 2.95, "Q1": 2.95,
    "QB1": 2.95, "N1": 3.45, "D1B": 3.45, "P1": 3.95,
    "QB2": 0.95, "P3": 1.45, "Q3": 1.45, "D3B": 1.95, "N3": 1.95, "SEL2": 2.45,
    "D3": 2.95, "QB3": 2.95, "Q2": 3.45, "SEL2B": 3.95,
}
PORTS = ["Q0", "QB0", "Q1", "QB1", "Q2", "QB2", "Q3", "QB3", "X"]


class Drawing(columns.Drawing):
    def __init__(self, cell):
        super().__init__(cell, PLAN, PORTS)

    def tracks(self):
        # one metal 2 track per net; those of the first level have one track each
        rows = []
        y = TRACK_LOW
        while y <= TRACK_HIGH:
            rows.append([y, []])
            y += TRACK_STEP
        nets = []
        for net, terminals in self.terminals.items():
            xs = [t[1] for t in terminals]
            if len(xs) > 1 or net in PORTS:
                low = max([t[4] for t in terminals if t[4] is not None], default=-1e9)
                high = min([t[5] for t in terminals if t[5] is not None], default=1e9)
                allowed = [r for r in rows if low <= r[0] <= high]
                if net in FIRST_LEVEL_ROWS:
                    allowed = [r for r in allowed if abs(r[0] - FIRST_LEVEL_ROWS[net]) < 0.01]
                nets.append((len(allowed), min(xs) - 0.3, max(xs) + 0.3, net, allowed))
        self.route(nets, rows)

    def finish(self):
        self.tracks()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: hual_xor4.py OUT.gds")
    columns.draw(sys.argv[1], "hual_xor4", Drawing, COLUMNS)
