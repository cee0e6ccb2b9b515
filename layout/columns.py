import klayout.db as db

NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, NPC, NSDM, PSDM = (66, 44), (95, 20), (93, 44), (94, 20)
LI, MCON, MET1, VIA, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
MET1_LABEL, MET1_PIN, MET2_LABEL, MET2_PIN = (68, 5), (68, 16), (69, 5), (69, 16)

PITCH = 1.44        # column pitch
CONTACT = 0.44      # gate centre to source or drain contact centre
OVER = 0.1          # local interconnect past a diffusion end (li.5)
END = 0.585         # gate centre to diffusion end


def tap_rail(drawing, y, implant, net, width):
    # a supply rail across the cell: tap under local interconnect and a
    # metal 1 pin, contacted every 0.5 um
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


class Plan:
    """vertical plan (um): rails outside, nmos row, gate contacts, pmos row"""

    def __init__(self, n_bottom, p_bottom, gate_y, top, vss_y, vdd_y):
        self.n_bottom, self.p_bottom = n_bottom, p_bottom
        self.gate_y = gate_y    # poly contacts, 0.19 um or more from every diffusion
        self.top = top          # highest pmos diffusion edge
        self.vss_y, self.vdd_y = vss_y, vdd_y


# columns, left to right: (name, gate net, nmos, pmos), each device given as
# (net left of its gate, net right of it, W) or None. A VSS or VDD side runs
# to its rail; nets that meet at both devices' same side share one strip.
def inv(name, net_in, net_out, wn, wp):
    return (name, net_in, ("VSS", net_out, wn), ("VDD", net_out, wp))


def reach(terminals, y):
    # wiring that a track at y adds: each strip drawn on to it, each gate's
    # metal 1 from its contact
    total = 0
    for kind, x, y1, y2, *_ in terminals:
        total += max(0, y1 - y, y - y2)
    return total


class Drawing:
    def __init__(self, cell, plan, ports):
        self.cell = cell
        self.layout = cell.layout()
        self.plan = plan
        self.ports = ports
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
        gate_y = self.plan.gate_y
        self.box(POLY, gate_x - 0.135, gate_y - 0.165, gate_x + 0.135, gate_y + 0.165)
        self.square(LICON, gate_x, gate_y, 0.17)
        self.square(NPC, gate_x, gate_y, 0.37)
        self.box(LI, gate_x - 0.085, gate_y - 0.175, gate_x + 0.085, gate_y + 0.175)
        self.terminals.setdefault(net, []).append(("gate", gate_x, gate_y, gate_y, None, None))

    def strip(self, x, y1, y2, net=None, low=None, high=None):
        # a routed strip is drawn with its track, only as far as it reaches,
        # and its track lies between low and high, clear of the other strip
        # in its column
        if net:
            self.terminals.setdefault(net, []).append(("strip", x, y1, y2, low, high))
        else:
            self.box(LI, x - 0.085, y1, x + 0.085, y2)

    def column(self, gate_x, net_gate, nmos, pmos):
        plan = self.plan
        n_top = plan.n_bottom + nmos[2] if nmos else None
        p_top = plan.p_bottom + pmos[2] if pmos else None
        if nmos:
            self.device(gate_x, plan.n_bottom, nmos[2])
        if pmos:
            self.device(gate_x, plan.p_bottom, pmos[2])
        self.box(POLY, gate_x - 0.075, plan.n_bottom - 0.13 if nmos else plan.gate_y,
                 gate_x + 0.075, p_top + 0.13 if pmos else plan.gate_y)
        self.gate_contact(gate_x, net_gate)
        self.sides.append((gate_x, net_gate, nmos, pmos))
        for side in (0, 1):
            x = gate_x + (2 * side - 1) * CONTACT
            n_net = nmos[side] if nmos else None
            p_net = pmos[side] if pmos else None
            if n_net and n_net == p_net:
                self.strip(x, plan.n_bottom - OVER, p_top + OVER, n_net)
                continue
            # a track's strip reaches 0.17 um past its via, 0.17 um from the other
            if n_net == "VSS":
                self.strip(x, plan.vss_y - 0.085, n_top + OVER)
            elif n_net:
                high = plan.p_bottom - OVER - 0.34 if p_net else None
                self.strip(x, plan.n_bottom - OVER, n_top + OVER, n_net, high=high)
            if p_net == "VDD":
                self.strip(x, plan.p_bottom - OVER, plan.vdd_y + 0.085)
            elif p_net:
                low = n_top + OVER + 0.34 if n_net else None
                self.strip(x, plan.p_bottom - OVER, p_top + OVER, p_net, low=low)

    def columns(self, columns):
        for i, column in enumerate(columns):
            self.column(0.9 + i * PITCH, *column[1:])
        return 0.9 + (len(columns) - 1) * PITCH + 0.9

    def rails(self, width):
        # wells, implants and taps under the rails
        plan = self.plan
        self.box(NWELL, 0, plan.p_bottom - 0.18, width, plan.vdd_y + 0.385)
        self.box(NSDM, 0, plan.n_bottom - 0.125, width, plan.gate_y - 0.155)
        self.box(PSDM, 0, plan.p_bottom - 0.125, width, plan.top + 0.125)
        for y, implant, net in ((plan.vss_y, PSDM, "VSS"), (plan.vdd_y, NSDM, "VDD")):
            tap_rail(self, y, implant, net, width)

    def route(self, nets, rows):
        # nets: (number of allowed tracks, x1, x2, net, allowed tracks), the
        # most constrained first, each on the free track that its strips and
        # gates reach with the least wiring
        for _, x1, x2, net, allowed in sorted(nets, key=lambda n: n[:4]):
            terminals = self.terminals[net]
            free = [r for r in allowed if all(x2 + 0.3 < u or v + 0.3 < x1 for u, v in r[1])]
            if not free:
                raise SystemExit(f"{self.cell.name}: no metal 2 track left for {net}")
            row = min(free, key=lambda r: (reach(terminals, r[0]), r[0]))
            row[1].append((x1, x2))
            y = row[0]
            self.box(MET2, x1, y - 0.13, x2, y + 0.13)
            for kind, x, y1, y2, *_ in terminals:
                self.via_down(kind, x, y)
                if kind == "strip":
                    self.box(LI, x - 0.085, min(y1, y - 0.17), x + 0.085, max(y2, y + 0.17))
            if net in self.ports:
                self.box(MET2_PIN, x1, y - 0.13, x2, y + 0.13)
                self.label(MET2_LABEL, net, (x1 + x2) / 2, y)

    def via_down(self, kind, x, y):
        gate_y = self.plan.gate_y
        self.square(VIA, x, y, 0.15)
        if kind == "strip":
            self.square(MCON, x, y, 0.17)
            self.box(MET1, x - 0.13, y - 0.17, x + 0.13, y + 0.17)
        else:
            self.square(MCON, x, gate_y, 0.17)
            self.box(MET1, x - 0.13, min(y, gate_y) - 0.17, x + 0.13, max(y, gate_y) + 0.17)


def draw(path, name, drawing_class, columns):
    layout = db.Layout()
    layout.dbu = 0.001
    drawing = drawing_class(layout.create_cell(name))
    drawing.rails(drawing.columns(columns))
    drawing.finish()
    layout.write(path)
