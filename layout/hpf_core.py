# hpf_core layout: klayout -zz -r layout/hpf_core.py
import os
import runpy

import pya

for script in ("splitter", "pseudores", "ota"):
    runpy.run_path(f"layout/{script}.py")

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("hpf_core")

M1, M1PIN, VIA1 = layout.layer(8, 0), layout.layer(8, 2), layout.layer(19, 0)
M2, M2PIN, VIA2 = layout.layer(10, 0), layout.layer(10, 2), layout.layer(29, 0)
M3, M3PIN, VIA3 = layout.layer(30, 0), layout.layer(30, 2), layout.layer(49, 0)
M4, TEXT = layout.layer(50, 0), layout.layer(63, 0)
METAL = [None, M1, M2, M3, M4]
VIA = [None, VIA1, VIA2, VIA3]
WIRE = 0.22


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def hline(layer, x1, x2, y, width=WIRE):
    box(layer, min(x1, x2) - 0.145, y - width / 2, max(x1, x2) + 0.145, y + width / 2)


def vline(layer, x, y1, y2, width=WIRE):
    box(layer, x - width / 2, min(y1, y2) - 0.145, x + width / 2, max(y1, y2) + 0.145)


def stack(x, y, low, high, along="x"):
    # pads between two vias are 0.5 um long to meet the 0.144 um2 minimum area
    for level in range(low, high):
        box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low, high + 1):
        if low < level < high:
            dx, dy = (0.25, 0.145) if along == "x" else (0.145, 0.25)
        else:
            dx = dy = 0.145
        box(METAL[level], x - dx, y - dy, x + dx, y + dy)


def label(net, pin, x, y):
    top.shapes(pin).insert(pya.Text(net, um(x), um(y)))
    top.shapes(TEXT).insert(pya.Text(net, um(x), um(y)))


# blocks
# Each block is copied into its own cell, so that device cells of equal name in two
# block files never merge.
def place(name, trans):
    source = pya.Layout()
    source.read(f"build/layout/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    ports = {}
    for shape in source.cell(name).shapes(source.layer(63, 0)).each():
        ports[shape.text.string] = trans * pya.DPoint(shape.text.x / 1000, shape.text.y / 1000)
    return cell, ports


SPLIT_Y = 26.6
OTA_X, OTA_Y = 51.3, SPLIT_Y + 2.0
FOLLOWER_X, FOLLOWER_Y = 68.3, OTA_Y + 46.0 + 4.4
RIGHT = FOLLOWER_X + 13.9

# The pseudo-resistor is mirrored, so that VB leaves below the follower. The OTA lies on
# its side in the splitter's empty lower right corner, bias ports towards the channel.
_, res_ports = place("hpf_pseudores", pya.DTrans(pya.DTrans.M90, 72.01, 0))
split, split_ports = place("hpf_splitter", pya.DTrans(pya.DVector(0, SPLIT_Y)))
_, ota_ports = place("hpf_ota", pya.DTrans(pya.DTrans.M45, OTA_X, OTA_Y))
_, follower_ports = place("hpf_follower", pya.DTrans(pya.DTrans.R90, RIGHT, FOLLOWER_Y))
SPLIT_TOP = SPLIT_Y + split.dbbox().top


def stub_x(layer, net, left):
    """x of the splitter's first stub at or right of left that ends on the net's channel track."""
    bottom = um(split_ports[net].y - SPLIT_Y - 0.145)
    found = sorted(shape.bbox().center().x for shape in split.shapes(layer).each()
                   if shape.bbox().bottom == bottom and shape.bbox().left >= um(left))
    return found[0] / 1000


def track(net):
    return split_ports[net].y


# levels
OTA_TOP = OTA_Y + 46.0
UNDER = SPLIT_Y + 1.5                # below the OTA, above the splitter's VSS rail
SOUTH = (25.2, 25.95)                # between the pseudo-resistor and the splitter
ZONE = {net: OTA_TOP + 1.0 + 0.55 * i for i, net in enumerate(["EN", "VNBC", "VPC", "VP", "VNB"])}
PORT_VIA = OTA_TOP + 0.45
FOLLOWER_VIA = FOLLOWER_Y - 0.45

# VSS rails and the right strap
box(M1, 71.5, 0, RIGHT, 0.9)
box(M1, RIGHT - 0.6, 0, RIGHT, FOLLOWER_Y + 18.4)
box(M2, 67.5, SPLIT_Y, RIGHT, SPLIT_Y + 1.0)
for y in (0.25, 0.75):
    stack(RIGHT - 0.3, SPLIT_Y + y, 1, 2)
box(M1, OTA_X, SPLIT_Y + 0.5, OTA_X + 0.6, OTA_Y + 0.3)

# VDD from the pseudo-resistor through the OTA and follower to the top rail
box(M1, 71.5, 23.8, OTA_X + 29.6, 24.6)
box(M1, OTA_X + 28.6, 23.8, OTA_X + 29.6, OTA_Y + 0.5)
band = (OTA_TOP + 0.9, OTA_TOP + 1.3)
box(M1, FOLLOWER_X + 0.3, band[0], OTA_X + 29.6, band[1])
box(M1, OTA_X + 28.6, OTA_TOP - 0.5, OTA_X + 29.6, band[1])
box(M1, FOLLOWER_X + 0.3, band[0], FOLLOWER_X + 1.3, FOLLOWER_Y + 0.5)

# The splitter's NMOS row reaches past the follower's left edge above it, so VDD climbs
# to the top rail along the core's right edge.
jog = (FOLLOWER_Y + 18.9, FOLLOWER_Y + 19.7)
box(M1, FOLLOWER_X + 0.3, FOLLOWER_Y + 18.0, FOLLOWER_X + 1.3, jog[1])
box(M1, FOLLOWER_X + 0.3, jog[0], RIGHT - 0.3, jog[1])
box(M1, RIGHT - 1.3, jog[0], RIGHT - 0.3, SPLIT_TOP)
for layer in (M1, M2):
    box(layer, 67.5, SPLIT_TOP - 1.0, RIGHT - 0.3, SPLIT_TOP)


# OTA bias ports on its top edge, each from Metal1 or Metal2 up to its zone line
def ota_top(net, metal):
    x = ota_ports[net].x
    if metal == 1:
        vline(M1, x, OTA_TOP - 0.3, PORT_VIA, 0.26)
        stack(x, PORT_VIA, 1, 2)
        vline(M2, x, PORT_VIA, ZONE[net])
    else:
        vline(M2, x, OTA_TOP - 0.3, ZONE[net], 0.29)
    stack(x, ZONE[net], 2, 3)
    return x


# bias lines
# Every line drops from a column where the splitter already has a stub on that net's track.
# M4 risers
for net in ("VP", "VPC"):
    x = stub_x(M4, net, 50.3)
    vline(M4, x, ZONE[net], track(net))
    stack(x, ZONE[net], 3, 4)
    hline(M3, x, ota_top(net, 1), ZONE[net])

# M2 riser
x = stub_x(M2, "VNBC", 50.3)
vline(M2, x, ZONE["VNBC"], track("VNBC"))
stack(x, ZONE["VNBC"], 2, 3)
hline(M3, x, ota_top("VNBC", 1), ZONE["VNBC"])

# EN to the OTA, over the follower and down to the pseudo-resistor
en_x = stub_x(M4, "EN", 50.3)
vline(M4, en_x, SOUTH[0], track("EN"))
stack(en_x, ZONE["EN"], 3, 4)
en_follower = follower_ports["EN"].x
hline(M3, en_x, en_follower, ZONE["EN"])
ota_top("EN", 2)
stack(en_follower, ZONE["EN"], 3, 4)
vline(M4, en_follower, ZONE["EN"], FOLLOWER_Y + 17.9)
stack(en_follower, FOLLOWER_Y + 17.9, 2, 4, along="y")
stack(en_x, SOUTH[0], 2, 4)
en_res = res_ports["EN"].x
hline(M2, en_x, en_res, SOUTH[0])
stack(en_res, SOUTH[0], 2, 3)
vline(M3, en_res, 24.3, SOUTH[0], 0.3)

# VNB to the follower, the pseudo-resistor and under the OTA
# The splitter's VNB stubs all lie over the array, so we run its track on to a riser
# between the array and the OTA.
vnb_x = 50.51
hline(M3, stub_x(M2, "VNB", 0), vnb_x, track("VNB"))
box(VIA2, vnb_x - 0.095, track("VNB") - 0.095, vnb_x + 0.095, track("VNB") + 0.095)
vline(M2, vnb_x, UNDER, track("VNB"))
stack(vnb_x, ZONE["VNB"], 2, 3)
vnb_follower = follower_ports["VNB"].x
hline(M3, vnb_x, vnb_follower, ZONE["VNB"])
stack(vnb_follower, ZONE["VNB"], 2, 3)
vline(M2, vnb_follower, ZONE["VNB"], FOLLOWER_VIA)
stack(vnb_follower, FOLLOWER_VIA, 1, 2)
vline(M1, vnb_follower, FOLLOWER_VIA, FOLLOWER_Y + 0.3, 0.26)
vnb_res = res_ports["VNB"].x
stack(vnb_res, ZONE["VNB"], 3, 4)
vline(M4, vnb_res, 24.3, ZONE["VNB"])
stack(vnb_res, 24.3, 3, 4)
stack(vnb_x, UNDER, 2, 3)
vnb_ota = ota_ports["VNB"].x
hline(M3, vnb_x, vnb_ota, UNDER)
stack(vnb_ota, UNDER, 1, 3)
vline(M1, vnb_ota, UNDER, OTA_Y + 0.3, 0.26)

# IG over the splitter's left side
ig_res = res_ports["IG"].x
ig_x = stub_x(M4, "IG", 0)
vline(M3, ig_res, 22.0, SOUTH[0], 0.3)
hline(M3, ig_res, ig_x, SOUTH[0])
stack(ig_x, SOUTH[0], 3, 4)
vline(M4, ig_x, SOUTH[0], track("IG"))

# VB over the OTA's VDD rail
vb_res = res_ports["VB"].x
vb_follower = follower_ports["VB"].x
vline(M3, vb_res, 18.0, SOUTH[0], 0.3)
stack(vb_res, SOUTH[0], 2, 3)
hline(M2, vb_res, vb_follower, SOUTH[0])
stack(vb_follower, SOUTH[0], 2, 4)
vline(M4, vb_follower, SOUTH[0], FOLLOWER_VIA)
stack(vb_follower, FOLLOWER_VIA, 2, 4)
vline(M2, vb_follower, FOLLOWER_VIA, FOLLOWER_Y + 0.3, 0.29)

# GF from the OTA output to the follower gate
gate = follower_ports["G"].x
out_y = OTA_Y + 40.65
stack(gate, out_y, 3, 4)
vline(M4, gate, out_y, FOLLOWER_VIA)
stack(gate, FOLLOWER_VIA, 1, 4)
vline(M1, gate, FOLLOWER_VIA, FOLLOWER_Y + 0.3, 0.26)

# VCM and VFB leave on the right and bottom edges
inp = ota_ports["INP"].x
vline(M1, inp, UNDER, OTA_Y + 0.3, 0.26)
stack(inp, UNDER, 1, 3)
vline(M3, inp, SOUTH[1], UNDER)
stack(inp, SOUTH[1], 2, 3)
hline(M2, inp, RIGHT - 0.145, SOUTH[1])
inn = ota_ports["INN"].x
vline(M2, inn, UNDER, OTA_Y + 0.3, 0.29)
stack(inn, UNDER, 2, 3)
vline(M3, inn, 0.145, UNDER)

# ports and probed nets
for net in ("IREF", "EN", "BR1", "BR2", "BR3", "BR4", "VNB"):
    y = track(net)
    box(M3, 0, y - 0.11, 0.6, y + 0.11)
    label(net, M3PIN, 0.3, y)
for net, x in (("VA", res_ports["VA"].x), ("VB", vb_res), ("VG", res_ports["VG"].x), ("VFB", inn)):
    box(M3, x - 0.15, 0, x + 0.15, 0.6)
    label(net, M3PIN, x, 0.3)
label("VCM", M2PIN, RIGHT - 0.2, SOUTH[1])
label("VSS", M1PIN, 76.0, 0.45)
label("VDD", M2PIN, 68.5, SPLIT_TOP - 0.5)
box(M3, 20.0, track("VN") - 0.11, 20.6, track("VN") + 0.11)
label("VN", M3PIN, 20.3, track("VN"))
label("IG", M3PIN, 8.0, SOUTH[0])
label("VP", M3PIN, 66.0, ZONE["VP"])
label("VPC", M3PIN, 62.5, ZONE["VPC"])
label("VNBC", M3PIN, 57.3, ZONE["VNBC"])
label("GF", M3PIN, gate, FOLLOWER_VIA)

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/hpf_core.gds")
size = top.dbbox()
print("hpf_core", round(size.width(), 2), "x", round(size.height(), 2), "um")
