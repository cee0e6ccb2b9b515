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
N_BOTTOM, P_BOTTOM = 0.80, 3.10
GATE_Y = 2.76       # poly contacts, 0.19 um or more from every diffusion
TOP = 6.46          # highest pmos diffusion edge
VSS_Y, VDD_Y = 0.30, 6.96
TRACK_LOW, TRACK_STEP, TRACK_HIGH = 0.95, 0.5, 6.30

# columns, left to right: inverters (name, input, output, nmos W, pmos W)
# and single transmission-gate devices (name, kind, gate, source, drain, W)
COLUMNS = [
    ("inv", "SB0", "Q0", "SEL0B", 0.42, 0.84),
    ("inv", "S0", "QB0", "SEL0", 0.42, 0.84),
    ("inv", "N1", "Q1", "N1", 0.42, 0.84),
    ("inv", "P1", "QB1", "P1", 0.42, 0.84),
    ("inv", "D1", "N1", "D1", 1.68, 3.36),
    ("inv", "DB1", "P1", "D1B", 1.68, 3.36),
    ("n", "T0AN", "SEL0B", "D1", "M01", 0.42),
    ("p", "T0AP", "Q0", "D1", "M01", 0.42),
    ("n", "T0BN", "SEL0", "D1B", "M01", 0.42),
    ("p", "T0BP", "QB0", "D1B", "M01", 0.42),
    ("inv", "A", "M01", "A", 0.84, 1.68),
    ("inv", "AB", "A", "AB", 0.84, 1.68),
    ("n", "TXAN", "A", "BB", "M", 0.84),
    ("p", "TXAP", "AB", "BB", "M", 0.84),
    ("n", "TXBN", "AB", "B", "M", 0.84),
    ("p", "TXBP", "A", "B", "M", 0.84),
    ("inv", "X", "M", "X", 0.84, 1.68),
    ("inv", "BB", "B", "BB", 1.68, 3.36),
    ("inv", "B", "N23", "B", 1.68, 3.36),
    ("inv", "N23", "M23", "N23", 0.84, 1.68),
    ("p", "T2BP", "QB2", "D3B", "M23", 0.42),
    ("n", "T2BN", "SEL2", "D3B", "M23", 0.42),
    ("p", "T2AP", "Q2", "D3", "M23", 0.42),
    ("n", "T2AN", "SEL2B", "D3", "M23", 0.42),
    ("inv", "DB3", "P3", "D3B", 1.68, 3.36),
    ("inv", "D3", "N3", "D3", 1.68, 3.36),
    ("inv", "P3", "QB3", "P3", 0.42, 0.84),
    ("inv", "N3", "Q3", "N3", 0.42, 0.84),
    ("inv", "S2", "QB2", "SEL2", 0.42, 0.84),
    ("inv", "SB2", "Q2", "SEL2B", 0.42, 0.84),
]
PORTS = ["Q0", "QB0", "Q1", "QB1", "Q2", "QB2", "Q3", "QB3", "X"]


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()
        self.terminals = {}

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
        self.terminals.setdefault(net, []).append(("gate", gate_x, GATE_Y, GATE_Y))

    def strip(self, x, y1, y2, net=None):
        # a routed strip is drawn with its track, only as far as it reaches
        if net:
            self.terminals.setdefault(net, []).append(("strip", x, y1, y2))
        else:
            self.box(LI, x - 0.085, y1, x + 0.085, y2)

    def inverter(self, gate_x, net_in, net_out, wn, wp):
        self.device(gate_x, N_BOTTOM, wn)
        self.device(gate_x, P_BOTTOM, wp)
        self.box(POLY, gate_x - 0.075, N_BOTTOM - 0.13, gate_x + 0.075, P_BOTTOM + wp + 0.13)
        self.gate_contact(gate_x, net_in)
        self.strip(gate_x - CONTACT, VSS_Y - 0.085, N_BOTTOM + wn + OVER)
        self.strip(gate_x - CONTACT, P_BOTTOM - OVER, VDD_Y + 0.085)
        self.strip(gate_x + CONTACT, N_BOTTOM - OVER, P_BOTTOM + wp + OVER, net_out)

    def pass_device(self, gate_x, kind, net_gate, net_source, net_drain, width):
        bottom = N_BOTTOM if kind == "n" else P_BOTTOM
        self.device(gate_x, bottom, width)
        if kind == "n":
            self.box(POLY, gate_x - 0.075, N_BOTTOM - 0.13, gate_x + 0.075, GATE_Y)
        else:
            self.box(POLY, gate_x - 0.075, GATE_Y, gate_x + 0.075, P_BOTTOM + width + 0.13)
        self.gate_contact(gate_x, net_gate)
        self.strip(gate_x - CONTACT, bottom - OVER, bottom + width + OVER, net_source)
        self.strip(gate_x + CONTACT, bottom - OVER, bottom + width + OVER, net_drain)

    def tracks(self):
        # left-edge packing of one metal 2 track per net
        spans = []
        for net, terminals in self.terminals.items():
            xs = [x for _, x, _, _ in terminals]
            if len(xs) > 1 or net in PORTS:
                spans.append((min(xs) - 0.3, max(xs) + 0.3, net))
        ends = []
        for x1, x2, net in sorted(spans):
            row = next((i for i, end in enumerate(ends) if end + 0.3 < x1), None)
            if row is None:
                row = len(ends)
                ends.append(x2)
            ends[row] = x2
            y = TRACK_LOW + row * TRACK_STEP
            if y > TRACK_HIGH:
                raise SystemExit(f"hual_xor4: no metal 2 track left for {net}")
            self.box(MET2, x1, y - 0.13, x2, y + 0.13)
            for kind, x, y1, y2 in self.terminals[net]:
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
    cell = layout.create_cell("hual_xor4")
    drawing = Drawing(cell)

    for i, column in enumerate(COLUMNS):
        gate_x = 0.9 + i * PITCH
        if column[0] == "inv":
            drawing.inverter(gate_x, *column[2:])
        else:
            drawing.pass_device(gate_x, *column[:1], *column[2:])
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

    drawing.tracks()
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: hual_xor4.py OUT.gds")
    draw(sys.argv[1])
