import sys

import klayout.db as db

NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, NPC, NSDM, PSDM = (66, 44), (95, 20), (93, 44), (94, 20)
LI, MCON, MET1, VIA, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
MET1_LABEL, MET1_PIN, MET2_LABEL, MET2_PIN = (68, 5), (68, 16), (69, 5), (69, 16)

# vertical plan (um): rails outside, nmos row, gate contacts, pmos row
PITCH = 1.44        # column pitch
CONTACT = 0.44      # gate centre to source or drain contact centre
OVER = 0.1          # local interconnect past a diffusion end (li.5)
END = 0.585         # gate centre to diffusion end
N_BOTTOM, P_BOTTOM = 0.80, 2.10
GATE_Y = 1.50       # poly contacts, 0.19 um or more from every diffusion
TOP = 2.94          # pmos diffusion top
VSS_Y, VDD_Y = 0.30, 3.70
# metal 2 tracks. D and M2 each reach an nmos and a pmos beside another
# net's strip, so the rows stand apart by one track (1.66).
TRACKS = [0.95, 1.66, 2.17, 2.63, 3.09]

# columns, left to right: (name, gate net, nmos, pmos), each device given as
# (net left of its gate, net right of it, W). A VSS or VDD side runs to its
# rail. Nets that meet at both devices' same side share one strip.
def inv(name, net_in, net_out, wn, wp):
    return (name, net_in, ("VSS", net_out, wn), ("VDD", net_out, wp))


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


def reach(terminals, y):
    # wiring that a track at y adds: each strip drawn on to it, each gate's
    # metal 1 from its contact
    total = 0
    for kind, x, y1, y2, *_ in terminals:
        total += max(0, y1 - y, y - y2)
    return total


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()
        self.terminals = {}
        self.sides = []

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, x, y))

    def contacts(self, x, y1, y2):
        # licons along a diffusion edge, 0.34 um pitch, 0.06 um or more inside
        count = max(1, int((y2 - y1 - 0.12 - 0.17) / 0.34) + 1)
        span = (count - 1) * 0.34
        for i in range(count):
            self.square(LICON, x, (y1 + y2) / 2 - span / 2 + i * 0.34, 0.17)

    def device(self, gate_x, bottom, width):
        self.box(DIFF, gate_x - END, bottom, gate_x + END, bottom + width)
        for side in (-1, 1):
            self.contacts(gate_x + side * CONTACT, bottom, bottom + width)

    def gate_contact(self, gate_x, net):
        self.box(POLY, gate_x - 0.135, GATE_Y - 0.165, gate_x + 0.135, GATE_Y + 0.165)
        self.square(LICON, gate_x, GATE_Y, 0.17)
        self.square(NPC, gate_x, GATE_Y, 0.37)
        self.box(LI, gate_x - 0.085, GATE_Y - 0.175, gate_x + 0.085, GATE_Y + 0.175)
        self.terminals.setdefault(net, []).append(("gate", gate_x, GATE_Y, GATE_Y, None, None))

    def strip(self, x, y1, y2, net=None, low=None, high=None):
        # a routed strip is drawn with its track, only as far as it reaches,
        # and its track lies between low and high, clear of the other strip
        # on its side of the gate
        if net:
            self.terminals.setdefault(net, []).append(("strip", x, y1, y2, low, high))
        else:
            self.box(LI, x - 0.085, y1, x + 0.085, y2)

    def column(self, gate_x, net_gate, nmos, pmos):
        n_top = N_BOTTOM + nmos[2]
        p_top = P_BOTTOM + pmos[2]
        self.device(gate_x, N_BOTTOM, nmos[2])
        self.device(gate_x, P_BOTTOM, pmos[2])
        self.box(POLY, gate_x - 0.075, N_BOTTOM - 0.13, gate_x + 0.075, p_top + 0.13)
        self.gate_contact(gate_x, net_gate)
        self.sides.append((gate_x, net_gate, nmos, pmos))
        for side in (0, 1):
            x = gate_x + (2 * side - 1) * CONTACT
            n_net, p_net = nmos[side], pmos[side]
            if n_net == p_net:
                self.strip(x, N_BOTTOM - OVER, p_top + OVER, n_net)
                continue
            # a track's strip reaches 0.17 um past its via, 0.17 um from the other
            if n_net == "VSS":
                self.strip(x, VSS_Y - 0.085, n_top + OVER)
            else:
                self.strip(x, N_BOTTOM - OVER, n_top + OVER, n_net, high=P_BOTTOM - OVER - 0.34)
            if p_net == "VDD":
                self.strip(x, P_BOTTOM - OVER, VDD_Y + 0.085)
            else:
                self.strip(x, P_BOTTOM - OVER, p_top + OVER, p_net, low=n_top + OVER + 0.34)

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
                self.box(POLY, left_x, GATE_Y - 0.075, right_x, GATE_Y + 0.075)
                self.drop(right_gate, "gate", right_x)
            joined = set()
            for bottom, left, right in ((N_BOTTOM, left_n, right_n), (P_BOTTOM, left_p, right_p)):
                net = left[1]
                if net == right[0] and net not in ("VSS", "VDD") and net not in joined:
                    y = bottom + min(left[2], right[2]) / 2
                    self.box(LI, left_x + CONTACT, y - 0.085, right_x - CONTACT, y + 0.085)
                    self.drop(net, "strip", right_x - CONTACT)
                    joined.add(net)

    def tracks(self):
        # one metal 2 track per net, the most constrained nets first, each on
        # the free track that its strips and gates reach with the least wiring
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
        for _, x1, x2, net, allowed in sorted(nets, key=lambda n: n[:4]):
            terminals = self.terminals[net]
            free = [r for r in allowed if all(x2 + 0.3 < u or v + 0.3 < x1 for u, v in r[1])]
            if not free:
                raise SystemExit(f"hual_dff: no metal 2 track left for {net}")
            row = min(free, key=lambda r: (reach(terminals, r[0]), r[0]))
            row[1].append((x1, x2))
            y = row[0]
            self.box(MET2, x1, y - 0.13, x2, y + 0.13)
            for kind, x, y1, y2, *_ in terminals:
                self.via_down(kind, x, y)
                if kind == "strip":
                    self.box(LI, x - 0.085, min(y1, y - 0.17), x + 0.085, max(y2, y + 0.17))
            if net in PORTS:
                self.box(MET2_PIN, x1, y - 0.13, x2, y + 0.13)
                self.label(MET2_LABEL, net, (x1 + x2) / 2, y)

    def via_down(self, kind, x, y):
        self.square(VIA, x, y, 0.15)
        if kind == "strip":
            self.square(MCON, x, y, 0.17)
            self.box(MET1, x - 0.13, y - 0.17, x + 0.13, y + 0.17)
        else:
            self.square(MCON, x, GATE_Y, 0.17)
            self.box(MET1, x - 0.13, min(y, GATE_Y) - 0.17, x + 0.13, max(y, GATE_Y) + 0.17)


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("hual_dff")
    drawing = Drawing(cell)

    for i, column in enumerate(COLUMNS):
        gate_x = 0.9 + i * PITCH
        drawing.column(gate_x, *column[1:])
    width = 0.9 + (len(COLUMNS) - 1) * PITCH + 0.9

    # wells, implants and taps under the rails
    drawing.box(NWELL, 0, P_BOTTOM - 0.18, width, VDD_Y + 0.385)
    drawing.box(NSDM, 0, N_BOTTOM - 0.125, width, GATE_Y - 0.155)
    drawing.box(PSDM, 0, P_BOTTOM - 0.125, width, TOP + 0.125)
    for y, implant, net in ((VSS_Y, PSDM, "VSS"), (VDD_Y, NSDM, "VDD")):
        drawing.box(TAP, 0.2, y - 0.205, width - 0.2, y + 0.205)
        drawing.box(implant, 0.075, y - 0.33, width - 0.075, y + 0.33)
        drawing.box(LI, 0.2, y - 0.085, width - 0.2, y + 0.085)
        drawing.box(MET1, 0, y - 0.3, width, y + 0.3)
        drawing.box(MET1_PIN, 0, y - 0.3, width, y + 0.3)
        drawing.label(MET1_LABEL, net, width / 2, y)
        x = 0.4
        while x < width - 0.4:
            drawing.square(LICON, x, y, 0.17)
            drawing.square(MCON, x, y, 0.17)
            x += 0.5

    drawing.bridges()
    drawing.tracks()
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: hual_dff.py OUT.gds")
    draw(sys.argv[1])
