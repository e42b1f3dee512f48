# hpf_pseudores layout: run from the project root with klayout -zz -r layout/pseudores.py
import os

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("hpf_pseudores")

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
NWELL = layout.layer(31, 0)
TEXT = layout.layer(63, 0)
METAL = [None, layout.layer(8, 0), layout.layer(10, 0), layout.layer(30, 0),
         layout.layer(50, 0), layout.layer(67, 0)]
PIN = [None, layout.layer(8, 2), layout.layer(10, 2), layout.layer(30, 2)]
VIA = [None, layout.layer(19, 0), layout.layer(29, 0), layout.layer(49, 0), layout.layer(66, 0)]
TOPVIA1 = layout.layer(125, 0)
TOPMETAL1 = layout.layer(126, 0)


def nm(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.Box(nm(x1), nm(y1), nm(x2), nm(y2)))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, bottom, upper, flat=False, pads=None):
    # pads of 0.3 x 0.5 meet the 0.144 um2 minimum area on Metal2 to Metal5
    half_x, half_y = (0.25, 0.15) if flat else (0.15, 0.25)
    for level in range(bottom, upper):
        square(VIA[level], x, y, 0.19)
    for level in pads or range(bottom, upper + 1):
        box(METAL[level], x - half_x, y - half_y, x + half_x, y + half_y)


def gate_contact(x, y):
    square(CONT, x, y, 0.16)


def label(name, level, x, y):
    top.shapes(PIN[level]).insert(pya.Text(name, nm(x), nm(y)))
    top.shapes(TEXT).insert(pya.Text(name, nm(x), nm(y)))


# array geometry
PITCH = 5.44
FINGER = 5.74
GAP = 0.4
ROW_PITCH = 2.2
FIRST_ROW = 2.2
ROWS = 8
STACK_ROWS = (3, 4)
LEFT_STRIP = (0.0, 0.78)
RIGHT_STRIP = (71.2, 71.98)
WIDTH = RIGHT_STRIP[1]
VB_BUS = 2.15
VG_BUS = 3.15
IG_BUS = 67.15
MIDDLE_WIDTH = 4 * FINGER + 2 * (0.3 + 4 * PITCH) + 5 * GAP
CENTER = 1.4 + MIDDLE_WIDTH / 2

vb_rail_ends = {}
ig_rail_ends = {}


def finger_params(fingers):
    return {"w": "%.2fu" % (0.15 * fingers), "l": "5u", "ng": str(fingers)}


def row_y(row):
    return FIRST_ROW + ROW_PITCH * row


def source_strip(x, y):
    box(METAL[1], x - 0.105, y + 0.005, x + 0.105, y + 0.9)
    square(VIA[1], x, y + 0.7, 0.19)


def drain_strip(x, y):
    box(METAL[1], x - 0.105, y + 0.005, x + 0.105, y + 1.45)
    square(VIA[1], x, y + 1.25, 0.19)


def replica(x, y, fingers, row):
    place("nmos", finger_params(fingers), x, y)
    for pad in range(fingers + 1):
        center = x + PITCH * pad + 0.15
        if pad % 2 == 0:
            source_strip(center, y)
            vb_rail_ends.setdefault(row, []).append(center)
        else:
            drain_strip(center, y)
            ig_rail_ends.setdefault(row, []).append(center)
    return [x + 0.37 + PITCH * finger + 2.5 for finger in range(fingers)]


def dummy(x, y, side):
    # gate, source and drain all on VSS, so LVS drops it
    place("nmos", finger_params(1), x, y)
    if side == "left":
        box(METAL[1], LEFT_STRIP[1] - 0.3, y + 0.02, x + 5.67, y + 0.28)
    else:
        box(METAL[1], x + 0.07, y + 0.02, RIGHT_STRIP[0] + 0.3, y + 0.28)
    center = x + 2.87
    box(POLY, center - 0.3, y + 0.3, center + 0.3, y + 0.8)
    gate_contact(center, y + 0.58)
    box(METAL[1], center - 0.13, y + 0.02, center + 0.13, y + 0.71)


def gate_line(y, gates, segments):
    for gate in gates:
        gate_contact(gate, y - 0.32)
    for start, end in segments:
        box(METAL[1], start, y - 0.45, end, y - 0.19)


# replica rows with the stack in the middle two
for row in range(ROWS):
    y = row_y(row)
    if row in STACK_ROWS:
        x = 1.4
        dummy(x, y, "left")
        x += FINGER + GAP
        gates = replica(x, y, 4, row)
        x += 0.3 + 4 * PITCH + GAP
        first_stack = x
        place("nmos", finger_params(1), x, y)
        second_stack = x + FINGER + GAP
        place("nmos", finger_params(1), second_stack, y)
        gates += [first_stack + 2.87, second_stack + 2.87]
        x = second_stack + FINGER + GAP
        right_gates = replica(x, y, 4, row)
        gates += right_gates
        dummy(x + 0.3 + 4 * PITCH + GAP, y, "right")
        poly_start = 1.4 + FINGER + GAP + 0.37
        # the gate strap breaks where m2 climbs from the lower stack row to the upper one
        link = second_stack + 5.59
        gate_line(y, gates, [(VG_BUS - 0.25, link - 0.38), (link + 0.47, right_gates[-1] + 0.2)])
    else:
        x = CENTER - (2 * FINGER + 0.3 + 10 * PITCH + 2 * GAP) / 2
        dummy(x, y, "left")
        x += FINGER + GAP
        poly_start = x + 0.37
        gates = replica(x, y, 10, row)
        dummy(x + 0.3 + 10 * PITCH + GAP, y, "right")
        gate_line(y, gates, [(VG_BUS - 0.25, gates[-1] + 0.2)])
    box(POLY, poly_start, y - 0.5, gates[-1] + 2.5, y - 0.105)

    # rails
    box(METAL[2], VB_BUS - 0.25, y + 0.55, max(vb_rail_ends[row]) + 0.2, y + 0.85)
    box(METAL[2], min(ig_rail_ends[row]) - 0.2, y + 1.1, IG_BUS + 0.25, y + 1.4)
    square(VIA[2], VB_BUS, y + 0.7, 0.19)
    square(VIA[2], IG_BUS, y + 1.25, 0.19)
    stack(VG_BUS, y - 0.32, 1, 3, flat=True, pads=[2])

# stack chain, VA to VB
# r1 and r2 sit in the lower stack row, r4 and r3 above them, so m1 and m3 are short
# bridges and only m2 crosses between rows.
lower = row_y(STACK_ROWS[0])
upper = row_y(STACK_ROWS[1])
for y in (lower, upper):
    box(METAL[1], first_stack + 5.51, y + 0.02, second_stack + 0.23, y + 0.28)
box(METAL[1], link - 0.105, lower + 0.02, link + 0.105, upper + 0.28)
source_strip(first_stack + 0.15, upper)
box(METAL[1], first_stack + 0.045, lower + 0.005, first_stack + 0.255, lower + 0.5)
stack(first_stack + 0.15, lower + 0.15, 1, 3, flat=True, pads=[2])
box(METAL[3], first_stack, 0.0, first_stack + 0.3, lower + 0.3)
label("VA", 3, first_stack + 0.15, 0.3)

# vertical buses
top_row = row_y(ROWS - 1)
TIE_Y = top_row + 2.0
DEVICE_Y = TIE_Y + 1.6
box(METAL[3], VB_BUS - 0.15, 0.0, VB_BUS + 0.15, top_row + 0.85)
box(METAL[3], VG_BUS - 0.15, 0.0, VG_BUS + 0.15, DEVICE_Y + 0.3)
box(METAL[3], IG_BUS - 0.15, 0.0, IG_BUS + 0.15, DEVICE_Y + 1.05)
label("VB", 3, VB_BUS, 0.3)
label("VG", 3, VG_BUS, 0.3)
label("IG", 3, IG_BUS, 0.3)

# substrate ties
box(METAL[1], 0.0, 0.0, WIDTH, 0.9)
box(METAL[1], LEFT_STRIP[0], 0.0, LEFT_STRIP[1], TIE_Y + 0.69)
box(METAL[1], RIGHT_STRIP[0], 0.0, RIGHT_STRIP[1], TIE_Y + 0.69)
box(METAL[1], 0.0, TIE_Y + 0.09, WIDTH, TIE_Y + 0.69)
tie = {"w": "0.78u", "l": "0.78u"}
for step in range(12):
    place("ptap1", tie, 0.6 + 6.0 * step, 0.06)
    place("ptap1", tie, 0.6 + 6.0 * step, TIE_Y)
for step in range(4):
    for x in (LEFT_STRIP[0], RIGHT_STRIP[0]):
        place("ptap1", tie, x, 4.0 + 4.4 * step)
label("VSS", 1, 0.4, 0.45)

# gate follower and its bias
y = DEVICE_Y
bias = 6.0
place("nmos", {"w": "3u", "l": "1u", "ng": "3"}, bias, y)
for pad in (0, 2):
    box(METAL[1], bias + 0.07 + 1.38 * pad, TIE_Y + 0.5, bias + 0.23 + 1.38 * pad, y + 0.5)
for pad in (1, 3):
    center = bias + 0.15 + 1.38 * pad
    box(METAL[1], center - 0.105, y + 0.005, center + 0.105, y + 0.295)
    square(VIA[1], center, y + 0.15, 0.19)
box(POLY, bias + 0.34, y + 1.1, bias + 4.1, y + 1.7)
gate_contact(bias + 0.84, y + 1.45)
stack(bias + 0.84, y + 1.45, 1, 3)
box(METAL[3], bias + 0.69, y + 1.45, bias + 0.99, y + 3.4)
label("VNB", 3, bias + 0.84, y + 3.2)

follower = 60.0
place("nmos", {"w": "0.5u", "l": "10u", "ng": "1"}, follower, y)
box(METAL[1], follower + 0.045, y + 0.005, follower + 0.255, y + 0.295)
square(VIA[1], follower + 0.15, y + 0.15, 0.19)
box(METAL[1], follower + 10.45, y + 0.3, follower + 10.61, y + 2.8)
box(POLY, IG_BUS - 0.3, y + 0.6, IG_BUS + 0.3, y + 1.0)
gate_contact(IG_BUS, y + 0.8)
box(METAL[1], IG_BUS - 0.145, y + 0.6, IG_BUS + 0.145, y + 1.0)
stack(IG_BUS, y + 0.8, 1, 3)

# power-down devices
small = {"w": "0.3u", "l": "0.5u", "ng": "1"}
holder = 12.0
inverter = 14.5
pullup = 17.5
place("nmos", small, holder, y)
place("nmos", small, inverter, y)
place("pmos", small, pullup, y)
for x in (holder, inverter):
    box(METAL[1], x + 0.07, TIE_Y + 0.5, x + 0.23, y + 0.1)
box(METAL[1], holder + 0.925, y + 0.005, holder + 1.135, y + 0.5)
square(VIA[1], holder + 1.03, y + 0.15, 0.19)
for x in (holder, inverter, pullup):
    box(POLY, x + 0.34, y + 0.3, x + 0.84, y + 0.9)
    gate_contact(x + 0.59, y + 0.68)
box(METAL[1], holder + 0.485, y + 0.55, holder + 0.695, y + 2.0)
square(VIA[1], holder + 0.59, y + 1.85, 0.19)
for x in (inverter, pullup):
    box(METAL[1], x + 0.485, y + 0.55, x + 0.695, y + 1.25)
    square(VIA[1], x + 0.59, y + 1.05, 0.19)
    box(METAL[1], x + 0.925, y + 0.005, x + 1.135, y + 2.0)
    square(VIA[1], x + 1.03, y + 1.85, 0.19)
box(METAL[2], holder + 0.44, y + 1.7, pullup + 1.18, y + 2.0)
box(METAL[2], inverter + 0.44, y + 0.9, pullup + 0.74, y + 1.2)
box(METAL[1], pullup + 0.07, y + 0.3, pullup + 0.23, y + 2.8)
enable = (inverter + pullup) / 2 + 0.5
square(VIA[2], enable, y + 1.05, 0.19)
box(METAL[3], enable - 0.15, y + 0.9, enable + 0.15, y + 3.4)
label("EN", 3, enable, y + 3.2)

well = pullup + 2.2
place("ntap1", {"w": "1u", "l": "1u"}, well, y)
box(METAL[1], well + 0.08, y + 0.5, well + 0.92, y + 2.8)
# NWell stays under 3 um tall, so the deck derives no nBuLay of its own that would
# notch the ntap1's (NBL.a).
box(NWELL, pullup - 0.31, y - 0.31, well + 1.24, y + 1.5)

# gate line
box(METAL[2], VG_BUS - 0.15, y, follower + 0.3, y + 0.3)
square(VIA[2], VG_BUS, y + 0.15, 0.19)

# supply
box(METAL[1], 0.0, y + 2.6, WIDTH, y + 3.4)
label("VDD", 1, 0.4, y + 3.0)

# gate loop capacitor
# The cmim sits over the array with its Metal5 bottom plate on VSS, which also screens
# the gate line from IG on TopMetal1.
CAP_X = 40.0
CAP_Y = 0.8
place("cmim", {"w": "20u", "l": "20u"}, CAP_X, CAP_Y)
for x in (CAP_X + 6.0, CAP_X + 12.0):
    stack(x, 0.45, 1, 5)
plate = CAP_Y + 10.0
box(TOPMETAL1, CAP_X + 19.0, plate - 0.82, IG_BUS + 0.82, plate + 0.82)
square(TOPVIA1, IG_BUS, plate, 0.42)
square(METAL[5], IG_BUS, plate, 0.62)
stack(IG_BUS, plate, 3, 4)
square(VIA[4], IG_BUS, plate, 0.19)

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/hpf_pseudores.gds")
print("hpf_pseudores", top.bbox().width() / 1000, "x", top.bbox().height() / 1000)
