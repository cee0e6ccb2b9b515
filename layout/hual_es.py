import argparse
import re

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "met1.label": (68, 5), "met2.label": (69, 5),
}

# the right half is drawn; the left half is its mirror about x = 0
MIRROR = {"B": "A", "DR": "DL", "DL": "DR", "SR": "SL", "BLOW": "ALOW",
          "SN": "RN", "RN": "SN", "Q": "QB", "QB": "Q", "SQ": "SQB"}
DEVICE_MIRROR = {
    "XMPR": "XMPL", "XMNR": "XMNL", "XMLR": "XMLL", "XMFR": "XMFL", "XSENR": "XSENL",
    "XSDR": "XSDL", "XSXNR": "XSXNL", "XSXPR": "XSXPL", "XCGR": "XCGL",
    "XDBP1": "XDAP1", "XDBN1": "XDAN1", "XDBN2": "XDAN2",
    "XSNP": "XRNP", "XSNN": "XRNN", "XSQP1": "XSBP1", "XSQP2": "XSBP2",
    "XSQN1": "XSBN1", "XSQN2": "XSBN2", "XRPR": "XRPL",
}
CENTRE = {"nmos": "XPBN", "pmos": "XPBP"}
RAILS = {"nmos": "VSS", "pmos": "VDD"}

# strips of shared diffusion, from the axis outward: a net, then device and
# net in turn; "XMPR:2" is one of two fingers of XMPR, and "BLOW~" a long end
# region whose contact is far enough from the gate to pass under its track.
# The core sits at the axis: its latch nodes are wired between the rows and
# its supplies go out to the tap rails; the outer strips use the rails
# between the rows and the channel tracks.
CORE = {
    "nmos": [
        ["DL", "XSXNR", "B", "XSENR", "DR", "XMNR", "SR"],
        ["PH1B", "XSDR", "PH1B"],
        ["VSS", "XCGR", "VSS"],
        ["VSS", "XDBN1", "BLOW"],
    ],
    "pmos": [
        ["DL", "XSXPR", "B", "XRPR", "VDD~"],
        ["VDD", "XMPR:2", "DR", "XMPR:2", "VDD"],
        ["PH2D", "XDBP1", "BLOW"],
    ],
}
OUTER = {
    "nmos": [
        ["VSS", "XMLR", "SR", "XMFR", "VSS"],
        ["BLOW~", "XDBN2", "VSS", "XSNN", "SN~"],
        ["Q", "XSQN1", "SQ", "XSQN2", "VSS"],
    ],
    "pmos": [
        ["VDD", "XSQP1", "Q", "XSQP2", "VDD"],
        ["SN~", "XSNP", "VDD"],
    ],
}

# levels between the core's rows, from the NMOS row up: a line for each node
# of the right half, and the level where the bridges over the axis land. DR's
# line is on met2, a layer away from B's met1 line beside it, and runs in to
# CROSS_START, where a met2 bridge takes it over the axis
# to the left half's DR contacts (the mirror images of the right half's DL
# contacts); DL's bridge, the same shape mirrored, passes under it on met1.
# The bridges are the only unmirrored wiring of the drains. A few aF more of
# one phase on one drain moves the flip point by about 0.1 mV, so supply
# straps on met2 over the core's rows keep the channels' phase tracks off the
# bridges.
GAP_LEVELS = ["DR", "B", "bridge"]
CROSS = {"DR": "DL"}
GAP_NETS = (set(GAP_LEVELS) | set(CROSS.values())) - {"bridge"}
CROSS_START = 0.6
SHIELDS = ["nmos", "pmos"]
SHIELD_DEPTH = 0.8
BRIDGE_TURN = 0.2

# routing tracks of each channel, nearest the devices first; the centre
# inverter lies past the last two. Cross nets (QB and RN in the right half)
# change tracks at the axis
TRACKS = {
    "nmos": ["SR", "BLOW", "Q", "PH1", "QB", "PH1B", "SN", "PH2", "RN", "PH2D", "PH2DB"],
    "pmos": ["BLOW", "Q", "SN", "QB", "RN", "PH2B", "PH2D", "PH2DB"],
}
CROSSINGS = {"nmos": [("Q", "QB"), ("SN", "RN")], "pmos": [("Q", "QB")]}
CROSS_NETS = {"QB", "RN"}

# ports that no device of the cell uses, drawn as a full-width line in a
# channel because the row's other cells take the phase through
THROUGH = {"PH2B": "pmos"}
LABELS = ["A", "B", "DL", "DR", "ALOW", "BLOW", "Q", "QB",
          "PH1", "PH1B", "PH2", "PH2B", "PH2D"]

GRID = 0.005
SD = 0.30
LONG_SD = 0.50
JOG_SD = 0.33
OVERHANG = 0.25
LICON = 0.17
STRIP_GAP = 0.45
SAME_GAP = 0.27
PITCH = 0.48
TRACK_W = 0.26
FIRST_TRACK = 0.50
RAIL_W = 0.42
CROSS_NEAR = 0.75
CROSS_FAR = 1.50
CONNECTOR_PITCH = 0.70
CORE_START = 0.135
GAP = 1.62
GAP_LINE_W = 0.23
LINE_W = 0.14
LINE_EDGE = 0.14
LINE_PITCH = 0.40
STEM = 0.17
CENTRE_BASE = 0.62
CENTRE_CLEAR = 0.55


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("hual_es")
        self.index = {name: self.layout.layer(*ln) for name, ln in LAYERS.items()}
        self.shapes = []

    def box(self, layer, x1, y1, x2, y2, mirror=True):
        self.shapes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), mirror))

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer]).insert(
            db.Text(text, db.Trans(int(round(x * 1000)), int(round(y * 1000)))))

    def write(self, path):
        cuts = {}
        for layer, x1, y1, x2, y2, mirror in self.shapes:
            boxes = [(x1, x2)]
            if mirror:
                boxes.append((-x2, -x1))
            for a, b in boxes:
                box = db.Box(int(round(snap(a) * 1000)), int(round(snap(y1) * 1000)),
                             int(round(snap(b) * 1000)), int(round(snap(y2) * 1000)))

                # a tied gate's contact can land on a supply stub's: one cut serves both
                if layer in ("licon", "mcon", "via", "via2", "via3"):
                    if any(box.touches(other) for other in cuts.get(layer, [])):
                        continue
                    cuts.setdefault(layer, []).append(box)
                self.top.shapes(self.index[layer]).insert(box)
        for layer in ("nwell", "nsdm", "psdm", "lvtn", "npc", "met1", "met2", "met3", "met4",
                      "li1", "poly", "diff", "tap"):
            region = db.Region(self.top.shapes(self.index[layer]))
            region.merge()
            if layer in ("lvtn", "npc"):
                # close gaps under the implant spacing rule
                region = region.sized(200).sized(-200)
            self.top.shapes(self.index[layer]).clear()
            self.top.shapes(self.index[layer]).insert(region)
        self.layout.write(path)


def read_subckt(path, name="hual_es"):
    lines = []
    with open(path) as handle:
        for raw in handle:
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
    devices, ports, inside = {}, None, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and words[1].lower() == name:
            inside, ports = True, [w.upper() for w in words[2:]]
            continue
        if not inside:
            continue
        if key == ".ends":
            break
        if key.startswith("c"):
            continue
        if not key.startswith("x"):
            raise SystemExit(f"{path}: unexpected line in {name}: {line}")
        params = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", line))
        params = {k.lower(): v for k, v in params.items()}
        nets = [w.upper() for w in words[1:5]]
        model = words[5]
        if model not in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
                         "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"):
            raise SystemExit(f"{path}: {words[0]}: no layout for model {model}")
        if "m" in params or "nf" in params:
            raise SystemExit(f"{path}: {words[0]}: m and nf are not drawn")
        devices[words[0].upper()] = {
            "d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3], "model": model,
            "type": "pmos" if "pfet" in model else "nmos", "lvt": model.endswith("_lvt"),
            "w": float(params["w"]), "l": float(params["l"]),
        }
    if ports is None:
        raise SystemExit(f"{path}: no .subckt {name}")
    return ports, devices


def check_symmetry(devices):
    placed = set(DEVICE_MIRROR) | set(DEVICE_MIRROR.values()) | set(CENTRE.values())
    extra = sorted(set(devices) - placed)
    if extra:
        raise SystemExit(f"devices with no place in the layout: {' '.join(extra)}")
    for right, left in DEVICE_MIRROR.items():
        if (right in devices) != (left in devices):
            raise SystemExit(f"{right} and {left} must both exist or both be absent")
        if right not in devices:
            continue
        r, l = devices[right], devices[left]
        same = all(r[k] == l[k] for k in ("model", "w", "l"))
        mapped = all(MIRROR.get(r[k], r[k]) == l[k] for k in ("d", "g", "s", "b"))
        if not (same and mapped):
            raise SystemExit(f"{left} is not the mirror image of {right}")
    for kind, name in CENTRE.items():
        if name not in devices:
            raise SystemExit(f"{name} is missing")


def split_strips(devices, strips):
    """Drop absent devices and split where a diffusion can't be shared."""
    result = []
    for strip in strips:
        current = [strip[0]]
        for i in range(1, len(strip), 2):
            name, right = strip[i], strip[i + 1]
            base, _, fingers = name.partition(":")
            if base not in devices:
                if len(current) > 1:
                    result.append(current)
                current = [right]
                continue
            if len(current) > 1:
                previous = devices[current[-2].partition(":")[0]]
                this = devices[base]
                step = abs(previous["w"] / finger_count(current[-2]) - this["w"] / int(fingers or 1))
                if previous["lvt"] != this["lvt"] or 1e-6 < step < 0.15:
                    result.append(current)
                    current = [current[-1]]
            current += [name, right]
        if len(current) > 1:
            result.append(current)
    return result


def finger_count(name):
    return int(name.partition(":")[2] or 1)


def route(net, core, gate):
    """Where a terminal is wired: a rail between the rows, a tap rail, the core's
    lines between the rows, or a channel track."""
    if net in RAILS.values():
        if core and gate:
            raise SystemExit(f"a gate tied to {net} has no place in the core")
        return "tap" if core else "rail"
    if net in GAP_NETS:
        if not core:
            raise SystemExit(f"{net} is wired only in the core")
        return "gap"
    return "track"


def build(schematic, out):
    ports, devices = read_subckt(schematic)
    check_symmetry(devices)
    unlabelled = set(ports) - set(LABELS) - set(RAILS.values())
    if unlabelled:
        raise SystemExit(f"ports with no label: {' '.join(sorted(unlabelled))}")
    lay = Layout()

    # rows: the core from the axis, then the outer strips
    rows = place_core(devices)
    core_end = max(row["end"] for row in rows.values())
    for kind in ("nmos", "pmos"):
        outer = place_row(devices, kind, OUTER[kind], core_end, False)
        for key in ("strips", "gates", "terminals"):
            rows[kind][key] += outer[key]
        rows[kind]["tracked"] |= outer["tracked"]
        rows[kind]["end"] = outer["end"]
        centre = devices[CENTRE[kind]]
        rows[kind]["tracked"].update([centre["d"], centre["g"]])
    internal = internal_nets(rows)
    check_routes(rows)
    used = {dev[key] for dev in devices.values() for key in ("d", "g", "s", "b")}
    through = {net: kind for net, kind in THROUGH.items() if net in ports and net not in used}
    for net in set(ports) - used - set(through):
        raise SystemExit(f"port {net} has no device and no line")
    for net, kind in through.items():
        rows[kind]["tracked"].add(net)

    # a pair that crosses the axis in one channel only gets tracks there, and
    # a connector takes the net over to its other channel
    for kind, pairs in CROSSINGS.items():
        nets = rows["nmos"]["tracked"] | rows["pmos"]["tracked"]
        for pair in pairs:
            if set(pair) <= nets:
                rows[kind]["tracked"].update(pair)

    # vertical plan: tap, centre NMOS, channel, NMOS, core lines or rails,
    # PMOS, channel, centre PMOS, tap
    tracks = {}
    for kind in ("nmos", "pmos"):
        tracks[kind] = [t for t in TRACKS[kind] if t in rows[kind]["tracked"]]
        missing = rows[kind]["tracked"] - set(tracks[kind]) - internal
        if missing:
            raise SystemExit(f"{kind} nets with no track: {' '.join(sorted(missing))}")
        centre = devices[CENTRE[kind]]
        if tracks[kind][-1] != centre["d"] or tracks[kind][-2] != centre["g"]:
            raise SystemExit(f"{CENTRE[kind]}: its drain and gate must have the last two {kind} tracks")
    n_tracks, p_tracks = tracks["nmos"], tracks["pmos"]
    n_wmax = max(g["w"] for g in rows["nmos"]["gates"])
    p_wmax = max(g["w"] for g in rows["pmos"]["gates"])
    centre_n, centre_p = devices[CENTRE["nmos"]], devices[CENTRE["pmos"]]
    y_bottom = 0.0
    yc_n = y_bottom + CENTRE_BASE
    y_ndiff = yc_n + centre_n["w"] + CENTRE_CLEAR + (len(n_tracks) - 1) * PITCH + FIRST_TRACK
    nd_top = y_ndiff + n_wmax
    y_vss = nd_top + 0.45
    y_vdd = y_vss + 0.62
    pd_bottom = nd_top + GAP
    core_gap = 2 * LINE_EDGE + (len(GAP_LEVELS) - 1) * LINE_PITCH
    pd_core = nd_top + core_gap
    y_ptop = pd_bottom + p_wmax
    yc_p = y_ptop + FIRST_TRACK + (len(p_tracks) - 1) * PITCH + CENTRE_CLEAR + centre_p["w"]
    y_top = yc_p + CENTRE_BASE
    track_y = {}
    for i, net in enumerate(n_tracks):
        track_y[("nmos", net)] = y_ndiff - FIRST_TRACK - i * PITCH
    for i, net in enumerate(p_tracks):
        track_y[("pmos", net)] = y_ptop + FIRST_TRACK + i * PITCH
    gap_y = {net: nd_top + level_offset(net) for net in GAP_NETS | {"bridge"}}
    frame = {"nmos": {"base": y_ndiff, "grow": 1, "rail": y_vss, "other": y_vdd, "tap": y_bottom,
                      "edge": nd_top},
             "pmos": {"base": y_ptop, "grow": -1, "rail": y_vdd, "other": y_vss, "tap": y_top,
                      "edge": pd_core}}
    check_order(rows, track_y)

    # devices, stubs and pads
    pads, gap_terms, gate_pads = [], [], []
    for kind in ("nmos", "pmos"):
        for strip in rows[kind]["strips"]:
            draw_strip(lay, strip, frame[kind], kind, track_y, pads, internal, gap_y, gap_terms, gate_pads)
    draw_centre(lay, devices, "nmos", yc_n, 1, y_bottom, track_y, pads)
    draw_centre(lay, devices, "pmos", yc_p, -1, y_top, track_y, pads)
    lines = draw_gap(lay, gap_terms, gate_pads, gap_y)
    for kind in SHIELDS:
        draw_shield(lay, rows[kind], kind, frame[kind])

    # connectors between the channels, on met3: the centre inverter's just
    # past the core, over the outer devices, to keep its lines short, the
    # others past the devices
    outer = max(rows["nmos"]["end"], rows["pmos"]["end"]) + 0.4
    connectors = {}
    beside, position = core_end + 0.3, outer
    for net in n_tracks:
        crossed = all(any(net in pair for pair in pairs) for pairs in CROSSINGS.values())
        if net not in p_tracks or (net in CROSS_NETS and crossed):
            continue
        if net in (centre_n["g"], centre_n["d"]):
            connectors[net] = beside
            beside += CONNECTOR_PITCH
        else:
            connectors[net] = position
            position += CONNECTOR_PITCH
    width = position + 0.6
    for net, x in connectors.items():
        y1, y2 = track_y[("nmos", net)], track_y[("pmos", net)]
        lay.box("met3", x - 0.17, y1 - 0.17, x + 0.17, y2 + 0.17)
        pads.append(("nmos", net, x, "via2"))
        pads.append(("pmos", net, x, "via2"))

    # a gate contact too close to the centre inverter's pad joins it on li1
    # across the axis, since their cuts can't be spaced
    centre_pads = [(kind, net, x) for kind, net, x, stack in pads if stack == "centre"]
    for kind, net, xc in centre_pads:
        near = [x for k, n, x, stack in pads
                if (k, n) == (kind, net) and stack == "mcon" and min(abs(x - xc), abs(x + xc)) < 0.62]
        if not near:
            continue
        reach = max(near) + 0.085
        y = track_y[(kind, net)]
        outward = 1 if kind == "pmos" else -1
        lay.box("li1", -reach, y - outward * 0.085, reach, y + outward * 0.175, mirror=False)
        pads[:] = [pad for pad in pads if not (pad[:2] == (kind, net) and pad[2] in near)]

    # tracks
    crossing_x = {}
    for kind, pairs in CROSSINGS.items():
        for near, far in pairs:
            crossing_x[(kind, near)] = CROSS_NEAR
            crossing_x[(kind, far)] = CROSS_FAR
    extent = {}
    for kind, net, x, stack in pads:
        lo, hi = extent.get((kind, net), (x, x))
        extent[(kind, net)] = (min(lo, x), max(hi, x))
    for net, kind in through.items():
        extent[(kind, net)] = (0.0, width - 0.2)
    for (kind, net), (lo, hi) in extent.items():
        y = track_y[(kind, net)]
        if (kind, net) in crossing_x:
            lo = crossing_x[(kind, net)]
            draw_via2_pad(lay, lo, y)
        elif MIRROR.get(net, net) == net:
            lo = 0.0
        lay.box("met2", lo - (0.2 if lo else 0), y - TRACK_W / 2, hi + 0.2, y + TRACK_W / 2)
    for kind, net, x, stack in pads:
        if stack == "via2":
            draw_via2_pad(lay, x, track_y[(kind, net)])
        else:
            draw_via_pad(lay, x, track_y[(kind, net)], stack)
    merge_met1_pads(lay, pads, track_y)

    # axis crossings
    for kind, pairs in CROSSINGS.items():
        for near, far in pairs:
            if (kind, near) in track_y and (kind, far) in track_y:
                draw_crossing(lay, track_y[(kind, near)], track_y[(kind, far)])

    # rails past the core, body ties, wells and implants
    rail_start = core_end - STRIP_GAP / 2
    lay.box("met1", rail_start, y_vss - RAIL_W / 2, width, y_vss + RAIL_W / 2)
    lay.box("met1", rail_start, y_vdd - RAIL_W / 2, width, y_vdd + RAIL_W / 2)
    draw_tap_rail(lay, y_bottom, width)
    draw_tap_rail(lay, y_top, width)
    lay.box("met1", width - 0.45, y_bottom, width - 0.15, y_vss)
    lay.box("met1", width - 0.45, y_vdd, width - 0.15, y_top)
    lay.box("psdm", 0, y_bottom - 0.4, width, y_bottom + 0.4)
    lay.box("nsdm", 0, y_ndiff - 0.15, width, nd_top + 0.15)
    lay.box("psdm", 0, pd_core - 0.15, width, y_ptop + 0.15)
    lay.box("nsdm", 0, y_top - 0.4, width, y_top + 0.4)
    lay.box("nwell", 0, pd_core - 0.2, width + 0.2, y_top + 0.6)
    for kind in ("nmos", "pmos"):
        ys = [y for (k, net), y in track_y.items() if k == kind]
        lay.box("npc", 0, min(ys) - 0.3, width, max(ys) + 0.3)

    # labels
    for net in LABELS:
        if net in lines:
            x, y, metal = lines[net]
            lay.label(metal + ".label", net, x, y)
        else:
            lay_label(lay, net, track_y, extent)
    lay.label("met1.label", "VSS", 0.0, y_bottom)
    lay.label("met1.label", "VDD", 0.0, y_top)

    lay.write(out)


def draw_gap(lay, gap_terms, gate_pads, gap_y):
    """Lines of the core's nodes between the rows; returns a label point and layer of each."""
    # gates of one node closer than a contact pitch share one contact on a poly bar
    clusters = []
    for net, x in sorted(gate_pads):
        if clusters and clusters[-1][0] == net and x - clusters[-1][1][-1] < 0.5:
            clusters[-1][1].append(x)
        else:
            clusters.append((net, [x]))
    for net, xs in clusters:
        y = gap_y[net]
        xc = snap(sum(xs) / len(xs))
        lay.box("poly", xs[0] - 0.135, y - 0.165, xs[-1] + 0.135, y + 0.165)
        gate_contact(lay, xc, y)
        lay.box("npc", xs[0] - 0.3, y - 0.3, xs[-1] + 0.3, y + 0.3)
        gap_terms.append((net, xc))
    by_net = {}
    for net, x in gap_terms:
        by_net.setdefault(net, set()).add(round(x, 4))
    lines = {}
    for net, xs in sorted(by_net.items()):
        y = gap_y[net]
        reach = sorted(xs | ({CROSS_START} if net in CROSS else set()))
        # minimum width between the contacts' pads, to keep the lines light
        metal = "met2" if net in CROSS else "met1"
        lay.box(metal, reach[0] - 0.145, y - LINE_W / 2, reach[-1] + 0.145, y + LINE_W / 2)
        for x in xs:
            lay.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            lay.box("met1", x - 0.145, y - GAP_LINE_W / 2, x + 0.145, y + GAP_LINE_W / 2)
            if metal == "met2":
                lay.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                lay.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
                lay.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        if net not in CROSS.values():
            middle = (reach[0] + reach[-1]) / 2
            lines[net] = (middle, y, metal)
            lines[MIRROR.get(net, net)] = (-middle, y, metal)

    # bridges over the axis
    for own, reached in CROSS.items():
        if own not in by_net or reached not in by_net:
            raise SystemExit(f"{own} and {reached} must both reach the core's lines")
        x_land = min(by_net[reached])
        y_line, y_land = gap_y[own], gap_y["bridge"]
        draw_bridge(lay, -CROSS_START, y_line, x_land, y_land, "met1")
        draw_bridge(lay, CROSS_START, y_line, -x_land, y_land, "met2")
    return lines


def draw_shield(lay, row, kind, frame):
    """A supply strap on met2 over the core's row, held by the row's first
    supply contact."""
    taps = [t for t in row["terminals"] if t["route"] == "tap" and not t["gate"]]
    if not taps:
        raise SystemExit(f"no {RAILS[kind]} contact in the core's {kind} row to hold its shield")
    tap = min(taps, key=lambda t: t["x"])
    x = tap["x"]

    # on the tap's stub past its contact, and clear of the stubs of the
    # latch nodes by the row's edge
    y = frame["edge"] - frame["grow"] * max(SHIELD_DEPTH, tap["height"] - 0.11)
    lay.box("met2", -x, y - 0.07, x, y + 0.07, mirror=False)
    lay.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    lay.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    lay.box("met1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
    lay.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def draw_bridge(lay, x_from, y_from, x_to, y_to, metal):
    """An unmirrored bridge from a line's end, along its level and over the
    axis, up to the other half's contacts on the landing level."""
    turn = BRIDGE_TURN if x_to > 0 else -BRIDGE_TURN
    half = 0.07
    lay.box(metal, min(x_from, turn) - half, y_from - half, max(x_from, turn) + half, y_from + half,
            mirror=False)
    lay.box(metal, turn - half, y_from - half, turn + half, y_to + half, mirror=False)
    lay.box(metal, min(x_to, turn) - half, y_to - half, max(x_to, turn) + half, y_to + half, mirror=False)
    for x, y in ((x_from, y_from), (x_to, y_to)):
        lay.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075, mirror=False)
        lay.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13, mirror=False)
        lay.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13, mirror=False)


def lay_label(lay, net, track_y, extent):
    for (kind, right_net), y in sorted(track_y.items()):
        if right_net in CROSS_NETS or (kind, right_net) not in extent:
            continue
        lo, hi = extent[(kind, right_net)]
        if right_net == net:
            lay.label("met2.label", net, (lo + hi) / 2, y)
            return
        if MIRROR.get(right_net) == net:
            lay.label("met2.label", net, -(lo + hi) / 2, y)
            return
    raise SystemExit(f"no track to label {net}")


def internal_nets(rows):
    """Nets met only in one shared diffusion and nowhere else."""
    count = {}
    for kind in ("nmos", "pmos"):
        for entry in rows[kind]["terminals"]:
            count[entry["net"]] = count.get(entry["net"], 0) + (2 if entry["end"] or entry["gate"] else 1)
    return {net for net, n in count.items() if n == 1}


def level_offset(net):
    """Height of a core node's line over the NMOS row; DL lands at the bridges."""
    level = GAP_LEVELS.index(net if net in GAP_LEVELS else "bridge")
    return LINE_EDGE + level * LINE_PITCH


def place_core(devices):
    """Core rows, each PMOS strip moved out until no contact between the rows
    comes within a contact spacing of another node's contact or gate pad."""
    shifts = {}
    for _ in range(400):
        rows = {kind: place_row(devices, kind, CORE[kind], CORE_START, True, shifts if kind == "pmos" else {})
                for kind in ("nmos", "pmos")}
        # a stub to a line past the middle runs up to the other row; a narrow
        # device's outward stub starts close to the edge between the rows
        middle = LINE_EDGE + (len(GAP_LEVELS) - 1) * LINE_PITCH / 2
        columns = {}
        for kind, row in rows.items():
            columns[kind] = []
            for entry in row["terminals"]:
                offset = level_offset(entry["net"]) if entry["route"] == "gap" else middle
                long = offset > middle + 0.01 if kind == "nmos" else offset < middle - 0.01
                near = entry["route"] == "gap" or (not entry["gate"] and entry.get("height", 1) < 0.6)
                columns[kind].append((entry["x"], entry["net"], entry["strip"], long, near))
        clash = None
        for x_n, net_n, strip_n, long_n, near_n in columns["nmos"]:
            for x_p, net_p, strip_p, long_p, near_p in columns["pmos"]:
                if net_n != net_p and ((long_n and near_p) or (long_p and near_n)) and abs(x_n - x_p) < 0.34:
                    clash = strip_p
        if clash is None:
            return rows
        shifts[clash] = shifts.get(clash, 0.0) + 0.05
    raise SystemExit("the core's contacts between the rows could not be spaced")


def place_row(devices, kind, strips_in, start, core, shifts=None):
    strips, gates, terminals = [], [], []
    x, previous_lvt = start, None
    for number, strip in enumerate(split_strips(devices, strips_in)):
        # strips of one threshold need only the diffusion spacing
        lvt = any(devices[name.partition(":")[0]]["lvt"] for name in strip[1::2])
        if previous_lvt is not None:
            x += SAME_GAP if lvt == previous_lvt else STRIP_GAP
        previous_lvt = lvt
        x += (shifts or {}).get(number, 0.0)
        items = []
        left = strip[0]
        count = (len(strip) - 1) // 2
        previous = None
        for i in range(count):
            name, right = strip[1 + 2 * i], strip[2 + 2 * i]
            base = name.partition(":")[0]
            dev = devices[base]
            if dev["type"] != kind:
                raise SystemExit(f"{base} is not {kind}")
            long_left, left = left.endswith("~"), left.rstrip("~")
            if {left, right.rstrip("~")} != {dev["d"], dev["s"]}:
                raise SystemExit(f"{base}: strip nets {left} {right} against {dev['d']} {dev['s']}")
            w = dev["w"] / finger_count(name)

            # a width step in a shared region leaves the wider gate its
            # full overhang and the narrower gate's poly clear of it
            length = SD if previous is None or abs(previous["w"] - w) < 1e-6 else JOG_SD
            contact = x + length / 2
            if long_left and i == 0:
                length, contact = LONG_SD, x + SD / 2
            elif long_left:
                raise SystemExit(f"{left}~: only an end region can be long")
            region = {"net": left, "x": contact, "length": length, "end": i == 0, "gate": False,
                      "route": route(left, core, False), "strip": number,
                      "height": w if previous is None else min(previous["w"], w)}
            terminals.append(region)
            items.append(("region", region))
            x += length
            gate = {"name": base, "net": dev["g"], "x": x, "l": dev["l"], "w": w, "lvt": dev["lvt"],
                    "left": left, "right": right.rstrip("~"), "left_region": region,
                    "route": route(dev["g"], core, True), "strip": number}
            gates.append(gate)
            items.append(("gate", gate))
            x += dev["l"]
            if previous is not None:
                previous["right_region"] = region
            left = right
            previous = gate
        long_right, left = left.endswith("~"), left.rstrip("~")
        length = LONG_SD if long_right else SD
        region = {"net": left, "x": x + length - SD / 2, "length": length, "end": True, "gate": False,
                  "route": route(left, core, False), "strip": number, "height": previous["w"]}
        previous["right_region"] = region
        terminals.append(region)
        items.append(("region", region))
        x += length
        start_x = items[1][1]["x"] - items[0][1]["length"]
        strips.append({"items": items, "x1": start_x, "x2": x, "core": core})
    x += STRIP_GAP
    for gate in gates:
        terminals.append({"net": gate["net"], "x": gate["x"] + gate["l"] / 2, "end": False, "gate": True,
                          "route": gate["route"], "strip": gate["strip"]})
    tracked = {entry["net"] for entry in terminals if entry["route"] == "track"}
    return {"strips": strips, "gates": gates, "terminals": terminals, "tracked": tracked, "end": x}


def check_order(rows, track_y):
    for kind in ("nmos", "pmos"):
        for gate in rows[kind]["gates"]:
            if gate["route"] != "track":
                continue
            for side in ("left", "right"):
                net = gate[side]
                region = gate[side + "_region"]
                if abs(region["x"] - gate["x"] - gate["l"] / 2) >= 0.34:
                    continue
                if region["route"] != "track" or (kind, net) not in track_y:
                    continue
                if TRACKS[kind].index(gate["net"]) <= TRACKS[kind].index(net):
                    raise SystemExit(f"{gate['name']}: track {gate['net']} must lie beyond {net}")


def check_routes(rows):
    """A contact beside a short gate must leave on the other side of the row."""
    clash = {("gap", "gap"), ("track", "tap"), ("gap", "rail")}
    for kind in ("nmos", "pmos"):
        for gate in rows[kind]["gates"]:
            for side in ("left", "right"):
                region = gate[side + "_region"]
                if abs(region["x"] - gate["x"] - gate["l"] / 2) >= 0.34:
                    continue
                if (gate["route"], region["route"]) in clash and region["net"] != gate["net"]:
                    raise SystemExit(f"{gate['name']}: its {gate['route']} contact meets {region['net']}")


def contacts(lay, xc, base, grow, height, mirror=True):
    count = max(1, int((height - 0.12 - LICON) / 0.34) + 1)
    span = (count - 1) * 0.34
    first = height / 2 - span / 2
    for k in range(count):
        yc = base + grow * (first + k * 0.34)
        lay.box("licon", xc - LICON / 2, yc - LICON / 2, xc + LICON / 2, yc + LICON / 2, mirror=mirror)
    near = base + grow * (first - LICON / 2 - 0.08)
    far = base + grow * (first + span + LICON / 2 + 0.08)
    return near, far


def single_contact(lay, xc, base, grow, height, inward):
    yc = base + grow * (height - 0.145 if inward else 0.145)
    lay.box("licon", xc - LICON / 2, yc - LICON / 2, xc + LICON / 2, yc + LICON / 2)
    return yc - grow * (LICON / 2 + 0.08), yc + grow * (LICON / 2 + 0.08)


def rail_stub(lay, xc, far, y_rail, grow, mirror=True):
    lay.box("li1", xc - 0.085, far - grow * 0.2, xc + 0.085, y_rail + grow * 0.085, mirror=mirror)
    lay.box("mcon", xc - 0.085, y_rail - 0.085, xc + 0.085, y_rail + 0.085, mirror=mirror)


def gate_contact(lay, xc, y, mirror=True):
    lay.box("poly", xc - 0.135, y - 0.165, xc + 0.135, y + 0.165, mirror=mirror)
    lay.box("licon", xc - LICON / 2, y - LICON / 2, xc + LICON / 2, y + LICON / 2, mirror=mirror)
    lay.box("li1", xc - 0.085, y - 0.175, xc + 0.085, y + 0.175, mirror=mirror)


def draw_strip(lay, strip, frame, kind, track_y, pads, internal, gap_y, gap_terms, gate_pads):
    grow = frame["grow"]
    items = strip["items"]
    lvt = any(item["lvt"] for role, item in items if role == "gate")
    regions = [item for role, item in items if role == "region"]
    gates = [item for role, item in items if role == "gate"]

    # the core's devices line up on their edge toward the other row, to keep
    # the latch nodes short; the outer ones on their channel edge
    if strip["core"]:
        def outside(w):
            return frame["edge"] - grow * w
    else:
        def outside(w):
            return frame["base"]

    # diffusion: each gate with its regions, the wider one short of a step
    for index, gate in enumerate(gates):
        extents = []
        for region, other in ((regions[index], gates[index - 1] if index else None),
                              (regions[index + 1], gates[index + 1] if index + 1 < len(gates) else None)):
            wider = other is not None and gate["w"] > other["w"] + 1e-6
            extents.append(OVERHANG if wider else region["length"])
        base = outside(gate["w"])
        lay.box("diff", gate["x"] - extents[0], base, gate["x"] + gate["l"] + extents[1],
                base + grow * gate["w"])
        if lvt:
            lay.box("lvtn", gate["x"] - extents[0] - 0.18, base - grow * 0.18,
                    gate["x"] + gate["l"] + extents[1] + 0.18, base + grow * (gate["w"] + 0.18))

    # source and drain contacts with their stubs
    for index, region in enumerate(regions):
        net = region["net"]
        if net in internal:
            continue
        height = min(g["w"] for g in gates[max(index - 1, 0):index + 1])
        xc = region["x"]
        if strip["core"]:
            # one contact at the end the stub leaves from: a full column
            # beside a long gate couples the node to its drain
            inward = region["route"] == "gap"
            near, far = single_contact(lay, xc, outside(height), grow, height, inward)
        else:
            near, far = contacts(lay, xc, outside(height), grow, height)
        if region["route"] == "rail":
            rail_stub(lay, xc, near, frame["rail"], grow)
        elif region["route"] == "tap":
            lay.box("li1", xc - 0.085, far, xc + 0.085, frame["tap"])
        elif region["route"] == "gap":
            lay.box("li1", xc - 0.085, near, xc + 0.085, gap_y[net] + grow * 0.085)
            gap_terms.append((net, xc))
        else:
            yt = track_y[(kind, net)]
            lay.box("li1", xc - 0.085, far, xc + 0.085, yt - grow * 0.085)
            pads.append((kind, net, xc, "mcon"))

    # gates: contacts in the channel, on a rail for a tied gate, or between
    # the rows for a core node
    for gate in gates:
        base = outside(gate["w"])
        xg, xc = gate["x"], gate["x"] + gate["l"] / 2
        top = base + grow * (gate["w"] + 0.13)
        if gate["route"] == "rail":
            y_rail = frame["rail"] if gate["net"] == RAILS[kind] else frame["other"]
            lay.box("poly", xg, base - grow * 0.13, xg + gate["l"], top)
            lay.box("poly", xc - 0.135, top, xc + 0.135, y_rail)
            gate_contact(lay, xc, y_rail)
            lay.box("mcon", xc - 0.085, y_rail - 0.085, xc + 0.085, y_rail + 0.085)
            lay.box("npc", xc - 0.3, y_rail - 0.3, xc + 0.3, y_rail + 0.3)
            continue
        if gate["route"] == "gap":
            if gate["net"] not in GAP_LEVELS:
                raise SystemExit(f"{gate['name']}: a gate on {gate['net']} has no line of its own")
            yg = gap_y[gate["net"]]
            if gate["l"] > STEM:
                # full width only over the gate and its end caps, to keep the node light
                lay.box("poly", xg, base - grow * 0.13, xg + gate["l"], top)
                lay.box("poly", xc - STEM / 2, base + grow * gate["w"], xc + STEM / 2, yg)
            else:
                lay.box("poly", xg, base - grow * 0.13, xg + gate["l"], yg)
            gate_pads.append((gate["net"], xc))
            continue
        yt = track_y[(kind, gate["net"])]
        if gate["l"] > 0.27:
            lay.box("poly", xg, base - grow * 0.13, xg + gate["l"], top)
            lay.box("poly", xc - 0.135, base, xc + 0.135, yt - grow * 0.165)
        else:
            lay.box("poly", xg, top, xg + gate["l"], yt - grow * 0.165)
        gate_contact(lay, xc, yt)
        pads.append((kind, gate["net"], xc, "mcon"))


def draw_centre(lay, devices, kind, edge, grow, y_tap, track_y, pads):
    """The PH2DB inverter on the axis, each device past its own channel."""
    dev = devices[CENTRE[kind]]
    rail = RAILS[kind]
    if dev["s"] != rail:
        raise SystemExit(f"{CENTRE[kind]}: source must be {rail}")
    other = devices[CENTRE["pmos" if kind == "nmos" else "nmos"]]
    if other["g"] != dev["g"] or other["d"] != dev["d"]:
        raise SystemExit("the centre devices must form an inverter")
    w, l = dev["w"], dev["l"]
    x1 = -l / 2 - SD
    lay.box("diff", x1, edge, -x1, edge + grow * w, mirror=False)
    implant = "nsdm" if kind == "nmos" else "psdm"
    lay.box(implant, x1 - 0.125, edge - grow * 0.125, -x1 + 0.125, edge + grow * (w + 0.125), mirror=False)
    if dev["lvt"]:
        lay.box("lvtn", x1 - 0.18, edge - grow * 0.18, -x1 + 0.18, edge + grow * (w + 0.18), mirror=False)
    source, drain = x1 + SD / 2, -x1 - SD / 2
    near, far = contacts(lay, source, edge, grow, w, mirror=False)
    lay.box("li1", source - 0.085, far, source + 0.085, y_tap, mirror=False)
    near, far = contacts(lay, drain, edge, grow, w, mirror=False)
    yt = track_y[(kind, dev["d"])]
    lay.box("li1", drain - 0.085, near, drain + 0.085, yt + grow * 0.085, mirror=False)
    pads.append((kind, dev["d"], drain, "centre"))
    yt = track_y[(kind, dev["g"])]
    lay.box("poly", -l / 2, edge - grow * 0.13, l / 2, yt, mirror=False)
    gate_contact(lay, 0.0, yt, mirror=False)
    pads.append((kind, dev["g"], 0.0, "centre"))


def draw_via_pad(lay, x, y, stack):
    mirror = stack != "centre"
    lay.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085, mirror=mirror)
    lay.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075, mirror=mirror)
    lay.box("met1", x - 0.16, y - 0.145, x + 0.16, y + 0.145, mirror=mirror)


def merge_met1_pads(lay, pads, track_y):
    by_track = {}
    for kind, net, x, stack in pads:
        if stack != "via2":
            by_track.setdefault((kind, net), []).append((x, stack))
    for key, entries in by_track.items():
        entries.sort()
        y = track_y[key]
        for (xa, sa), (xb, sb) in zip(entries, entries[1:]):
            if xb - xa < 0.62:
                if (sa == "centre") != (sb == "centre"):
                    raise SystemExit(f"centre pad too close to a mirrored pad on {key}")
                lay.box("met1", xa, y - 0.145, xb, y + 0.145, mirror=sa != "centre")


def draw_via2_pad(lay, x, y):
    lay.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    lay.box("met2", x - 0.185, y - 0.145, x + 0.185, y + 0.145)
    lay.box("met3", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def draw_crossing(lay, y_near, y_far):
    # the right half's own net on met3, from its own track to the left far track
    lay.box("met3", -0.15, y_near - 0.15, CROSS_NEAR, y_near + 0.15, mirror=False)
    lay.box("met3", -0.15, min(y_near, y_far) - 0.15, 0.15, max(y_near, y_far) + 0.15, mirror=False)
    lay.box("met3", -CROSS_FAR, y_far - 0.15, 0.15, y_far + 0.15, mirror=False)

    # the left half's own net on met4, over its own met3 landings
    for x, y in ((-CROSS_NEAR, y_near), (CROSS_FAR, y_far)):
        lay.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1, mirror=False)
        lay.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25, mirror=False)
    lay.box("met4", -CROSS_NEAR - 0.17, y_near - 0.17, 0.17, y_near + 0.17, mirror=False)
    lay.box("met4", -0.17, min(y_near, y_far) - 0.17, 0.17, max(y_near, y_far) + 0.17, mirror=False)
    lay.box("met4", -0.17, y_far - 0.17, CROSS_FAR + 0.17, y_far + 0.17, mirror=False)


def draw_tap_rail(lay, y, width):
    lay.box("tap", 0, y - 0.205, width - 0.2, y + 0.205)
    lay.box("li1", 0, y - 0.2, width, y + 0.2)
    lay.box("met1", 0, y - 0.3, width, y + 0.3)
    x = 0.3
    while x < width - 0.3:
        lay.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        lay.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        x += 0.5


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--schematic", default="cells/hual_es.spice")
    args = parser.parse_args()
    build(args.schematic, args.gds)


if __name__ == "__main__":
    main()
