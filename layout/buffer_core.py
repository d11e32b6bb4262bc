import os
import re

import klayout.db as db

# PARAMETERS
CIRCUITS = globals().get("circuits", "circuits")
OUTPUT = globals().get("output", "build/layout/buffer_core.gds")
TOP = "buffer_core"

MAX_ROW = 130.0          # row length before a new row is started
GAP = 0.8                # activ to activ between instances
TRACK = 0.4
WIDE_TRACK = 1.0
TRACK_SPACE = 0.5
STRAP = 0.3
VIA = 0.19
MIN_CHANNEL = 2.0
CAP_GAP = 3.5
WIDE_NETS = {"VDD", "VSS", "VDDB", "VSSB", "A1OUT", "A2OUT", "OUT"}
PORTS = "VIN FB A1OUT A2OUT OUT TRIMA TRIMB IB_A1P IB_A1N IB_A2 VDD VDDB VSS VSSB".split()

# Rows from bottom to top. A list names one group, written in the order drawn, with a
# dummy at each end. centroid() gives a mirrored interleave of unit segments.
# "auto" fills in the devices of that class that no group names.


def centroid(*names, unit=1):
    return ("centroid", names, unit)


def group(*names):
    return ("group", names, 1)


def matched(net):
    """Every device of the class whose gate is net, diodes and others, with the smaller set
    spread evenly among the larger and centred, so a changed ratio is drawn as it stands."""
    return ("matched", net, 1)


FLOOR = [
    ("XA2", "nmos", [
        [matched("VGL"), matched("VGKL")],
        "auto"]),
    ("XA2", "pmos", [
        [matched("VGH"), matched("VGKH")],
        "auto"]),
    ("XA2", "cap", ["auto"]),
    ("", "res", ["auto"]),
    ("XA1", "nmos", [
        [centroid("XM3", "XM4", unit=2)],
        [centroid("XM9", "XM10"), centroid("XM11", "XM12")],
        "auto",
        [centroid("XMN", "XMNR", unit=10), group("XM20R", "XM20")]]),
    ("XA1", "cap", ["auto"]),
    ("XA1", "pmos", [
        [centroid("XMP", "XMPR", unit=13), group("XM19R", "XM19")],
        [centroid("XM5", "XM6", unit=3), centroid("XM7", "XM8")],
        "auto",
        [centroid("XM1", "XM2", unit=2)]]),
]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(TOP)
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# NETLIST
def value(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text.strip().lower())
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subckts(paths):
    subckts, current = {}, None
    for path in paths:
        lines = []
        for raw in open(path):
            line = re.split(r";|\s\$|^\$", raw)[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = subckts[words[1].lower()] = {"ports": [w.upper() for w in words[2:]], "parts": []}
            elif head == ".ends":
                current = None
            elif current is not None and head[0] == "x":
                nodes = [w for w in words[1:] if "=" not in w]
                params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                current["parts"].append((words[0].upper(), [n.upper() for n in nodes[:-1]], nodes[-1].lower(), params))
    return subckts


def flatten(subckts, name, prefix, nets, devices):
    for part, nodes, model, params in subckts[name]["parts"]:
        mapped = [nets.get(n, prefix + n) for n in nodes]
        if model in subckts:
            flatten(subckts, model, prefix + part + ".", dict(zip(subckts[model]["ports"], mapped)), devices)
        else:
            devices[prefix + part] = {"model": model, "nets": mapped, "params": params,
                                      "block": prefix.split(".")[0]}


subckts = read_subckts([os.path.join(CIRCUITS, f) for f in ("buffer_core.sp", "amp_a1.sp", "booster_a2.sp")])
devices = {}
flatten(subckts, "buffer_core", "", {p: p for p in subckts["buffer_core"]["ports"]}, devices)
for device in devices.values():
    model, params = device["model"], device["params"]
    device["kind"] = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "cap_cmim": "cap", "rppd": "res"}[model]
    if device["kind"] in ("nmos", "pmos"):
        device["ng"] = int(params.get("ng", "1"))
        device["finger"] = round(value(params["w"]) / device["ng"], 3)
        device["l"] = value(params["l"])
        # Every NMOS body is the common p-substrate, which only VSS taps, whatever the schematic says.
        device["bulk"] = "VSS" if device["kind"] == "nmos" else device["nets"][3]
        assert abs(device["finger"] * 100 - round(device["finger"] * 100)) < 1e-6, "finger off the 10 nm grid: %s" % device
    else:
        device["w"], device["l"] = value(params["w"]), value(params["l"])
        device["bulk"] = ""

# DEVICES
# A segment is one PCell instance. Its pins are (net, x, y, direction) in row coordinates,
# where a strap on Metal2 leaves (x, y) up or down to its net's track in the channel.


def mos_segment(kind, finger, length, ng, nets):
    cell = layout.create_cell(kind + "HV", "SG13_dev", {"w": "%.3fu" % (finger * ng), "l": "%.3fu" % length, "ng": ng})
    columns = sorted((s.dbox for s in cell.each_shape(layer["Metal1"]) if s.is_box()), key=lambda b: b.left)
    gates = sorted((s.dbox for s in cell.each_shape(layer["GatPoly"]) if s.is_box()), key=lambda b: b.left)
    activ = cell.dbbox_per_layer(layer["Activ"])
    return {"cell": cell, "kind": kind, "nets": nets, "width": activ.width(), "left": activ.left, "height": finger,
            "columns": [c.center().x for c in columns], "gates": [(g.left, g.right) for g in gates]}


def segment_of(name, ng):
    device = devices[name]
    return mos_segment(device["kind"], device["finger"], device["l"], ng, tuple(device["nets"][:3]))


def split(total, count):
    return [total // count + (1 if i < total % count else 0) for i in range(count)]


def names_of(spec, block):
    style, names, unit = spec
    if style == "matched":
        net = block + "." + names
        gated = sorted(n for n, d in devices.items() if d["block"] == block and d["kind"] in ("nmos", "pmos")
                       and d["nets"][1] == net)
        diodes = [n for n in gated if devices[n]["nets"][0] == net]
        others = [n for n in gated if devices[n]["nets"][0] != net]
        assert diodes and others, "no replica and sensor share the gate %s" % net
        many, few = (diodes, others) if len(diodes) >= len(others) else (others, diodes)
        total = len(many) + len(few)
        slots = {round((total - 1) / 2 + (i - (len(few) - 1) / 2) * 2) for i in range(len(few))}
        assert len(slots) == len(few) and max(slots) < total and min(slots) >= 0
        order, m, f = [], iter(many), iter(few)
        for i in range(total):
            order.append(next(f) if i in slots else next(m))
        return order
    unknown = [n for n in names if block + "." + n not in devices]
    assert not unknown, "floor plan names devices that %s does not have: %s" % (block, unknown)
    return [block + "." + n for n in names]


def build_group(spec, block):
    style, _, unit = spec
    names = names_of(spec, block)
    if style in ("group", "matched"):
        order = [(n, devices[n]["ng"]) for n in names]
    else:
        units = {n: split(devices[n]["ng"], max(1, round(devices[n]["ng"] / unit))) for n in names}
        halves = sorted(((i + 0.5) / (len(u) // 2), j, n) for j, (n, u) in enumerate(units.items())
                        for i in range(len(u) // 2))
        half = [n for _, _, n in halves]
        middle = [n for n, u in units.items() if len(u) % 2]
        sequence = half + middle + half[::-1]
        taken = {n: 0 for n in names}
        order = []
        for n in sequence:
            order.append((n, units[n][taken[n]]))
            taken[n] += 1
    segments = [segment_of(n, ng) for n, ng in order]
    first, last = devices[order[0][0]], devices[order[-1][0]]
    ends = [mos_segment(first["kind"], first["finger"], first["l"], 1, (first["bulk"],) * 3),
            mos_segment(last["kind"], last["finger"], last["l"], 1, (last["bulk"],) * 3)]
    return [ends[0]] + segments + [ends[1]], names


def passive_segment(name):
    device = devices[name]
    if device["kind"] == "res":
        cell = layout.create_cell("rppd", "SG13_dev", {"w": "%.3fu" % device["w"], "l": "%.3fu" % device["l"], "b": 0})
    else:
        cell = layout.create_cell("cmim", "SG13_dev", {"w": "%.3fu" % device["w"], "l": "%.3fu" % device["l"]})
    return {"cell": cell, "kind": device["kind"], "nets": device["nets"], "w": device["w"], "l": device["l"]}


def size(segment):
    if segment["kind"] in ("nmos", "pmos"):
        return segment["width"] + GAP
    return segment["l"] + 2 * GAP if segment["kind"] == "res" else segment["w"] + CAP_GAP


def used(row):
    return sum(size(s) for segments in row["groups"] for s in segments) + GAP * len(row["groups"])


# Devices that no group names first fill the rows of their class drawn so far, then new rows.
rows = []
placed = set()
for block, kind, plan in FLOOR:
    members = [n for n, d in devices.items() if d["block"] == block and d["kind"] == kind]
    named = {n for entry in plan if entry != "auto" for spec in entry for n in names_of(spec, block)}
    region = len(rows)
    for entry in plan:
        if entry != "auto":
            groups = []
            for spec in entry:
                segments, names = build_group(spec, block)
                placed.update(names)
                if segments:
                    groups.append(segments)
            if groups:
                rows.append({"kind": kind, "groups": groups, "bulk": devices[names[0]]["bulk"]})
            continue
        rest = [n for n in members if n not in named and n not in placed]
        for n in sorted(rest, key=lambda n: (devices[n]["bulk"], -devices[n].get("finger", 0), -devices[n].get("w", 0), n)):
            segment = segment_of(n, devices[n]["ng"]) if kind in ("nmos", "pmos") else passive_segment(n)
            bulk = devices[n]["bulk"]
            room = [r for r in rows[region:] if r["kind"] == kind and r["bulk"] == bulk and used(r) + size(segment) + GAP <= MAX_ROW]
            if room:
                room[0]["groups"].append([segment])
            else:
                rows.append({"kind": kind, "groups": [[segment]], "bulk": bulk})
            placed.add(n)

missing = set(devices) - placed
assert not missing, "devices with no place: %s" % sorted(missing)

# PLACEMENT
# x is fixed per row here; y follows once the channels are sized.
for row in rows:
    x, pins, items = 0.0, [], []
    height = 0.0
    for segments in row["groups"]:
        for segment in segments:
            if segment["kind"] in ("nmos", "pmos"):
                offset = x - segment["left"]
                items.append((segment, db.DTrans(offset, 0)))
                d, g, s = segment["nets"]
                for i, cx in enumerate(segment["columns"]):
                    pins.append((s if i % 2 == 0 else d, offset + cx, 0.095, -1))
                middle = segment["gates"][len(segment["gates"]) // 2]
                pins.append((g, offset + (middle[0] + middle[1]) / 2, segment["height"] + 0.42, 1))
                height = max(height, segment["height"])
                x += segment["width"] + GAP
            elif segment["kind"] == "res":
                cell = segment["cell"]
                bbox = cell.dbbox().transformed(db.DTrans(db.DTrans.R90))
                trans = db.DTrans(db.DTrans.R90, x - bbox.left, 0.6 - bbox.bottom)
                items.append((segment, trans))
                terminals = sorted((s.dbox.transformed(trans) for s in cell.each_shape(layer["Metal1"]) if s.is_box()), key=lambda b: b.left)
                for net, terminal in zip(segment["nets"], (terminals[0], terminals[-1])):
                    pins.append((net, terminal.center().x, terminal.bottom + 0.145, -1))
                height = max(height, bbox.height() + 0.6)
                x += bbox.width() + GAP
            else:
                items.append((segment, db.DTrans(x, 0)))
                top_net, bottom_net = segment["nets"]
                pins.append((bottom_net, x + 1.0, -1.7, -1))
                pins.append((top_net, x + segment["w"] - 1.5, -1.7, -1))
                height = max(height, segment["l"])
                x += segment["w"] + CAP_GAP
        x += GAP
    row.update(items=items, pins=pins, length=x - 2 * GAP, height=height)
    if row["kind"] in ("nmos", "pmos"):
        row["pins"] += [(row["bulk"], -0.8, -1.3, -1), (row["bulk"], row["length"] + 0.8, -1.3, -1)]
        row["bottom"], row["top"] = -2.4, height + 0.8
    elif row["kind"] == "cap":
        row["bottom"], row["top"] = -2.8, height + 0.6
    else:
        row["bottom"], row["top"] = -0.4, height + 0.2

# CHANNELS
# Channel k lies under row k: its lower half takes the gates of row k-1 going up,
# its upper half the pins of row k coming down, so straps from both sides never meet.
channels = []
for k in range(len(rows) + 1):
    below = [p for p in rows[k - 1]["pins"] if p[3] > 0] if k > 0 else []
    above = [p for p in rows[k]["pins"] if p[3] < 0] if k < len(rows) else []
    lower = list(dict.fromkeys(p[0] for p in below))
    upper = list(dict.fromkeys(p[0] for p in above))
    tracks, y = [], TRACK_SPACE
    for half, nets in (("lower", lower), ("upper", upper)):
        for net in nets:
            width = WIDE_TRACK if net in WIDE_NETS else TRACK
            tracks.append({"net": net, "half": half, "y": y + width / 2, "width": width})
            y += width + TRACK_SPACE
    channels.append({"tracks": tracks, "height": max(MIN_CHANNEL, y)})

y = 0.0
for k, row in enumerate(rows):
    channel = channels[k]
    channel["base"] = y
    y += channel["height"] - row["bottom"]
    row["y"] = y
    y += row["top"]
channels[-1]["base"] = y

# DRAWING
for row in rows:
    y0 = row["y"]
    for segment, trans in row["items"]:
        top.insert(db.DCellInstArray(segment["cell"].cell_index(), db.DTrans(0, y0) * trans))
        if segment["kind"] not in ("nmos", "pmos"):
            continue
        # gate bar, since the PCell leaves every finger unconnected
        dx, h = trans.disp.x, y0 + segment["height"]
        left, right = segment["gates"][0][0] + dx, segment["gates"][-1][1] + dx
        box("GatPoly", left, h + 0.17, right, h + 0.67)
        centers = [(a + b) / 2 + dx for a, b in segment["gates"]]
        for cx in centers:
            square("Cont", cx, h + 0.42, 0.16)
        box("Metal1", centers[0] - 0.25, h + 0.29, centers[-1] + 0.25, h + 0.55)
        for cx in segment["columns"]:
            box("Metal1", cx + dx - 0.145, y0 - 0.11, cx + dx + 0.145, y0 + 0.29)

    if row["kind"] in ("nmos", "pmos"):
        x1, x2 = -1.5, row["length"] + 1.5
        box("Activ", x1, y0 - 1.6, x2, y0 - 1.0)
        box("Metal1", x1 + 0.1, y0 - 1.5, x2 - 0.1, y0 - 1.1)
        for i in range(int((x2 - x1 - 0.7) / 1.0) + 1):
            square("Cont", x1 + 0.35 + i * 1.0, y0 - 1.3, 0.16)
        if row["kind"] == "nmos":
            box("pSD", x1 - 0.1, y0 - 1.7, x2 + 0.1, y0 - 0.9)
        else:
            box("NWell", x1 - 0.7, y0 - 2.3, x2 + 0.7, y0 + row["height"] + 0.72)
        box("ThickGateOx", x1 - 0.7, y0 + row["bottom"], x2 + 0.7, y0 + row["top"])

    if row["kind"] == "cap":
        for segment, trans in row["items"]:
            x, w = trans.disp.x, segment["w"]
            box("Metal5", x + 0.5, y0 - 2.2, x + 1.5, y0 - 0.5)
            xt = x + w - 1.5
            plate = segment["cell"].dbbox_per_layer(layer["TopMetal1"])
            box("TopMetal1", xt - 0.82, y0 - 2.5, xt + 0.82, y0 + plate.bottom + 0.5)
            box("Metal5", xt - 0.5, y0 - 2.2, xt + 0.5, y0 - 1.2)
            square("TopVia1", xt, y0 - 1.7, 0.42)
            for xv in (x + 1.0, xt):
                for metal, via in (("Metal4", "Via4"), ("Metal3", "Via3"), ("Metal2", "Via2")):
                    square(metal, xv, y0 - 1.7, 0.6)
                    square(via, xv, y0 - 1.7, VIA)

# WIRING
# Straps on Metal2, tracks on Metal3, and a trunk on Metal4 for every net with more than one track
for channel in channels:
    for track in channel["tracks"]:
        track["y"] += channel["base"]
        track["xs"] = []
for k, row in enumerate(rows):
    for net, x, y, direction in row["pins"]:
        channel = channels[k + 1] if direction > 0 else channels[k]
        half = "lower" if direction > 0 else "upper"
        track = next(t for t in channel["tracks"] if t["net"] == net and t["half"] == half)
        y_pin = row["y"] + y
        y_end = track["y"] - 0.15 if direction < 0 else track["y"] + 0.15
        box("Metal2", x - STRAP / 2, y_pin - 0.15 * direction, x + STRAP / 2, y_end)
        if row["kind"] != "cap":
            square("Via1", x, y_pin, VIA)
        square("Via2", x, track["y"], VIA)
        track["xs"].append(x)

tracks_of = {}
for channel in channels:
    for track in channel["tracks"]:
        tracks_of.setdefault(track["net"], []).append(track)

# A trunk sits near the middle of its net's straps, clear of the capacitors and of
# the other trunks, and falls back to the free area left of the rows.
blocked = []
for row in rows:
    if row["kind"] == "cap":
        for segment, trans in row["items"]:
            blocked.append((trans.disp.x - 0.6, trans.disp.x + segment["w"] + 0.6, row["y"] + row["bottom"], row["y"] + row["top"]))
trunks = []


def clear(x, width, y1, y2):
    for left, right, bottom, top in blocked:
        if bottom < y2 and y1 < top and left - width / 2 - 0.5 < x < right + width / 2 + 0.5:
            return False
    for other, other_width, bottom, top in trunks:
        if bottom - 0.5 < y2 and y1 < top + 0.5 and abs(x - other) < (width + other_width) / 2 + 0.4:
            return False
    return True


for net in sorted(tracks_of, key=lambda n: -(max(t["y"] for t in tracks_of[n]) - min(t["y"] for t in tracks_of[n]))):
    tracks = tracks_of[net]
    if len(tracks) > 1:
        width = WIDE_TRACK if net in WIDE_NETS else TRACK
        y1, y2 = min(t["y"] for t in tracks) - 0.3, max(t["y"] for t in tracks) + 0.3
        xs = sorted(x for t in tracks for x in t["xs"])
        start = round(xs[len(xs) // 2], 1)
        x = next(x for x in (start + 0.1 * (i // 2 + 1) * (-1) ** i for i in range(20000)) if clear(x, width, y1, y2))
        trunks.append((x, width, y1, y2))
        box("Metal4", x - width / 2, y1, x + width / 2, y2)
        for t in tracks:
            square("Via3", x, t["y"], VIA)
            t["xs"].append(x)
    for t in tracks:
        box("Metal3", min(t["xs"]) - 0.3, t["y"] - t["width"] / 2, max(t["xs"]) + 0.3, t["y"] + t["width"] / 2)

# LABELS
for net in PORTS:
    if net not in tracks_of:
        print("port %s has no wire" % net)
        continue
    track = tracks_of[net][0]
    x = max(track["xs"]) + 0.3 - track["width"] / 2
    box("Metal3.pin", x - track["width"] / 2, track["y"] - track["width"] / 2, x + track["width"] / 2, track["y"] + track["width"] / 2)
    top.shapes(layer["Metal3.pin"]).insert(db.DText(net, db.DTrans(x, track["y"])))

# OUTPUT
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print("buffer_core: %d devices, %.1f x %.1f um, %.0f um2" % (len(devices), bbox.width(), bbox.height(), bbox.area()))
