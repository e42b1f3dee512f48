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

# via pads, level: the metal below, its pad, the metal above, its pad (um)
VIA_PADS = {1: ("m1", 0.31, "m2", 0.29), 2: ("m2", 0.29, "m3", 0.29),
            3: ("m3", 0.29, "m4", 0.38), 4: ("m4", 0.38, "m5", 0.29)}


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

    def via(self, level, x, y):
        below, low, above, high = VIA_PADS[level]
        self.square(below, x, y, low)
        self.square(f"via{level}", x, y, 0.19)
        self.square(above, x, y, high)

    def via1(self, x, y):
        self.via(1, x, y)

    def via2(self, x, y):
        self.via(2, x, y)

    def via3(self, x, y):
        self.via(3, x, y)

    def via4(self, x, y):
        self.via(4, x, y)

    def stack(self, x, y):
        self.via1(x, y)
        self.via2(x, y)
        self.square("m2", x, y, 0.38)
        self.square("m3", x, y, 0.38)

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


# sink periods row by row, so that both sides share one centroid
SINK_PERIODS = ["PNPNP", "NPNPN", "NPNPN", "PNPNP"]


def sink_row(block, x, y, periods, gate_side):
    """22 fingers of the fold sinks: one dummy, five periods of two strings, one dummy.

    A period is VSS, middle, fold, middle, VSS with four VNB fingers, so one period
    holds two strings of one side."""
    row = block.mos("nmos", 1.0, 1.0, 22, x, y)
    nets = ["VSS", "VSS"]
    for side in periods:
        side = side.lower()
        nets += ["sink" + side, "fold" + side, "sink" + side, "VSS"]
    nets.append("VSS")
    row.nets = nets

    # dummies: gate tied to the outer VSS strip on the far side
    far = "bot" if gate_side == "top" else "top"
    for finger, strip in ((0, 0), (21, 22)):
        contact = row.gate(far, [finger])
        row.reach(strip, contact)
        row.reach(strip + (1 if finger == 0 else -1), contact)
        ends = sorted([row.strips[strip], row.strips[strip + (1 if finger == 0 else -1)]])
        block.hline("m1", ends[0] - 0.08, ends[1] + 0.08, contact, 0.26)
    return row


def ota():
    block = Block("hpf_ota")
    width, height = 46.0, 30.0

    # rails, ties and well
    block.box("m1", 0, 0, width, 0.6)
    block.tap("ptap1", width - 0.6, 0.5, 0.3, 0.05)
    block.box("nwell", 0, 12.4, width, height)
    block.tap("ntap1", width - 0.6, 1.0, 0.3, 28.6)
    block.box("m1", 0, 28.6, width, 29.6)

    # fold sinks, four rows in two pairs around a shared VNB gate bar
    columns = {"sinkp": 33.3, "sinkn": 33.9, "foldp": 34.5, "foldn": 35.1}
    depth = {"sinkp": 0.75, "foldp": 0.25, "sinkn": -0.25, "foldn": -0.75}
    rows = []
    tracks = {}
    vss_bars = [0.3]
    vnb_bars = []
    for pair, base in enumerate((1.8, 7.3)):
        lower = sink_row(block, 2.0, base, SINK_PERIODS[2 * pair], "top")
        upper = sink_row(block, 2.0, base + 1.7, SINK_PERIODS[2 * pair + 1], "bot")
        block.box("poly", lower.fingers[1][0], lower.top + 0.1, lower.fingers[20][1],
                  upper.bottom - 0.1)
        contact = lower.top + 0.34
        for finger in range(1, 21):
            block.square("cont", sum(lower.fingers[finger]) / 2, contact, 0.16)
        block.box("m1", 0, contact - 0.13, sum(lower.fingers[20]) / 2 + 0.13, contact + 0.13)
        vnb_bars.append(contact)
        for row, far, sign in ((lower, lower.bottom, 1), (upper, upper.top, -1)):
            rows.append(row)
            bar = round(far - sign * 1.4, 3)
            for index, net in enumerate(row.nets):
                if net == "VSS":
                    row.reach(index, bar)
                else:
                    y = far + sign * depth[net]
                    row.via(index, y)
                    tracks.setdefault((len(rows), net), []).append((row.strips[index], y))
            if bar > 1 and bar not in vss_bars:
                block.hline("m1", 0.3, row.right, bar, 0.3)
                block.tap("ptap1", 30.0, 0.5, 2.3, bar - 0.25)
                vss_bars.append(bar)
    vss_bars = sorted(set(round(bar, 3) for bar in vss_bars))

    # sink tracks out to their columns
    fold_track = {}
    for (row, net), points in tracks.items():
        y = points[0][1]
        block.hline("m2", min(p[0] for p in points), columns[net], y)
        block.via2(columns[net], y)
        if row == 1 and net.startswith("fold"):
            fold_track[net] = y
    for net, x in columns.items():
        ys = [points[0][1] for (row, name), points in tracks.items() if name == net]
        top = {"foldp": 14.5, "foldn": 15.5}.get(net, max(ys))
        block.vline("m3", x, min(ys), top)

    # VSS and VNB straps on the left
    block.vline("m3", 0.6, 0.3, vss_bars[-1])
    for y in vss_bars:
        block.stack(0.6, y)
    block.vline("m3", 1.2, vnb_bars[0], vnb_bars[1])
    for y in vnb_bars:
        block.stack(1.2, y)

    # NMOS cascodes beside the sinks
    casp = block.mos("nmos", 5.0, 0.5, 4, 36.4, 2.0)
    casn = block.mos("nmos", 5.0, 0.5, 4, 41.0, 2.0)
    vnbc = casp.gate("top")
    casn.gate("top")
    block.box("m1", sum(casp.fingers[0]) / 2, vnbc - 0.13, width, vnbc + 0.13)
    for index in (1, 3):
        casp.via(index, fold_track["foldp"])
        casn.via(index, fold_track["foldn"])
    block.hline("m2", columns["foldp"], casp.strips[3], fold_track["foldp"])
    block.hline("m2", columns["foldn"], casn.strips[3], fold_track["foldn"])
    x_casp, x_out = 35.75, 40.65
    for index in (0, 2, 4):
        casp.via(index, 6.5)
        casn.via(index, 6.5)
    block.hline("m2", x_casp, casp.strips[4], 6.5)
    block.hline("m2", x_out, casn.strips[4], 6.5)
    block.via2(x_casp, 6.5)
    block.via2(x_out, 6.5)

    # power-down switch on the cascode drain
    caspe = block.mos("nmos", 0.15, 0.13, 1, 36.4, 8.6)
    en_low = caspe.gate("top")
    caspe.via(0, 8.65)
    caspe.via(1, 8.65)
    x_en, x_mirror = sum(caspe.fingers[0]) / 2, 38.0
    block.hline("m2", x_casp, caspe.strips[0], 8.65)
    block.vline("m3", x_casp, 6.5, 8.65)
    block.via2(x_casp, 8.65)
    block.hline("m2", caspe.strips[1], x_mirror, 8.65)
    block.via2(x_mirror, 8.65)
    block.stack(x_en, en_low)
    block.hline("m2", x_en, width, 10.0)
    block.via2(x_en, 10.0)

    # input pair, cross-coupled in one diffusion: foldp INP tail INN foldn INN tail INP foldp
    pair = block.mos("pmos", 10.0, 2.0, 4, 3.98, 13.5)
    inp = pair.gate("bot", [0, 3])
    block.box("m1", 0, inp - 0.13, sum(pair.fingers[3]) / 2 + 0.13, inp + 0.13)
    inn = pair.gate("top", [1, 2])
    block.via1(sum(pair.fingers[1]) / 2, inn)
    block.hline("m2", 0, sum(pair.fingers[1]) / 2, inn)
    for index in (0, 4):
        pair.via(index, 14.5)
    pair.via(2, 15.5)
    block.hline("m2", pair.strips[0], columns["foldp"], 14.5)
    block.hline("m2", pair.strips[2], columns["foldn"], 15.5)
    block.via2(columns["foldp"], 14.5)
    block.via2(columns["foldn"], 15.5)
    for index in (1, 3):
        pair.via(index, 22.0)
    x_tail = 9.0
    block.hline("m2", pair.strips[1], pair.strips[3], 22.0)
    block.via2(x_tail, 22.0)

    # pair dummies, every terminal on VDD
    dummies = [block.mos("pmos", 10.0, 2.0, 1, x, 13.5) for x in (1.0, 14.1)]
    for dummy in dummies:
        contact = dummy.gate("top")
        for index in (0, 1):
            dummy.reach(index, contact)
        block.hline("m1", dummy.strips[0] - 0.08, dummy.strips[1] + 0.08, contact, 0.26)
    block.box("m1", 0, 18.35, 0.4, 28.6)
    block.hline("m1", 0, dummies[0].strips[0], 18.5, 0.3)
    x_dummy = sum(dummies[1].fingers[0]) / 2
    for index in (0, 1):
        dummies[1].via(index, 18.5)
    block.hline("m2", dummies[1].strips[0], dummies[1].strips[1], 18.5)
    block.via2(x_dummy, 18.5)

    # PMOS cascodes of the mirror
    ctopp = block.mos("pmos", 1.0, 1.0, 1, 37.4, 18.0)
    ctopn = block.mos("pmos", 1.0, 1.0, 1, 40.1, 18.0)
    vpc = ctopp.gate("bot")
    ctopn.gate("bot")
    block.box("m1", sum(ctopp.fingers[0]) / 2, vpc - 0.13, width, vpc + 0.13)
    x_topp, x_topn = 39.3, 42.2
    ctopp.via(0, 18.8)
    block.hline("m2", ctopp.strips[0], x_mirror, 18.8)
    block.via2(x_mirror, 18.8)
    ctopp.via(1, 18.2)
    block.hline("m2", ctopp.strips[1], x_topp, 18.2)
    block.via2(x_topp, 18.2)
    ctopn.via(0, 18.2)
    block.hline("m2", ctopn.strips[0], x_topn, 18.2)
    block.via2(x_topn, 18.2)
    ctopn.via(1, 18.8)
    block.hline("m2", x_out, ctopn.strips[1], 18.8)
    block.via2(x_out, 18.8)

    # mirror pull-up for power-down
    mirof = block.mos("pmos", 0.3, 1.0, 1, 42.6, 21.0)
    en_high = mirof.gate("top")
    mirof.via(0, 21.1)
    mirof.via(1, 21.1)
    block.hline("m2", x_mirror, mirof.strips[0], 21.1)
    block.via2(x_mirror, 21.1)
    x_vdd = 44.8
    block.hline("m2", mirof.strips[1], x_vdd, 21.1)
    block.via2(x_vdd, 21.1)
    x_gate = sum(mirof.fingers[0]) / 2
    block.via1(x_gate, en_high)
    block.hline("m2", x_en, x_gate, en_high)
    block.via2(x_en, en_high)
    block.vline("m3", x_en, en_low, en_high)

    # PMOS mirror: drains topp topn topp topn topp topn hold 1 2 2 2 2 1 fingers
    mirror = block.mos("pmos", 1.0, 4.0, 10, 1.0, 24.8)
    gate = mirror.gate("bot")
    block.stack(x_mirror, gate)
    block.vline("m3", x_mirror, 8.65, gate)
    vdd_bar = 26.3
    block.hline("m1", 0, width, vdd_bar, 0.5)
    for index in range(11):
        if index % 2:
            mirror.reach(index, vdd_bar)
        else:
            net = "topp" if index % 4 == 0 else "topn"
            mirror.via(index, 25.55 if net == "topp" else 25.05)
    block.hline("m2", mirror.strips[0], x_topp, 25.55)
    block.hline("m2", mirror.strips[2], mirror.strips[10], 25.05)
    block.via2(x_topp, 25.55)
    block.via2(x_topn, 25.05)
    block.vline("m3", x_topp, 18.2, 25.55)
    block.vline("m3", x_topn, 18.2, 25.05)

    # tail
    tail = block.mos("pmos", 1.0, 4.0, 10, 1.0, 26.8)
    vp = tail.gate("top")
    block.box("m1", sum(tail.fingers[0]) / 2, vp - 0.13, width, vp + 0.13)
    for index in range(11):
        if index % 2:
            tail.via(index, 27.3)
        else:
            tail.reach(index, vdd_bar)
    block.hline("m2", tail.strips[1], tail.strips[9], 27.3)
    block.via2(x_tail, 27.3)
    block.vline("m3", x_tail, 22.0, 27.3)

    # VDD drops onto the bar between mirror and tail
    for x, low in ((x_dummy, 18.5), (x_vdd, 21.1)):
        block.vline("m3", x, low, vdd_bar)
        block.stack(x, vdd_bar)

    # compensation capacitor over the whole right half, bottom plate on VSS
    origin = (width - 27.2 + 0.6 - 0.2, 0.6)
    block.pcell("cmim", {"w": "26u", "l": "26u"}, *origin)
    for x in (25.0, 30.0):
        block.stack(x, 0.3)
        block.via3(x, 0.3)
        block.via4(x, 0.3)
    tab = 28.0
    block.box("tm1", x_out - 0.82, origin[1] + 25.0, x_out + 0.82, tab + 0.63)
    block.square("topvia1", x_out, tab, 0.42)
    block.square("m5", x_out, tab, 0.8)
    block.via4(x_out, tab)
    block.via3(x_out, tab)
    block.vline("m3", x_out, 6.5, height)

    # ports
    block.label("VSS", "m1", 1.0, 0.3)
    block.label("VDD", "m1", 1.0, 29.1)
    block.label("INP", "m1", 0.1, inp)
    block.label("INN", "m2", 0.1, inn)
    block.label("OUT", "m3", x_out, height - 0.1)
    block.label("VP", "m1", width - 0.1, vp)
    block.label("VPC", "m1", width - 0.1, vpc)
    block.label("VNB", "m1", 0.1, vnb_bars[0])
    block.label("VNBC", "m1", width - 0.1, vnbc)
    block.label("EN", "m2", width - 0.1, 10.0)
    return block


os.makedirs("build/layout", exist_ok=True)
for make in (ota, follower):
    block = make()
    name = block.cell.name
    out = pya.Layout()
    out.technology_name = "sg13g2"
    out.create_cell(name).copy_tree(block.cell)

    # device cells carry the block's name, so that two blocks read into one layout never clash
    for cell in out.each_cell():
        if cell.name != name:
            cell.name = "%s_%s" % (name, cell.name.replace("$", "_"))
    out.write("build/layout/%s.gds" % name)
    print(name, block.cell.bbox())
