import sys

import columns
from columns import CONTACT, LI, POLY, Plan, inv

PLAN = Plan(n_bottom=0.80, p_bottom=2.10, gate_y=1.50, top=2.94, vss_y=0.30, vdd_y=3.70)
# metal 2 tracks. D and M2 each reach an nmos and a pmos beside another
# net's strip, so the rows stand apart by one track (1.66).
TRACKS = [0.95, 1.66, 2.17, 2.63, 3.09]

# the halves of a transmission gate take opposite clocks, so each shares
# its column with the keeper switch of the other type on the same clock.
# Columns on one clock stand together, with CKB's inverter between the two
# groups, so that the clock tracks are short and lie apart.
COLUMNS = [
    ("TG1N", "CKB", ("D", "M1", 0.42), ("KMP", "M1", 0.42)),
    ("TG1P", "CK", ("M1", "KMN", 0.42), ("M1", "D", 0.84)),
    ("KM1", "M2", ("KMN", "VSS", 0.42), ("KMP", "VDD", 0.42)),
    inv("CKB", "CK", "CKB", 0.42, 0.42),
    ("TG2N", "CK", ("M2", "S1", 0.42), ("KSP", "S1", 0.42)),
    ("TG2P", "CKB", ("S1", "KSN", 0.42), ("S1", "M2", 0.42)),
    ("KS1", "S2", ("KSN", "VSS", 0.42), ("KSP", "VDD", 0.42)),
    ("I1", "M1", ("M2", "VSS", 0.42), ("M2", "VDD", 0.42)),
    ("I2", "S1", ("S2", "VSS", 0.42), ("S2", "VDD", 0.42)),
    ("Q", "S1", ("Q", "VSS", 0.42), ("Q", "VDD", 0.84)),
]
PORTS = ["D", "CK", "Q"]


class Drawing(columns.Drawing):
    def __init__(self, cell):
        super().__init__(cell, PLAN, PORTS)

    def drop(self, net, kind, x):
        # a terminal joined to its neighbour needs no track, but a strip keeps its own length
        for terminal in self.terminals[net]:
            if terminal[:2] == (kind, x) and kind == "strip":
                self.box(LI, x - 0.085, terminal[2], x + 0.085, terminal[3])
        self.terminals[net] = [t for t in self.terminals[net] if t[:2] != (kind, x)]

    def bridges(self):
        # neighbours that share a gate net are joined in poly, and those that
        # share a source or drain net in local interconnect, across the gap
        for (left_x, left_gate, left_n, left_p), (right_x, right_gate, right_n, right_p) in zip(
                self.sides, self.sides[1:]):
            if left_gate == right_gate:
                self.box(POLY, left_x, PLAN.gate_y - 0.075, right_x, PLAN.gate_y + 0.075)
                self.drop(right_gate, "gate", right_x)
            joined = set()
            for bottom, left, right in ((PLAN.n_bottom, left_n, right_n), (PLAN.p_bottom, left_p, right_p)):
                net = left[1]
                if net == right[0] and net not in ("VSS", "VDD") and net not in joined:
                    y = bottom + min(left[2], right[2]) / 2
                    self.box(LI, left_x + CONTACT, y - 0.085, right_x - CONTACT, y + 0.085)
                    self.drop(net, "strip", right_x - CONTACT)
                    joined.add(net)

    def tracks(self):
        # one metal 2 track per net
        rows = [[y, []] for y in TRACKS]
        nets = []
        for net, terminals in self.terminals.items():
            xs = [t[1] for t in terminals]
            if len(xs) == 1 and net not in PORTS:
                # joined to its neighbour already: the strip alone
                for kind, x, y1, y2, *_ in terminals:
                    if kind == "strip":
                        self.box(LI, x - 0.085, y1, x + 0.085, y2)
                continue
            low = max([t[4] for t in terminals if t[4] is not None], default=-1e9)
            high = min([t[5] for t in terminals if t[5] is not None], default=1e9)
            allowed = [r for r in rows if low - 1e-6 <= r[0] <= high + 1e-6]
            nets.append((len(allowed), min(xs) - 0.3, max(xs) + 0.3, net, allowed))
        self.route(nets, rows)

    def finish(self):
        self.bridges()
        self.tracks()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: hual_dff.py OUT.gds")
    columns.draw(sys.argv[1], "hual_dff", Drawing, COLUMNS)
