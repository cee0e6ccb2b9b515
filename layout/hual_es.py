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
MIRROR = {"B": "A", "DR": "DL", "DL": "DR", "SR": "SL", "BLOW": "ALOW", "BLX": "ALX",
          "SN": "RN", "Q": "QB", "QB": "Q", "SQ": "SQB"}
DEVICE_MIRROR = {
    "XMPR": "XMPL", "XMNR": "XMNL", "XMLR": "XMLL", "XMFR": "XMFL", "XSENR": "XSENL",
    "XSDR": "XSDL", "XSXNR": "XSXNL", "XSXPR": "XSXPL", "XCGR": "XCGL",
    "XDBP1": "XDAP1", "XDBP2": "XDAP2", "XDBN1": "XDAN1", "XDBN2": "XDAN2",
    "XSNP": "XRNP", "XSNN": "XRNN", "XSQP1": "XSBP1", "XSQP2": "XSBP2",
    "XSQN1": "XSBN1", "XSQN2": "XSBN2",
}
CENTRE = {"nmos": "XPBN", "pmos": "XPBP"}
RAILS = {"nmos": "VSS", "pmos": "VDD"}

# strips of shared diffusion, from the axis outward: a net, then device and
# net in turn; "XMPR:2" is one of two fingers of XMPR, and "BLOW~" a long end
# region whose contact is far enough from the gate to pass under its track
STRIPS = {
    "nmos": [
        ["DL", "XSXNR", "B", "XSDR", "B", "XSENR", "DR", "XMNR", "SR"],
        ["VSS", "XCGR", "VSS"],
        ["VSS", "XDBN1", "BLOW~"],
        ["VSS", "XMLR", "SR", "XMFR", "VSS"],
        ["BLOW~", "XDBN2", "VSS", "XSNN", "SN~"],
        ["Q", "XSQN1", "SQ", "XSQN2", "VSS"],
    ],
    "pmos": [
        ["DL", "XSXPR", "B"],
        ["VDD", "XMPR:2", "DR", "XMPR:2", "VDD"],
        ["SN~", "XSNP", "VDD", "XDBP1", "BLX", "XDBP2", "BLOW"],
        ["VDD", "XSQP1", "Q", "XSQP2", "VDD"],
    ],
}

# inverters whose NMOS and PMOS face each other across the rails: gate and
# drain are joined there, so the latch nodes never cross a channel
FACING = [("XMNR", ("XMPR", 2))]

# routing tracks of each channel, nearest the devices first; cross nets
# (DL and QB in the right half) change tracks at the axis
TRACKS = {
    "nmos": ["B", "DR", "SR", "DL", "BLOW", "Q", "SN", "QB",
             "PH2DB", "PH2D", "PH1", "PH1B", "PH2"],
    "pmos": ["B", "DR", "BLOW", "DL", "PH2DB", "Q", "SN", "QB", "PH2B"],
}
CROSSINGS = {kind: [("DR", "DL"), ("Q", "QB")] for kind in ("nmos", "pmos")}
CROSS_NETS = {"DL", "QB"}
LINKED = {"B", "DR", "PH2DB"}
LABELS = ["A", "B", "DL", "DR", "ALOW", "BLOW", "Q", "QB",
          "PH1", "PH1B", "PH2", "PH2B", "PH2D"]

GRID = 0.005
SD = 0.30
LONG_SD = 0.50
JOG_SD = 0.33
OVERHANG = 0.25
LICON = 0.17
STRIP_GAP = 0.45
PITCH = 0.48
TRACK_W = 0.26
FIRST_TRACK = 0.50
RAIL_W = 0.42
CROSS_NEAR = 0.75
CROSS_FAR = 1.50
CONNECTOR_PITCH = 0.70
DEVICE_START = 2.10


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


def split_strips(devices, kind):
    """Drop absent devices and split where a diffusion can't be shared."""
    result = []
    for strip in STRIPS[kind]:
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


def build(schematic, out):
    ports, devices = read_subckt(schematic)
    check_symmetry(devices)
    unlabelled = set(ports) - set(LABELS) - set(RAILS.values())
    if unlabelled:
        raise SystemExit(f"ports with no label: {' '.join(sorted(unlabelled))}")
    lay = Layout()

    # rows, with the facing inverters lined up
    targets = {}
    for _ in range(3):
        rows = {kind: place_row(devices, kind, targets) for kind in ("nmos", "pmos")}
        moved = False
        for nmos, (pmos, finger) in FACING:
            if nmos not in devices:
                continue
            xn = find_gate(rows["nmos"], nmos, 1)["x"]
            xp = find_gate(rows["pmos"], pmos, finger)["x"]
            if abs(xn - xp) > 1e-6:
                key = ("nmos", nmos) if xn < xp else ("pmos", pmos, finger)
                targets[key] = max(xn, xp)
                moved = True
        if not moved:
            break
    else:
        raise SystemExit("facing inverters could not be lined up")
    for kind in ("nmos", "pmos"):
        centre = devices[CENTRE[kind]]
        rows[kind]["nets"].update([centre["d"]])
        if kind == "nmos":
            rows[kind]["nets"].add(centre["g"])
    internal = internal_nets(rows)

    # vertical plan: channel, NMOS, VSS, VDD, PMOS, channel
    n_tracks = [t for t in TRACKS["nmos"] if t in rows["nmos"]["nets"]]
    p_tracks = [t for t in TRACKS["pmos"] if t in rows["pmos"]["nets"]]
    for kind, tracks in (("nmos", n_tracks), ("pmos", p_tracks)):
        missing = rows[kind]["nets"] - set(tracks) - internal - set(RAILS.values())
        if missing:
            raise SystemExit(f"{kind} nets with no track: {' '.join(sorted(missing))}")
    n_wmax = max([g["w"] for g in rows["nmos"]["gates"]] + [devices["XPBN"]["w"]])
    p_wmax = max([g["w"] for g in rows["pmos"]["gates"]] + [devices["XPBP"]["w"]])
    y_bottom = 0.0
    y_ndiff = y_bottom + 0.7 + FIRST_TRACK + (len(n_tracks) - 1) * PITCH
    nd_top = y_ndiff + n_wmax
    y_vss = nd_top + 0.45
    y_vdd = y_vss + 0.62
    y_ptop = y_vdd + 0.55 + p_wmax
    y_top = y_ptop + FIRST_TRACK + (len(p_tracks) - 1) * PITCH + 0.7
    track_y = {}
    for i, net in enumerate(n_tracks):
        track_y[("nmos", net)] = y_ndiff - FIRST_TRACK - i * PITCH
    for i, net in enumerate(p_tracks):
        track_y[("pmos", net)] = y_ptop + FIRST_TRACK + i * PITCH
    frame = {"nmos": {"base": y_ndiff, "grow": 1, "rail": y_vss, "other": y_vdd},
             "pmos": {"base": y_ptop, "grow": -1, "rail": y_vdd, "other": y_vss}}
    check_order(rows, track_y)

    # devices, stubs and pads
    pads = []
    for kind in ("nmos", "pmos"):
        for strip in rows[kind]["strips"]:
            draw_strip(lay, strip, frame[kind], kind, track_y, pads, internal)
        draw_centre(lay, devices, kind, frame[kind], track_y, pads)
    centre_n, centre_p = devices[CENTRE["nmos"]], devices[CENTRE["pmos"]]
    width = min(centre_n["l"], centre_p["l"])
    lay.box("poly", -width / 2, y_ndiff + centre_n["w"], width / 2, y_ptop - centre_p["w"], mirror=False)
    xd = centre_n["l"] / 2 + SD / 2
    if abs(xd - centre_p["l"] / 2 - SD / 2) > 0.1:
        raise SystemExit("the centre devices' drains are not lined up")
    lay.box("li1", xd - 0.085, y_ndiff, xd + 0.085, y_ptop, mirror=False)
    for nmos, (pmos, finger) in FACING:
        gate_n = find_gate(rows["nmos"], nmos, 1)
        gate_p = find_gate(rows["pmos"], pmos, finger)
        xc = gate_n["x"] + gate_n["l"] / 2
        width = min(gate_n["l"], 0.27)
        lay.box("poly", xc - width / 2, y_ndiff + gate_n["w"], xc + width / 2, y_ptop - gate_p["w"])
        drain_n = gate_n["left_region"]
        drain_p = gate_p["left_region"]
        if drain_n["net"] != drain_p["net"]:
            raise SystemExit(f"{nmos} and {pmos} do not share a drain on the axis side")
        lay.box("li1", min(drain_n["x"], drain_p["x"]) - 0.085, y_ndiff + 0.2,
                max(drain_n["x"], drain_p["x"]) + 0.085, y_ptop - 0.2)

    # connectors between the channels, on met3 past the devices
    outer = max(rows["nmos"]["end"], rows["pmos"]["end"]) + 0.4
    connectors = {}
    position = outer
    for net in n_tracks:
        crossed = all(any(net in pair for pair in pairs) for pairs in CROSSINGS.values())
        if net in p_tracks and net not in LINKED and not (net in CROSS_NETS and crossed):
            connectors[net] = position
            position += CONNECTOR_PITCH
    width = position + 0.6
    for net, x in connectors.items():
        y1, y2 = track_y[("nmos", net)], track_y[("pmos", net)]
        lay.box("met3", x - 0.17, y1 - 0.17, x + 0.17, y2 + 0.17)
        pads.append(("nmos", net, x, "via2"))
        pads.append(("pmos", net, x, "via2"))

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

    # rails, body ties, wells and implants
    lay.box("met1", 0, y_vss - RAIL_W / 2, width, y_vss + RAIL_W / 2)
    lay.box("met1", 0, y_vdd - RAIL_W / 2, width, y_vdd + RAIL_W / 2)
    draw_tap_rail(lay, y_bottom, width)
    draw_tap_rail(lay, y_top, width)
    lay.box("met1", width - 0.45, y_bottom, width - 0.15, y_vss)
    lay.box("met1", width - 0.45, y_vdd, width - 0.15, y_top)
    pd_bottom = y_ptop - p_wmax
    lay.box("psdm", 0, y_bottom - 0.4, width, y_bottom + 0.4)
    lay.box("nsdm", 0, y_ndiff - 0.15, width, nd_top + 0.15)
    lay.box("psdm", 0, pd_bottom - 0.15, width, y_ptop + 0.15)
    lay.box("nsdm", 0, y_top - 0.4, width, y_top + 0.4)
    lay.box("nwell", 0, pd_bottom - 0.2, width + 0.2, y_top + 0.6)
    for kind in ("nmos", "pmos"):
        ys = [y for (k, net), y in track_y.items() if k == kind]
        lay.box("npc", 0, min(ys) - 0.3, width, max(ys) + 0.3)

    # labels
    for net in LABELS:
        lay_label(lay, net, track_y, extent)
    lay.label("met1.label", "VSS", 0.0, y_vss)
    lay.label("met1.label", "VDD", 0.0, y_vdd)

    lay.write(out)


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


def find_gate(row, name, finger):
    found = [g for g in row["gates"] if g["name"] == name]
    if len(found) < finger:
        raise SystemExit(f"{name}: no finger {finger}")
    return found[finger - 1]


def internal_nets(rows):
    """Nets met only in one shared diffusion and nowhere else."""
    count = {}
    for kind in ("nmos", "pmos"):
        for entry in rows[kind]["terminals"]:
            count[entry["net"]] = count.get(entry["net"], 0) + (2 if entry["end"] or entry["gate"] else 1)
    return {net for net, n in count.items() if n == 1}


def place_row(devices, kind, targets):
    strips, gates, terminals, nets = [], [], [], set()
    x = DEVICE_START
    for strip in split_strips(devices, kind):
        items = []
        left = strip[0]
        count = (len(strip) - 1) // 2
        previous = None

        # a facing inverter sets where its strip starts
        offset, finger_seen = 0.0, {}
        for i in range(count):
            name = strip[1 + 2 * i]
            base = name.partition(":")[0]
            finger_seen[base] = finger_seen.get(base, 0) + 1
            key = (kind, base) if kind == "nmos" else (kind, base, finger_seen[base])
            if key in targets:
                offset = targets[key] - strip_gate_offset(devices, strip, i)
        x = max(x, offset)

        for i in range(count):
            name, right = strip[1 + 2 * i], strip[2 + 2 * i]
            base = name.partition(":")[0]
            dev = devices[base]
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
            region = {"net": left, "x": contact, "length": length, "end": i == 0, "gate": False}
            terminals.append(region)
            items.append(("region", region))
            x += length
            gate = {"name": base, "net": dev["g"], "x": x, "l": dev["l"], "w": w, "lvt": dev["lvt"],
                    "left": left, "right": right.rstrip("~"), "left_region": region}
            gates.append(gate)
            items.append(("gate", gate))
            x += dev["l"]
            if previous is not None:
                previous["right_region"] = region
            nets.update([left, right.rstrip("~")])
            if dev["g"] not in RAILS.values():
                nets.add(dev["g"])
            left = right
            previous = gate
        long_right, left = left.endswith("~"), left.rstrip("~")
        length = LONG_SD if long_right else SD
        region = {"net": left, "x": x + length - SD / 2, "length": length, "end": True, "gate": False}
        previous["right_region"] = region
        terminals.append(region)
        items.append(("region", region))
        x += length
        start = items[1][1]["x"] - items[0][1]["length"]
        strips.append({"items": items, "x1": start, "x2": x})
        x += STRIP_GAP
    for gate in gates:
        terminals.append({"net": gate["net"], "x": gate["x"] + gate["l"] / 2, "end": False, "gate": True})
    return {"strips": strips, "gates": gates, "terminals": terminals, "nets": nets, "end": x}


def strip_gate_offset(devices, strip, index):
    """Distance from a strip's start to the gate of its device number index."""
    x, previous_w = 0.0, None
    for i in range(index + 1):
        name = strip[1 + 2 * i]
        dev = devices[name.partition(":")[0]]
        w = dev["w"] / finger_count(name)
        if i == 0:
            x += LONG_SD if strip[0].endswith("~") else SD
        else:
            x += SD if abs(previous_w - w) < 1e-6 else JOG_SD
        if i < index:
            x += dev["l"]
        previous_w = w
    return x


def check_order(rows, track_y):
    for kind in ("nmos", "pmos"):
        for gate in rows[kind]["gates"]:
            if gate["net"] in RAILS.values():
                continue
            for side in ("left", "right"):
                net = gate[side]
                region = gate[side + "_region"]
                if abs(region["x"] - gate["x"] - gate["l"] / 2) >= 0.34:
                    continue
                if net in RAILS.values() or (kind, net) not in track_y:
                    continue
                if TRACKS[kind].index(gate["net"]) <= TRACKS[kind].index(net):
                    raise SystemExit(f"{gate['name']}: track {gate['net']} must lie beyond {net}")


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


def rail_stub(lay, xc, far, y_rail, grow, mirror=True):
    lay.box("li1", xc - 0.085, far - grow * 0.2, xc + 0.085, y_rail + grow * 0.085, mirror=mirror)
    lay.box("mcon", xc - 0.085, y_rail - 0.085, xc + 0.085, y_rail + 0.085, mirror=mirror)


def gate_contact(lay, xc, y, mirror=True):
    lay.box("poly", xc - 0.135, y - 0.165, xc + 0.135, y + 0.165, mirror=mirror)
    lay.box("licon", xc - LICON / 2, y - LICON / 2, xc + LICON / 2, y + LICON / 2, mirror=mirror)
    lay.box("li1", xc - 0.085, y - 0.175, xc + 0.085, y + 0.175, mirror=mirror)


def draw_strip(lay, strip, frame, kind, track_y, pads, internal):
    base, grow = frame["base"], frame["grow"]
    items = strip["items"]
    lvt = any(item["lvt"] for role, item in items if role == "gate")
    regions = [item for role, item in items if role == "region"]
    gates = [item for role, item in items if role == "gate"]

    # diffusion: each gate with its regions, the wider one short of a step
    for index, gate in enumerate(gates):
        extents = []
        for region, other in ((regions[index], gates[index - 1] if index else None),
                              (regions[index + 1], gates[index + 1] if index + 1 < len(gates) else None)):
            wider = other is not None and gate["w"] > other["w"] + 1e-6
            extents.append(OVERHANG if wider else region["length"])
        lay.box("diff", gate["x"] - extents[0], base, gate["x"] + gate["l"] + extents[1],
                base + grow * gate["w"])
    if lvt:
        lay.box("lvtn", strip["x1"] - 0.18, base - grow * 0.18,
                strip["x2"] + 0.18, base + grow * (max(g["w"] for g in gates) + 0.18))

    # source and drain contacts with their stubs
    for index, region in enumerate(regions):
        net = region["net"]
        if net in internal:
            continue
        height = min(g["w"] for g in gates[max(index - 1, 0):index + 1])
        xc = region["x"]
        near, far = contacts(lay, xc, base, grow, height)
        if net == RAILS[kind]:
            rail_stub(lay, xc, near, frame["rail"], grow)
        else:
            yt = track_y[(kind, net)]
            lay.box("li1", xc - 0.085, far, xc + 0.085, yt - grow * 0.085)
            pads.append((kind, net, xc, "mcon"))

    # gates: contacts in the channel, or on a rail for a tied gate
    for gate in gates:
        xg, xc, top = gate["x"], gate["x"] + gate["l"] / 2, base + grow * (gate["w"] + 0.13)
        if gate["net"] in RAILS.values():
            y_rail = frame["rail"] if gate["net"] == RAILS[kind] else frame["other"]
            lay.box("poly", xg, base - grow * 0.13, xg + gate["l"], top)
            lay.box("poly", xc - 0.135, top, xc + 0.135, y_rail)
            gate_contact(lay, xc, y_rail)
            lay.box("mcon", xc - 0.085, y_rail - 0.085, xc + 0.085, y_rail + 0.085)
            lay.box("npc", xc - 0.3, y_rail - 0.3, xc + 0.3, y_rail + 0.3)
            continue
        yt = track_y[(kind, gate["net"])]
        if gate["l"] > 0.27:
            # full width only over the gate and its end caps, to keep the node light
            lay.box("poly", xg, base - grow * 0.13, xg + gate["l"], top)
            lay.box("poly", xc - 0.135, base, xc + 0.135, yt - grow * 0.165)
        else:
            lay.box("poly", xg, top, xg + gate["l"], yt - grow * 0.165)
        gate_contact(lay, xc, yt)
        pads.append((kind, gate["net"], xc, "mcon"))


def draw_centre(lay, devices, kind, frame, track_y, pads):
    base, grow = frame["base"], frame["grow"]
    dev = devices[CENTRE[kind]]
    rail = RAILS[kind]
    if dev["s"] != rail:
        raise SystemExit(f"{CENTRE[kind]}: source must be {rail}")
    w, l = dev["w"], dev["l"]
    x1 = -l / 2 - SD
    lay.box("diff", x1, base, -x1, base + grow * w, mirror=False)
    if dev["lvt"]:
        lay.box("lvtn", x1 - 0.18, base - grow * 0.18, -x1 + 0.18, base + grow * (w + 0.18), mirror=False)
    for xc, net in ((x1 + SD / 2, rail), (-x1 - SD / 2, dev["d"])):
        near, far = contacts(lay, xc, base, grow, w, mirror=False)
        if net == rail:
            rail_stub(lay, xc, near, frame["rail"], grow, mirror=False)
        else:
            yt = track_y[(kind, net)]
            lay.box("li1", xc - 0.085, far, xc + 0.085, yt - grow * 0.085, mirror=False)
            pads.append((kind, net, xc, "centre"))

    # the NMOS gate is contacted in its channel, the PMOS gate through it
    top = base + grow * (w + 0.13)
    if kind == "nmos":
        yt = track_y[(kind, dev["g"])]
        lay.box("poly", -l / 2, top, l / 2, yt - grow * 0.165, mirror=False)
        gate_contact(lay, 0.0, yt, mirror=False)
        pads.append((kind, dev["g"], 0.0, "centre"))
    else:
        lay.box("poly", -l / 2, top, l / 2, base - grow * 0.13, mirror=False)
        nmos = devices[CENTRE["nmos"]]
        if nmos["g"] != dev["g"] or nmos["d"] != dev["d"]:
            raise SystemExit("the centre devices must form an inverter")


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
