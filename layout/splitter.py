# hpf_splitter layout: klayout -zz -r layout/splitter.py
import math
import os

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("hpf_splitter")


def layer(number, datatype):
    return layout.layer(number, datatype)


ACTIV, POLY, CONT = layer(1, 0), layer(5, 0), layer(6, 0)
M1, M1PIN, VIA1 = layer(8, 0), layer(8, 2), layer(19, 0)
M2, M2PIN, VIA2 = layer(10, 0), layer(10, 2), layer(29, 0)
M3, M3PIN, VIA3 = layer(30, 0), layer(30, 2), layer(49, 0)
M4, NWELL, TEXT = layer(50, 0), layer(31, 0), layer(63, 0)


def um(value):
    return int(round(value * 1000))


def box(target, x1, y1, x2, y2):
    top.shapes(target).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(target, x, y, half):
    box(target, x - half, y - half, x + half, y + half)


def label(net, pin, x, y):
    top.shapes(pin).insert(pya.Text(net, um(x), um(y)))
    top.shapes(TEXT).insert(pya.Text(net, um(x), um(y)))


# device generators
pcells = {}


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(kind, "SG13_dev", params)
        geometry = {"cell": cell}
        if kind in ("nmos", "pmos"):
            metal = sorted({(b.left, b.bottom, b.right, b.top) for b in
                            (s.shape().bbox().transformed(s.trans()) for s in cell.begin_shapes_rec(M1))})
            poly = [s.shape().bbox().transformed(s.trans()) for s in cell.begin_shapes_rec(POLY)][0]
            geometry["pitch"] = (metal[-1][0] - metal[0][0]) / 1000
            geometry["pad"] = (metal[0][0] / 1000, metal[0][2] / 1000)
            geometry["pad_bottom"] = metal[0][1] / 1000
            geometry["gate"] = (poly.left / 1000, poly.right / 1000)
            geometry["poly_bottom"] = poly.bottom / 1000
            geometry["active_top"] = cell.bbox_per_layer(ACTIV).top / 1000
        pcells[key] = geometry
    return pcells[key]


def mos(kind, w, l):
    return pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"})


def place(geometry, x, y):
    top.insert(pya.CellInstArray(geometry["cell"].cell_index(), pya.Trans(um(x), um(y))))


# via helpers
def via1(x, y):
    square(VIA1, x, y, 0.095)


def via2(x, y):
    square(VIA2, x, y, 0.095)


def via3(x, y):
    square(VIA3, x, y, 0.095)


def stack(x, y):
    via1(x, y)
    for metal in (M2, M3):
        box(metal, x - 0.13, y - 0.3, x + 0.13, y + 0.3)
    via2(x, y)
    via3(x, y)


PITCH = 0.44      # track pitch on Metal2 to Metal4
WIRE = 0.22
stubs = []        # (net, x, y, layer) ending on a channel track


# unit array
# Each row holds a unit string (w=0.6u) and a cascode string (w=0.15u). The row pitch is
# the unit's active height plus the 0.21 um active space.
UNIT = mos("nmos", 0.6, 10)
CASCODE = mos("nmos", 0.15, 10)
ROW = UNIT["active_top"] + 0.21
SERIES = UNIT["pitch"]
CASCODE_SERIES = CASCODE["pitch"]
CASCODE_X = 2 * SERIES + 0.3 + 1.78
PAD_CENTER = [0.15, SERIES + 0.15, 2 * SERIES + 0.15, CASCODE_X + 0.15,
              CASCODE_X + CASCODE_SERIES + 0.15, CASCODE_X + 2 * CASCODE_SERIES + 0.15]
DEVICES = [(UNIT, 0), (UNIT, SERIES), (CASCODE, CASCODE_X), (CASCODE, CASCODE_X + CASCODE_SERIES)]
GATES = [(device["gate"][0] + offset, device["gate"][1] + offset) for device, offset in DEVICES]
MIDDLE_TIE = 2 * SERIES + 0.3 + 0.5

# gate straps above the last row, clear of its unit pads
STRAP = (UNIT["active_top"] + 0.2, UNIT["active_top"] + 0.46)
STRAP_Y = sum(STRAP) / 2
RIGHT_TIE = PAD_CENTER[5] + 0.6 + 6 * PITCH + 0.75

branches = ["ref", "feed", "1", "2", "5", "16", "40"]
counts = {"ref": 10, "feed": 20, "1": 1, "2": 2, "5": 5, "16": 16, "40": 40}


def branch_nets(branch):
    if branch == "ref":
        return ["VSS", "nref1", "VN", "VN", "nrefc1", "IREF"]
    if branch == "feed":
        return ["VSS", "nf1", "df", "ef", "cf1", "sf"]
    return ["VSS", f"n{branch}1", f"d{branch}", f"e{branch}", f"c{branch}1", f"s{branch}"]


# Rows pair up about the array centre. The odd branches take the centre pair, the
# rest are spread evenly over the remaining pairs from the edges inwards.
ROWS = sum(counts.values())
pairs = ROWS // 2
rows = [None] * ROWS
rows[pairs - 1] = "1"
rows[pairs] = "5"
left = {branch: counts[branch] // 2 for branch in branches}
total = sum(left.values())
given = {branch: 0 for branch in branches}
for slot in range(pairs - 1):
    branch = max(branches, key=lambda b: left[b] * (slot + 1) / total - given[b])
    given[branch] += 1
    rows[slot] = rows[ROWS - 1 - slot] = branch
assert all(given[b] == left[b] for b in branches)

RAIL_VSS = (0.0, 1.0)
DUMMY_LOW = 3.2
FIRST = DUMMY_LOW + 1.2
LAST = FIRST + (ROWS - 1) * ROW
DUMMY_HIGH = LAST + 1.5
ARRAY_TOP = DUMMY_HIGH + 2.2
ARRAY_LEFT = -1.45
ARRAY_RIGHT = RIGHT_TIE + 0.85


def track_x(node, index):
    if node == 1:
        return PAD_CENTER[1] - 0.6 - index * PITCH
    if node == 2:
        return PAD_CENTER[2] - 0.6 - index * PITCH
    return PAD_CENTER[node] + 0.6 + index * PITCH


def string_row(y):
    for device, offset in DEVICES:
        place(device, offset, y)


# unit and cascode rows
spans = {}
for index, branch in enumerate(rows):
    y = FIRST + index * ROW
    string_row(y)
    column = branches.index(branch)
    for node in range(1, 6):
        x = track_x(node, column)
        pad = PAD_CENTER[node]
        box(M1, min(x - 0.145, pad - 0.08), y + 0.02, max(x + 0.145, pad + 0.08), y + 0.28)
        via1(x, y + 0.15)
        low, high = spans.get((node, column), (y, y))
        spans[(node, column)] = (min(low, y), max(high, y))

# gate columns and straps
for x1, x2 in GATES:
    box(POLY, x1, FIRST - 0.18, x2, LAST + STRAP[1] + 0.04)
    x = x1 + 0.3
    while x + 0.16 <= x2 - 0.3:
        box(CONT, x, LAST + STRAP_Y - 0.08, x + 0.16, LAST + STRAP_Y + 0.08)
        x += 1.0
box(M1, GATES[0][0] + 0.2, LAST + STRAP[0], track_x(2, 0) + 0.145, LAST + STRAP[1])
via1(track_x(2, 0), LAST + STRAP_Y)
box(M1, GATES[2][0] + 0.2, LAST + STRAP[0], track_x(5, 0) + 0.145, LAST + STRAP[1])
via1(track_x(5, 0), LAST + STRAP_Y)

# dummy rows, all terminals on VSS
for y, side in ((DUMMY_LOW, -1), (DUMMY_HIGH, 1)):
    string_row(y)
    for x1, x2 in GATES:
        if side < 0:
            box(POLY, x1, y - 0.65, x2, y)
            contact = (y - 0.56, y - 0.40)
        else:
            box(POLY, x1, y + 0.3, x2, y + STRAP[1] + 0.04)
            contact = (y + STRAP_Y - 0.08, y + STRAP_Y + 0.08)
        x = x1 + 0.3
        while x + 0.16 <= x2 - 0.3:
            box(CONT, x, contact[0], x + 0.16, contact[1])
            x += 1.0
box(M1, ARRAY_LEFT, RAIL_VSS[0], ARRAY_RIGHT, DUMMY_LOW + 0.28)
box(M1, ARRAY_LEFT, DUMMY_HIGH + 0.02, ARRAY_RIGHT, DUMMY_HIGH + 2.1)

# substrate ties
TAP = pcell("ptap1", {"w": "0.78u", "l": "0.78u"})
x = ARRAY_LEFT + 0.15
while x < ARRAY_RIGHT - 0.9:
    place(TAP, x, 1.3)
    place(TAP, x, DUMMY_HIGH + 1.3)
    x += 4.0
for tie_x in (ARRAY_LEFT + 0.15, MIDDLE_TIE, RIGHT_TIE):
    y = FIRST + 0.5
    while y < LAST:
        place(TAP, tie_x, y)
        y += 3.0
box(M1, ARRAY_LEFT + 0.25, DUMMY_LOW, 0.23, DUMMY_HIGH + 0.3)
box(M1, MIDDLE_TIE + 0.1, DUMMY_LOW, MIDDLE_TIE + 0.68, DUMMY_HIGH + 0.3)
box(M1, RIGHT_TIE + 0.1, DUMMY_LOW, RIGHT_TIE + 0.68, DUMMY_HIGH + 0.3)

# array tracks: every column spans its rows and the gate straps, and the outer nodes also
# reach the channel
columns = []
for (node, column), (low, high) in spans.items():
    x = track_x(node, column)
    net = branch_nets(branches[column])[node]
    top_y = max(high + 0.295, low + 0.7)
    if column == 0 and node in (2, 5):
        top_y = LAST + STRAP_Y + 0.145
    box(M2, x - WIRE / 2, low + 0.005, x + WIRE / 2, top_y)
    columns.append((x, top_y, net, node))
    if node not in (1, 4):
        stubs.append((net, x, low + 0.15, M2))
for x in (ARRAY_LEFT + 0.55,):
    via1(x, DUMMY_HIGH + 1.7)
    stubs.append(("VSS", x, DUMMY_HIGH + 1.7, M2))

# channel over the array
CHANNEL_NETS = ["VN", "IREF", "EN", "BR1", "BR2", "BR3", "BR4", "IG", "VP", "VPC", "VNB", "VNBC",
                "NS", "DUMP", "npc", "a1", "a2", "VSS", "VDD"]
for branch in branches[1:]:
    nets = branch_nets(branch)
    CHANNEL_NETS += [nets[2], nets[3], nets[5]]

# Tracks of nets with stubs right of the array run above the core's OTA bias lines, which
# come up to 51.3 um on that side. The other tracks stack down over the array. The lower
# wide tracks carry nets whose stubs from the NMOS row fall between the array's column
# groups, and the upper ones lie above the columns' ends.
WIDE_NETS = ["VNBC", "VNB", "DUMP", "VPC", "BR2", "BR3", "BR4", "s5",
             "s16", "s40", "BR1", "s2", "VP", "npc", "VSS", "EN"]
WIDE_FLOOR = 51.8
narrow = [net for net in CHANNEL_NETS if net not in WIDE_NETS]
track_y = {net: WIDE_FLOOR + i * PITCH for i, net in enumerate(WIDE_NETS)}
track_y.update({net: WIDE_FLOOR - (len(narrow) - i) * PITCH for i, net in enumerate(narrow)})
CHANNEL_BOTTOM = min(track_y.values()) - 0.3
CHANNEL_TOP = max(track_y.values()) + 0.3
NARROW_REACH = ARRAY_RIGHT - 0.2
PORTS = ["IREF", "EN", "BR1", "BR2", "BR3", "BR4", "IG", "VN", "VP", "VPC", "VNB", "VNBC"]


# device strings
# A string is a run of single-finger devices sharing their end pads. Gates of one
# string share a net and are joined by a poly bar below the row; every pad that is
# no rail leaves downwards from a landing pad to the channel.
def string(kind, w, l, x, y, pads, gates, rail=None, rail_y=None, inner=()):
    geometry = mos(kind, w, l)
    pitch = geometry["pitch"]
    pad_left, pad_right = geometry["pad"]
    assert len(set(gates)) == 1 and len(pads) == len(gates) + 1
    points = []
    for i in range(len(gates)):
        place(geometry, x + i * pitch, y)

    # gates
    gate_left, gate_right = geometry["gate"]
    first = x + gate_left
    last = x + (len(gates) - 1) * pitch + gate_right
    for i in range(len(gates)):
        box(POLY, x + i * pitch + gate_left, y - 1.05, x + i * pitch + gate_right, y + geometry["poly_bottom"])
    box(POLY, first, y - 1.05, last, y - 0.75)
    centre = x + (gate_left + gate_right) / 2
    box(POLY, centre - 0.15, y - 1.05, centre + 0.15, y - 0.75)
    square(CONT, centre, y - 0.9, 0.08)
    box(M1, centre - 0.145, y - 1.07, centre + 0.145, y - 0.75)
    points.append((gates[0], centre, y - 0.9))

    # pads
    for i, net in enumerate(pads):
        px1, px2 = x + i * pitch + pad_left, x + i * pitch + pad_right
        middle = (px1 + px2) / 2
        if net == rail:
            box(M1, px1, y + geometry["pad_bottom"], px2, rail_y)
            continue
        if net in inner:
            box(M1, px1, y + geometry["pad_bottom"], px2, y + geometry["pad_bottom"] + 0.6)
            continue
        box(M1, px1, y - 0.55, px2, y + geometry["pad_bottom"] + 0.1)
        if i == 0:
            stub = middle - 0.25
            box(M1, stub - 0.145, y - 0.55, px2, y - 0.26)
        elif i == len(pads) - 1:
            stub = middle + 0.25
            box(M1, px1, y - 0.55, stub + 0.145, y - 0.26)
        else:
            stub = middle
            box(M1, stub - 0.145, y - 0.55, stub + 0.145, y - 0.26)
        points.append((net, stub, y - 0.405))
    width = len(gates) * pitch + 0.3
    return points, width


def fits(points, forbidden):
    return all(abs(x - f) >= 0.45 or track_y[net] - 0.3 >= top for net, x, _ in points for f, top in forbidden)


def fill_row(items, x_start, y, forbidden, connect, gap=1.0):
    """Place items left to right, moving each one on until its stubs clear the forbidden ones."""
    x = x_start
    placed = []
    for item in items:
        while True:
            trial = item["probe"](x)
            if fits(trial, forbidden):
                break
            x += 0.1
        points, width = item["draw"](x, y)
        for net, px, py in points:
            connect(net, px, py)
            placed.append((px, math.inf))
        x += width + gap
    return x, placed


def string_item(kind, w, l, pads, gates, **options):
    def draw(x, y):
        return string(kind, w, l, x, y, pads, gates, **options)

    def probe(x):
        geometry = mos(kind, w, l)
        pad_left, pad_right = geometry["pad"]
        middle = (pad_left + pad_right) / 2
        pitch = geometry["pitch"]
        xs = [(gates[0], x + sum(geometry["gate"]) / 2, 0)]
        for i, net in enumerate(pads):
            if net == options.get("rail") or net in options.get("inner", ()):
                continue
            shift = -0.25 if i == 0 else (0.25 if i == len(pads) - 1 else 0)
            xs.append((net, x + i * pitch + middle + shift, 0))
        return xs

    return {"draw": draw, "probe": probe}


def tap_item(kind, net):
    def draw(x, y):
        if kind == "ptap1":
            geometry = pcell("ptap1", {"w": "0.78u", "l": "0.78u"})
            place(geometry, x, y)
            via1(x + 0.39, y + 0.39)
            return [(net, x + 0.39, y + 0.39)], 0.78
        geometry = pcell("ntap1", {"w": "1u", "l": "1u"})
        place(geometry, x, y)
        box(M1, x + 0.08, y + 0.03, x + 0.92, item_rail[0])
        if net:
            return [(net, x + 0.5, y + 0.5)], 1.0
        return [], 1.0

    def probe(x):
        if kind == "ptap1":
            return [(net, x + 0.39, 0)]
        return [(net, x + 0.5, 0)] if net else []

    return {"draw": draw, "probe": probe}


item_rail = [0.0]


# small NMOS devices, above the array and channel
NMOS_Y = max(ARRAY_TOP, CHANNEL_TOP) + 1.4


def nmos_connect(net, x, y):
    via1(x, y)
    stubs.append((net, x, y, M2))


# A stub keeps clear of every array column that reaches above its track.
forbidden = [(x, top if node in (1, 4) else max(top, track_y[net] + 0.145)) for x, top, net, node in columns]
forbidden += [(s[1], max(s[2], track_y[s[0]]) + 0.3) for s in stubs if s[3] == M2 and s[0] == "VSS"]
nmos_items = [tap_item("ptap1", "VSS")]
for branch in ["1", "2", "5", "16", "40", "feed"]:
    nets = branch_nets(branch)
    nmos_items.append(string_item("nmos", 0.15, 0.13, [nets[2], nets[3]], ["EN"]))
nmos_items.append(tap_item("ptap1", "VSS"))
for branch, gate in [("1", "EN"), ("2", "BR1"), ("5", "BR2"), ("16", "BR3"), ("40", "BR4")]:
    nmos_items.append(string_item("nmos", 0.15, 0.13, [f"s{branch}", "NS"], [gate]))
nmos_items.append(string_item("nmos", 0.15, 0.13, ["sf", "VP"], ["EN"]))
nmos_items.append(tap_item("ptap1", "VSS"))
nmos_items.append(string_item("nmos", 1, 0.13, ["VDD", "dumpm", "DUMP"], ["EN", "EN"], inner=("dumpm",)))
nmos_items.append(string_item("nmos", 0.15, 0.13, ["npc", "VPC"], ["EN"]))
nmos_items.append(string_item("nmos", 1, 1, ["VNB", "VSS", "npc"], ["VNB", "VNB"]))
nmos_items.append(tap_item("ptap1", "VSS"))
nmos_items.append(string_item("nmos", 0.15, 10, ["VNB", "VNBC"], ["VNBC"]))
nmos_items.append(tap_item("ptap1", "VSS"))
nmos_end, _ = fill_row(nmos_items, ARRAY_LEFT + 0.3, NMOS_Y, forbidden, nmos_connect)

# PMOS rows: the lower row feeds a VDD line of its own, tied to the top rail at both ends
PMOS_LOW = NMOS_Y + 2.9
VDD_LINE = (PMOS_LOW + 2.5, PMOS_LOW + 3.0)
PMOS_HIGH = VDD_LINE[1] + 1.4
RAIL_VDD = (PMOS_HIGH + 2.6, PMOS_HIGH + 3.6)


def pmos_connect(net, x, y):
    stack(x, y)
    stubs.append((net, x, y, M4))


low_items = [
    tap_item("ntap1", None),
    string_item("pmos", 1, 10, ["a1", "VDD", "a2", "VDD", "a1"], ["NS"] * 4, rail="VDD", rail_y=VDD_LINE[0] + 0.1),
    tap_item("ntap1", "VDD"),
    string_item("pmos", 0.5, 1, ["NS", "VDD", "VP"], ["EN", "EN"], rail="VDD", rail_y=VDD_LINE[0] + 0.1),
    string_item("pmos", 0.5, 1, ["VDD", "VPC"], ["EN"], rail="VDD", rail_y=VDD_LINE[0] + 0.1),
    tap_item("ntap1", None),
]
item_rail[0] = VDD_LINE[0] + 0.1
low_end, low_stubs = fill_row(low_items, ARRAY_LEFT + 1.4, PMOS_LOW, [], pmos_connect)

high_items = [
    tap_item("ntap1", None),
    string_item("pmos", 2, 1, ["a1", "NS", "a1", "NS", "a1"], ["VPC"] * 4),
    string_item("pmos", 2, 1, ["a2", "IG", "a2", "IG", "a2"], ["VPC"] * 4),
    tap_item("ntap1", None),
    string_item("pmos", 1, 4, ["VNBC", "VDD", "VP", "VDD"], ["VP"] * 3, rail="VDD", rail_y=RAIL_VDD[0] + 0.1),
    string_item("pmos", 0.15, 10, ["VPC", "ppc2", "VDD"], ["VPC"] * 2, rail="VDD", rail_y=RAIL_VDD[0] + 0.1,
                inner=("ppc2",)),
    tap_item("ntap1", None),
]
for branch, gate in [("2", "BR1"), ("5", "BR2"), ("16", "BR3"), ("40", "BR4")]:
    high_items.insert(-1, string_item("pmos", 0.3, 0.5, [f"s{branch}", "DUMP"], [gate]))
item_rail[0] = RAIL_VDD[0] + 0.1
high_end, _ = fill_row(high_items, ARRAY_LEFT + 1.4, PMOS_HIGH, low_stubs, pmos_connect)

RIGHT = max(ARRAY_RIGHT, nmos_end, low_end, high_end) + 1.0
LEFT = ARRAY_LEFT

# VDD line and its links to the top rail
box(M1, LEFT + 0.2, VDD_LINE[0], RIGHT - 0.2, VDD_LINE[1])
box(M1, LEFT + 0.2, VDD_LINE[0], LEFT + 0.8, RAIL_VDD[1])
box(M1, RIGHT - 0.8, VDD_LINE[0], RIGHT - 0.2, RAIL_VDD[1])
box(NWELL, LEFT, PMOS_LOW - 0.5, RIGHT, RAIL_VDD[1])

# rails
for (y1, y2), net in ((RAIL_VSS, "VSS"), (RAIL_VDD, "VDD")):
    box(M1, LEFT, y1, RIGHT, y2)
    box(M2, LEFT, y1, RIGHT, y2)
    x = LEFT + 0.4
    while x < RIGHT - 0.4:
        via1(x, (y1 + y2) / 2)
        x += 1.0
    label(net, M2PIN, LEFT + 1.0, (y1 + y2) / 2)


# stubs and channel tracks
def draw_stubs():
    reach = {}
    for net, x, y, metal in stubs:
        ty = track_y[net]
        box(metal, x - WIRE / 2, min(y, ty) - 0.145, x + WIRE / 2, max(y, ty) + 0.145)
        (via2 if metal == M2 else via3)(x, ty)
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))
    for net, (low, high) in reach.items():
        assert net in WIDE_NETS or high + 0.31 <= NARROW_REACH, (net, high)
        if net in PORTS:
            low = LEFT
        ty = track_y[net]
        box(M3, low - 0.2 if low > LEFT else LEFT, ty - WIRE / 2, high + 0.2, ty + WIRE / 2)
        if net in PORTS:
            label(net, M3PIN, LEFT + 0.3, ty)
    missing = [n for n in CHANNEL_NETS if n not in reach]
    assert not missing, missing


def check_stubs():
    for metal in (M2, M4):
        segments = []
        for net, x, y, layer_index in stubs:
            if layer_index != metal:
                continue
            ty = track_y[net]
            segments.append((net, x, min(y, ty) - 0.3, max(y, ty) + 0.3))
        for i, a in enumerate(segments):
            for b in segments[i + 1:]:
                if a[0] != b[0] and abs(a[1] - b[1]) < 0.43 and a[2] < b[3] and b[2] < a[3]:
                    raise SystemExit(f"stub clash {a} {b}")


check_stubs()
draw_stubs()

# origin at the lower left corner
top.transform(pya.Trans(um(-LEFT), 0))
os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/hpf_splitter.gds")
print("hpf_splitter", round(RIGHT - LEFT, 2), "x", round(RAIL_VDD[1] - RAIL_VSS[0], 2), "um")
for net in PORTS:
    print(net, "Metal3", 0.3, round(track_y[net], 3))
for net, rail in (("VSS", RAIL_VSS), ("VDD", RAIL_VDD)):
    print(net, "Metal2", 1.0, round(sum(rail) / 2, 3))
