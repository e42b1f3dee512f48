# Layout of hpf_ota and hpf_follower, run with klayout -zz -r layout/ota.py
import os
import pya

ly = pya.Layout()
ly.technology_name = "sg13g2"

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "m1pin": (8, 2), "via1": (19, 0),
    "m2": (10, 0), "m2pin": (10, 2), "via2": (29, 0),
    "m3": (30, 0), "m3pin": (30, 2), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "text": (63, 0),
}
LAYER = {name: ly.layer(*pair) for name, pair in LAYER.items()}


def um(value):
    return int(round(value * 1000))


class Block:
    def __init__(self, name):
        self.cell = ly.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(LAYER[layer]).insert(
            pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def hline(self, layer, x1, x2, y, width=0.29):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=0.29):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square("m1", x, y, 0.31)
        self.square("via1", x, y, 0.19)
        self.square("m2", x, y, 0.29)

    def via2(self, x, y):
        self.square("m2", x, y, 0.29)
        self.square("via2", x, y, 0.19)
        self.square("m3", x, y, 0.29)

    def via3(self, x, y):
        self.square("m3", x, y, 0.29)
        self.square("via3", x, y, 0.19)
        self.square("m4", x, y, 0.29)

    def via4(self, x, y):
        self.square("m4", x, y, 0.29)
        self.square("via4", x, y, 0.19)
        self.square("m5", x, y, 0.29)

    def label(self, name, layer, x, y):
        self.cell.shapes(LAYER[layer + "pin"]).insert(pya.Text(name, um(x), um(y)))
        self.cell.shapes(LAYER["text"]).insert(pya.Text(name, um(x), um(y)))

    def pcell(self, kind, params, x, y):
        sub = ly.create_cell(kind, "SG13_dev", params)
        self.cell.insert(pya.CellInstArray(sub.cell_index(), pya.Trans(um(x), um(y))))
        return sub

    def mos(self, kind, w, l, ng, x, y):
        params = {"w": "%gu" % round(w * ng, 4), "l": "%gu" % l, "ng": str(ng)}
        return Device(self, self.pcell(kind, params, x, y), x, y)

    def tap(self, kind, w, l, x, y):
        self.pcell(kind, {"w": "%gu" % w, "l": "%gu" % l}, x, y)


def spans(cell, layer):
    found = set()
    for shape in cell.shapes(LAYER[layer]).each():
        box = shape.bbox()
        found.add((box.left, box.bottom, box.right, box.top))
    return sorted(found)


class Device:
    """One PCell with its strips and fingers in block coordinates."""

    def __init__(self, block, cell, x, y):
        self.block = block
        self.strips = [((b[0] + b[2]) / 2000 + x) for b in spans(cell, "m1")]
        fingers = spans(cell, "poly")
        self.fingers = [(b[0] / 1000 + x, b[2] / 1000 + x) for b in fingers]
        self.poly = (fingers[0][1] / 1000 + y, fingers[0][3] / 1000 + y)
        activ = cell.bbox_per_layer(LAYER["activ"])
        self.left, self.right = activ.left / 1000 + x, activ.right / 1000 + x
        self.bottom, self.top = activ.bottom / 1000 + y, activ.top / 1000 + y
        metal = cell.bbox_per_layer(LAYER["m1"])
        self.metal = (metal.bottom / 1000 + y, metal.top / 1000 + y)

    def gate(self, side, fingers=None):
        """Poly bar and contacts along one side; returns the Metal1 bar's y centre."""
        fingers = range(len(self.fingers)) if fingers is None else fingers
        edge, sign = (self.top, 1) if side == "top" else (self.bottom, -1)
        bar = sorted([edge + sign * 0.10, edge + sign * 0.50])
        contact = edge + sign * 0.34
        block = self.block
        for group in runs(list(fingers)):
            centres = [sum(self.fingers[i]) / 2 for i in group]
            x1 = min(self.fingers[group[0]][0], centres[0] - 0.15)
            x2 = max(self.fingers[group[-1]][1], centres[-1] + 0.15)
            block.box("poly", x1, bar[0], x2, bar[1])
            for xc in centres:
                block.square("cont", xc, contact, 0.16)
            x1, x2 = centres[0] - 0.13, centres[-1] + 0.13
            if x2 - x1 < 0.4:
                x1, x2 = x1 - 0.07, x2 + 0.07
            block.box("m1", x1, contact - 0.13, x2, contact + 0.13)
        return contact

    def via(self, index, y):
        """Via1 on a strip at height y, the strip's Metal1 stretched to reach it."""
        x = self.strips[index]
        self.reach(index, y)
        self.block.via1(x, y)
        return x

    def reach(self, index, y):
        x = self.strips[index]
        low, high = self.metal
        if y < low:
            self.block.vline("m1", x, y, low + 0.1, 0.16)
        elif y > high:
            self.block.vline("m1", x, high - 0.1, y, 0.16)
        return x


def runs(indices):
    groups = []
    for index in indices:
        if groups and index == groups[-1][-1] + 1:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def follower():
    block = Block("hpf_follower")
    width = 18.4

    # supply rails and ties
    block.box("m1", 0, 0, width, 0.6)
    block.tap("ptap1", width - 0.6, 0.5, 0.3, 0.05)
    block.tap("ntap1", width - 0.6, 1.0, 0.3, 12.6)
    block.box("m1", 0, 12.6, width, 13.6)
    block.box("nwell", 0, 9.9, width, 13.9)

    # sink, 11 fingers of VNB
    sink = block.mos("nmos", 1.0, 1.0, 11, 0.5, 1.5)
    vnb = sink.gate("top")
    block.box("m1", 0, vnb - 0.13, sum(sink.fingers[0]) / 2, vnb + 0.13)
    for index in range(0, 12, 2):
        sink.reach(index, 0.3)
    vb_sink = sink.bottom + 0.5
    for index in range(1, 12, 2):
        sink.via(index, vb_sink)

    # source follower
    source = block.mos("nmos", 5.0, 0.5, 4, 0.5, 3.6)
    g = source.gate("top")
    block.box("m1", 0, g - 0.13, sum(source.fingers[0]) / 2, g + 0.13)
    vb_source = source.bottom + 0.4
    drain_low = source.top - 0.4
    for index in (1, 3):
        source.via(index, vb_source)
    for index in (0, 2, 4):
        source.via(index, drain_low)

    # enable inverter, NMOS beside the sink and PMOS above it
    invn = block.mos("nmos", 0.15, 0.13, 1, 16.9, 1.85)
    en_low = invn.gate("top")
    invn.reach(1, 0.3)
    enb_low = invn.bottom - 0.55
    invn.via(0, enb_low)
    invp = block.mos("pmos", 0.15, 0.13, 1, 16.9, 11.3)
    en_high = invp.gate("bot")
    invp.reach(0, 12.8)
    enb_high = invp.top + 0.2
    invp.via(1, enb_high)

    # drain header
    header = block.mos("pmos", 0.5, 0.5, 1, 1.0, 11.3)
    enb_gate = header.gate("bot")
    header.reach(0, 12.8)
    drain_high = header.bottom + 0.25
    header.via(1, drain_high)

    # VB: both tracks to the right edge
    block.hline("m2", 0, sink.strips[11], vb_sink)
    block.hline("m2", source.strips[1], 5.6, vb_source)
    block.vline("m3", 5.6, vb_sink, vb_source)
    block.via2(5.6, vb_sink)
    block.via2(5.6, vb_source)

    # drain from the source up to the header
    x_drain = header.strips[1]
    block.hline("m2", source.strips[0], source.strips[4], drain_low)
    block.hline("m2", source.strips[4], 6.4, drain_low)
    block.vline("m3", 6.4, drain_low, drain_high)
    block.via2(6.4, drain_low)
    block.via2(6.4, drain_high)
    block.hline("m2", header.strips[1], 6.4, drain_high)

    # ENB: inverter output to the header gate
    x_enb = 16.0
    block.hline("m2", x_enb, invn.strips[0], enb_low)
    block.vline("m3", x_enb, enb_low, enb_high)
    block.via2(x_enb, enb_low)
    block.via2(x_enb, enb_high)
    block.hline("m2", x_enb, invp.strips[1], enb_high)
    x_gate = sum(header.fingers[0]) / 2
    block.via1(x_gate, enb_gate)
    block.hline("m2", x_gate, x_enb, enb_gate)
    block.via2(x_enb, enb_gate)
    block.vline("m2", x_enb, enb_gate, enb_high)

    # EN: both inverter gates, port on the right edge
    x_en = sum(invn.fingers[0]) / 2
    block.via1(x_en, en_low)
    block.via1(x_en, en_high)
    block.vline("m2", x_en, en_low, en_high)
    block.hline("m2", x_en, width, 7.0)

    # ports
    block.label("VSS", "m1", 1.0, 0.3)
    block.label("VDD", "m1", 1.0, 13.1)
    block.label("VB", "m2", 0.1, vb_sink)
    block.label("VNB", "m1", 0.1, vnb)
    block.label("G", "m1", 0.1, g)
    block.label("EN", "m2", width - 0.2, 7.0)
    return block


if __name__ == "__main__" or True:
    os.makedirs("build/layout", exist_ok=True)
    for make in (follower,):
        block = make()
        name = block.cell.name
        out = pya.Layout()
        out.technology_name = "sg13g2"
        top = out.create_cell(name)
        top.copy_tree(block.cell)
        out.write("build/layout/%s.gds" % name)
        print(name, block.cell.bbox())
