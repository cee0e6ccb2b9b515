import argparse
import re

import klayout.db as db

from columns import (DIFF, LI, LICON, MCON, MET1, MET2, MET2_LABEL, MET2_PIN, NPC, NSDM, NWELL, POLY,
                     PSDM, VIA, tap_rail)

VIA2, MET3, LVTN = (69, 44), (70, 20), (125, 44)

# vertical plan of a row (um): rails outside, nmos row, gate contacts, pmos
# row. The PH2 row is the PH1 row mirrored about the shared VDD rail.
CONTACT = 0.365     # poly edge to source or drain contact centre
END = 0.51          # poly edge to diffusion end
SPACE = 0.27        # diffusion to diffusion between columns
OVER = 0.1          # local interconnect past a diffusion end (li.5)
N_BOTTOM, P_BOTTOM = 0.80, 3.42
N_TOP = 2.62        # nmos devices hang from here, clear of the gate contacts' li
GATE_Y = 3.08       # poly contacts, 0.19 um or more from every diffusion
TOP = 6.22          # highest pmos diffusion edge
VSS_Y, VDD_Y = 0.30, 6.72
TRACK_LOW, TRACK_STEP, TRACK_HIGH = 0.95, 0.5, 6.06
JUMPER_Y = GATE_Y - 0.09    # li from an output strip to the next gate


def inv(name, net_in, net_out):
    return (name, net_in, ("VSS", net_out), ("VDD", net_out))


# Columns, left to right: (name, gate net, nmos, pmos), each device given as
# (net left of its gate, net right of it) or None, its size read from the
# schematic's XMN_name or XMP_name. A VSS or VDD side runs to its rail; nets
# that meet at both devices' same side share one strip. A gate on VDD or VSS
# is tied to its rail. Each PH1 column has its PH2 twin in the same place in
# the other row, so that the two phases are wired alike. The PH1 and PH2
# drivers sit at the right edge, where all five phase lines leave, and PH2D
# crosses the cell from its driver at the left.
PH1_ROW = [
    inv("R", "y", "PH2D"),
    None,
    inv("G1", "PH1", "g1a"),
    inv("H1", "g1a", "g1b"),
    inv("K1", "g1b", "f1"),
    inv("IN2", "ckb", "ck"),
    ("A1", "ck", ("VSS", "x1"), ("VDD", "n1")),
    ("B1", "f2", ("x1", "n1"), ("VDD", "n1")),
    ("T1", "VDD", ("n1", "t1"), None),
    ("T1", "VSS", None, ("n1", "t1")),
    inv("D1", "t1", "PH1"),
    inv("U1", "n1", "u1"),
    inv("E1", "u1", "PH1B"),
]
PH2_ROW = [
    ("Y2", "g2b", ("y", "yx"), ("y", "VDD")),
    ("Y1", "ckb", ("yx", "VSS"), ("y", "VDD")),
    inv("G2", "PH2", "g2a"),
    inv("H2", "g2a", "g2b"),
    inv("K2", "g2b", "f2"),
    inv("IN1", "CLK", "ckb"),
    ("A2", "ckb", ("VSS", "x2"), ("VDD", "n2")),
    ("B2", "f1", ("x2", "n2"), ("VDD", "n2")),
    ("T2", "VDD", ("n2", "t2"), None),
    ("T2", "VSS", None, ("n2", "t2")),
    inv("D2", "t2", "PH2"),
    inv("U2", "n2", "u2"),
    inv("E2", "u2", "PH2B"),
]
TWINS = {"PH1": "PH2", "PH1B": "PH2B", "n1": "n2", "t1": "t2", "f1": "f2", "f2": "f1"}
# nets from one row to the other, on metal 3 beside the named column
CROSSINGS = [("y", "R", 0.75), ("f1", "K1", 0.75), ("ckb", "IN2", 0.3), ("f2", "B1", -0.72)]
PORTS = ["CLK", "PH1", "PH1B", "PH2", "PH2B", "PH2D"]
LEFT_EDGE = ["CLK"]
RIGHT_EDGE = ["PH1", "PH1B", "PH2", "PH2B", "PH2D"]


def length(device):
    return device[3]


def half_width(column):
    return max(length(d) / 2 + END for d in column[2:] if d) if column else 0.585


def reach(terminals, y):
    # wiring that a track at y adds: each strip drawn on to it, each gate's
    # metal 1 from its contact, each crossing's metal 3 to the other row
    total = 0
    for kind, x_low, x_high, y1, y2, *_ in terminals:
        if kind == "cross":
            total += VDD_Y - y
        else:
            total += max(0, y1 - y, y - y2)
    return total


class Row:
    def __init__(self, cell, mirrored):
        self.cell = cell
        self.layout = cell.layout()
        self.mirrored = mirrored
        self.terminals = {}

    def y(self, y):
        return 2 * VDD_Y - y if self.mirrored else y

    def box(self, layer, x1, y1, x2, y2):
        y1, y2 = self.y(y1), self.y(y2)
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, x, self.y(y)))

    def contacts(self, x, y1, y2):
        # licons along a diffusion edge, 0.34 um pitch, 0.06 um or more inside
        count = max(1, int((y2 - y1 - 0.12 - 0.17) / 0.34) + 1)
        span = (count - 1) * 0.34
        for i in range(count):
            self.square(LICON, x, (y1 + y2) / 2 - span / 2 + i * 0.34, 0.17)

    def device(self, gate_x, bottom, device):
        width, gate = device[2], length(device)
        self.box(DIFF, gate_x - gate / 2 - END, bottom, gate_x + gate / 2 + END, bottom + width)
        self.box(POLY, gate_x - gate / 2, bottom - 0.13, gate_x + gate / 2, bottom + width + 0.13)
        for side in (-1, 1):
            self.contacts(gate_x + side * (gate / 2 + CONTACT), bottom, bottom + width)
        if device[4]:
            self.box(LVTN, gate_x - gate / 2 - END - 0.18, bottom - 0.18,
                     gate_x + gate / 2 + END + 0.18, bottom + width + 0.18)

    def gate_contact(self, gate_x, net, jumper_from):
        self.box(POLY, gate_x - 0.135, GATE_Y - 0.165, gate_x + 0.135, GATE_Y + 0.165)
        self.square(LICON, gate_x, GATE_Y, 0.17)
        self.square(NPC, gate_x, GATE_Y, 0.37)
        self.box(LI, gate_x - 0.085, GATE_Y - 0.175, gate_x + 0.085, GATE_Y + 0.175)
        if net in ("VDD", "VSS"):
            self.box(LI, gate_x - 0.085, GATE_Y, gate_x + 0.085, VDD_Y if net == "VDD" else VSS_Y)
        elif jumper_from is not None:
            # driven from the strip just left of it: local interconnect, no track
            self.box(LI, jumper_from - 0.085, JUMPER_Y - 0.085, gate_x, JUMPER_Y + 0.085)
        else:
            self.terminals.setdefault(net, []).append(("gate", gate_x, gate_x, GATE_Y, GATE_Y, None, None))

    def strip(self, x_low, x_high, y1, y2, net=None, low=None, high=None):
        # a routed strip is drawn with its track, only as far as it reaches,
        # and its track lies between low and high, clear of the other strip
        # in its column; a strip shared by devices of unequal length steps
        # across at the gate contacts
        if net:
            self.terminals.setdefault(net, []).append(("strip", x_low, x_high, y1, y2, low, high))
        else:
            self.box(LI, x_low - 0.085, y1, x_low + 0.085, y2)

    def column(self, gate_x, net_gate, nmos, pmos, before):
        n_top = max(N_TOP, N_BOTTOM + nmos[2]) if nmos else None
        n_bottom = n_top - nmos[2] if nmos else None
        p_top = P_BOTTOM + pmos[2] if pmos else None
        if nmos:
            self.device(gate_x, n_bottom, nmos)
        if pmos:
            self.device(gate_x, P_BOTTOM, pmos)
        # a long gate keeps its length as far as the contact, which leaves no
        # notch beside the contact's poly
        for device, y1, y2 in ((nmos, n_top, GATE_Y), (pmos, GATE_Y, P_BOTTOM)):
            gate = length(device) if device else 0.15
            self.box(POLY, gate_x - gate / 2, y1 if device else GATE_Y, gate_x + gate / 2, y2)

        # the column to the left: its shared right strip, and its nmos right net
        jumper_from = None
        if before and before["shared"] == net_gate and (not nmos or nmos[0] == "VSS") \
                and (not pmos or pmos[0] == "VDD"):
            jumper_from = before["x"]
        self.gate_contact(gate_x, net_gate, jumper_from)

        after = {"shared": None, "x": None, "nmos": None}
        for side in (0, 1):
            sign = 2 * side - 1
            n_net = nmos[side] if nmos else None
            p_net = pmos[side] if pmos else None
            n_x = gate_x + sign * (length(nmos) / 2 + CONTACT) if nmos else None
            p_x = gate_x + sign * (length(pmos) / 2 + CONTACT) if pmos else None
            if side == 1:
                after = {"shared": n_net if n_net == p_net else None,
                         "x": max(n_x, p_x) if n_net == p_net else None,
                         "nmos": (n_net, n_x) if n_net and n_net != p_net else None}
            if n_net and n_net == p_net:
                self.strip(n_x, p_x, n_bottom - OVER, p_top + OVER, n_net)
                if abs(n_x - p_x) > 0.001:
                    self.box(LI, min(n_x, p_x) - 0.085, GATE_Y - 0.085,
                             max(n_x, p_x) + 0.085, GATE_Y + 0.085)
                continue
            # a track's strip reaches 0.17 um past its via, 0.17 um from the other
            if n_net == "VSS":
                self.strip(n_x, n_x, VSS_Y - 0.085, n_top + OVER)
            elif n_net and side == 0 and before and before["nmos"] and before["nmos"][0] == n_net:
                # the series node of a stack split over two columns: joined
                # to its other half below the gate contacts
                self.strip(n_x, n_x, n_bottom - OVER, n_top + OVER)
                self.box(LI, before["nmos"][1], n_top - 0.27, n_x, n_top - 0.1)
            elif n_net:
                high = P_BOTTOM - OVER - 0.34 if p_net else None
                self.strip(n_x, n_x, n_bottom - OVER, n_top + OVER, n_net, high=high)
            if p_net == "VDD":
                self.strip(p_x, p_x, P_BOTTOM - OVER, VDD_Y + 0.085)
            elif p_net:
                low = n_top + OVER + 0.34 if n_net else None
                self.strip(p_x, p_x, P_BOTTOM - OVER, p_top + OVER, p_net, low=low)
        return after

    def draw_strip(self, x_low, x_high, y1, y2, y=None):
        if y is None:
            y = (y1 + y2) / 2
        if x_low == x_high:
            self.box(LI, x_low - 0.085, min(y1, y - 0.17), x_low + 0.085, max(y2, y + 0.17))
        else:
            self.box(LI, x_low - 0.085, min(y1, y - 0.17), x_low + 0.085, GATE_Y)
            self.box(LI, x_high - 0.085, GATE_Y, x_high + 0.085, max(y2, y + 0.17))

    def via_down(self, kind, x, y):
        if kind == "cross":
            self.box(MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
            self.square(VIA2, x, y, 0.2)
            return
        self.square(VIA, x, y, 0.15)
        if kind == "strip":
            self.square(MCON, x, y, 0.17)
            self.box(MET1, x - 0.13, y - 0.17, x + 0.13, y + 0.17)
        else:
            self.square(MCON, x, GATE_Y, 0.17)
            self.box(MET1, x - 0.13, min(y, GATE_Y) - 0.17, x + 0.13, max(y, GATE_Y) + 0.17)


def cost(parts, y, taken):
    # the wiring that a track at y adds, and its run beside the tracks next
    # to it, which couples the two nets
    total = 0
    for row, net, x1, x2 in parts:
        total += reach(row.terminals[net], y)
        for near in (round(y - TRACK_STEP, 3), round(y + TRACK_STEP, 3)):
            total += sum(max(0, min(x2, v) - max(x1, u)) for u, v in taken.get((id(row), near), []))
    return total


def span(terminals, net, width):
    xs = [t[1] for t in terminals] + [t[2] for t in terminals]
    x1, x2 = min(xs) - 0.3, max(xs) + 0.3
    if net in LEFT_EDGE:
        x1 = 0
    if net in RIGHT_EDGE:
        x2 = width
    return x1, x2


def tracks(rows, width):
    # one metal 2 track per net and row, a net and its twin in the other row
    # on the same track: the most constrained first, each on the free track
    # of least cost
    count = int(round((TRACK_HIGH - TRACK_LOW) / TRACK_STEP)) + 1
    levels = [round(TRACK_LOW + i * TRACK_STEP, 3) for i in range(count)]
    taken = {(id(row), y): [] for row in rows for y in levels}
    groups = [[(rows[0], net), (rows[1], TWINS[net])] for net in rows[0].terminals if net in TWINS]
    twinned = {(id(row), net) for group in groups for row, net in group}
    groups += [[(row, net)] for row in rows for net in row.terminals if (id(row), net) not in twinned]

    items = []
    for group in groups:
        parts = []
        allowed = set(levels)
        for row, net in group:
            terminals = row.terminals[net]
            if len(terminals) < 2 and net not in PORTS:
                continue
            low = max([t[5] for t in terminals if t[5] is not None], default=-1e9)
            high = min([t[6] for t in terminals if t[6] is not None], default=1e9)
            allowed &= {y for y in levels if low <= y <= high}
            parts.append((row, net, *span(terminals, net, width)))
        if parts:
            items.append((len(group) == 1, len(allowed), -max(p[3] - p[2] for p in parts),
                          parts, allowed))

    # twins first, so that PH1 and PH2 get alike tracks
    placed = {}
    for *_, parts, allowed in sorted(items, key=lambda item: item[:3] + (item[3][0][1],)):
        free = [y for y in sorted(allowed)
                if all(all(x2 + 0.3 < u or v + 0.3 < x1 for u, v in taken[(id(row), y)])
                       for row, net, x1, x2 in parts)]
        if not free:
            raise SystemExit(f"hual_ngen: no metal 2 track left for {parts[0][1]}")
        y = min(free, key=lambda y: (cost(parts, y, taken), y))
        for row, net, x1, x2 in parts:
            taken[(id(row), y)].append((x1, x2))
            placed[(id(row), net)] = y
            row.box(MET2, x1, y - 0.13, x2, y + 0.13)
            for kind, x_low, x_high, y1, y2, *_ in row.terminals[net]:
                x = x_low if y < GATE_Y else x_high
                row.via_down(kind, x, y)
                if kind == "strip":
                    row.draw_strip(x_low, x_high, y1, y2, y)
            if net in PORTS:
                row.box(MET2_PIN, x1, y - 0.13, x2, y + 0.13)
                row.label(MET2_LABEL, net, (x1 + x2) / 2, y)

    # strips whose net needs no track: joined by local interconnect alone
    for row in rows:
        for net, terminals in row.terminals.items():
            if (id(row), net) not in placed:
                for kind, x_low, x_high, y1, y2, *_ in terminals:
                    if kind == "strip":
                        row.draw_strip(x_low, x_high, y1, y2)
    return placed


def read_sizes(path):
    # W, L and threshold of each transistor of the schematic's hual_ngen
    sizes, inside = {}, False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == "hual_ngen"
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0].upper().startswith("XM"):
                params = dict(re.findall(r"(\w+)=([^\s]+)", line))
                sizes[words[0].upper()] = (float(params["W"]), float(params["L"]),
                                           words[5].endswith("_lvt"))
    if not sizes:
        raise SystemExit(f"{path}: no hual_ngen transistors")
    return sizes


def sized(column, sizes):
    if column is None:
        return None
    name, gate, nmos, pmos = column
    devices = []
    for prefix, device in (("XMN_", nmos), ("XMP_", pmos)):
        if device is not None:
            if prefix + name not in sizes:
                raise SystemExit(f"{prefix}{name} is not in the schematic")
            device = device + sizes[prefix + name]
        devices.append(device)
    return (name, gate, *devices)


def draw(schematic, path):
    sizes = read_sizes(schematic)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("hual_ngen")
    rows = [Row(cell, False), Row(cell, True)]

    x = 0.3 - SPACE / 2
    positions = {}
    before = [None, None]
    for pair in zip(PH1_ROW, PH2_ROW):
        pair = [sized(column, sizes) for column in pair]
        half = max(half_width(column) for column in pair)
        gate_x = x + SPACE / 2 + half
        for i, (row, column) in enumerate(zip(rows, pair)):
            if column:
                before[i] = row.column(gate_x, *column[1:], before[i])
                positions[column[0]] = gate_x
            else:
                before[i] = None
        x = gate_x + half + SPACE / 2
    width = round(x + 0.3 - SPACE / 2, 2)

    # row to row on metal 3
    for net, column, offset in CROSSINGS:
        x = positions[column] + offset
        for row in rows:
            row.terminals.setdefault(net, []).append(("cross", x, x, 0, 0, None, None))
    placed = tracks(rows, width)
    for net, column, offset in CROSSINGS:
        x = positions[column] + offset
        y1 = rows[0].y(placed[(id(rows[0]), net)])
        y2 = rows[1].y(placed[(id(rows[1]), net)])
        rows[0].box(MET3, x - 0.17, y1 - 0.165, x + 0.17, y2 + 0.165)

    # low-threshold implant, closed over gaps under its spacing rule
    index = layout.layer(*LVTN)
    low_vt = db.Region(cell.shapes(index)).sized(190).sized(-190)
    cell.shapes(index).clear()
    cell.shapes(index).insert(low_vt)

    # wells, implants, taps and rails; the VDD rail is shared
    bottom = rows[0]
    bottom.box(NWELL, 0, P_BOTTOM - 0.18, width, 2 * VDD_Y - P_BOTTOM + 0.18)
    rails = [(bottom, VDD_Y, NSDM, "VDD")]
    for row in rows:
        row.box(NSDM, 0, N_BOTTOM - 0.125, width, GATE_Y - 0.155)
        row.box(PSDM, 0, P_BOTTOM - 0.125, width, TOP + 0.125)
        rails.append((row, VSS_Y, PSDM, "VSS"))
    for row, y, implant, net in rails:
        tap_rail(row, y, implant, net, width)

    # the two VSS rails joined on metal 3 at the left edge
    for row in rows:
        row.square(VIA, 0.35, VSS_Y, 0.15)
        row.box(MET2, 0.2, VSS_Y - 0.2, 0.5, VSS_Y + 0.2)
        row.square(VIA2, 0.35, VSS_Y, 0.2)
    bottom.box(MET3, 0.18, VSS_Y - 0.165, 0.52, 2 * VDD_Y - VSS_Y + 0.165)

    layout.write(path)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--schematic", default="cells/hual_ngen.spice")
    args = parser.parse_args()
    draw(args.schematic, args.gds)
