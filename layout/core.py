import os
import sys

import pya

# device sizes (um); keep equal to cells/hyddcc_core.sp
PAIR_W, PAIR_L, PAIR_NG = 180, 1.5, 6
TAIL_A_W, TAIL_W, TAIL_L, TAIL_NG = 415.8, 420, 4, 14
CASC_W, CASC_L, CASC_NG = 120, 1, 8
LOAD_W, LOAD_L, LOAD_NG = 120, 1.5, 8
XZ_W, XZ_L, XZ_NG = 200, 1.5, 16
SINK_W, SINK_L, SINK_NG = 42, 7, 4
SINK_CASC_W, SINK_CASC_L, SINK_CASC_NG = 40, 1, 4
BIAS_N_W, BIAS_N_L = 28, 4
BIAS_P_W, BIAS_P_L = 20, 1
DIODE_W, DIODE_L = 7, 7
REPLICA_P_W, REPLICA_S_W, REPLICA_L = 8, 6.7, 1
PULLUP_W, PULLUP_L = 4, 1
RC_W, RC_L, RC_SEGMENTS = 0.5, 294, 6
RA_W, RA_L = 2, 11
CA_SIDE = 27
ARM_W, ARM_L, ARM_SEGMENTS = 1, 255, 3
CDIV_SIDE = 72

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "ThickGateOx": (44, 0), "NWell": (31, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Metal3.text": (30, 25),
}

PORTS = ["inp", "inn", "mid", "y1m", "y2m", "y3", "xm", "zm", "xr", "zr", "ibm", "ibr", "pdb", "vdd", "vss"]
SHARED = ["y3", "pdb", "vdd", "vss", "inp", "inn"]

TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
COLUMN_PITCH = 1.0
ROW_GAP = 3.0
DEVICE_GAP = 2.0


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("hyddcc_core")
        self.index = {name: self.layout.layer(*ld) for name, ld in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2, trans):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.index[layer]).insert(shape.transformed(trans))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                sys.exit(f"core.py: PCell {name} not found (is the kit's KLayout library loaded?)")
            self.pcells[key] = cell
        return self.pcells[key]

    def boxes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each_merged()),
                      key=lambda b: (b.left, b.bottom))

    def place(self, cell, x, y, trans):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans * pya.DTrans(x, y)))


def via(drawing, lower, x, y, trans):
    cut = {1: "Via1", 2: "Via2", 3: "Via3"}[lower]
    metals = {1: ("Metal1", "Metal2"), 2: ("Metal2", "Metal3"), 3: ("Metal3", "Metal4")}[lower]
    drawing.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095, trans)
    for metal in metals:
        drawing.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2, trans)


class Terminal:
    def __init__(self, net, x, y, layer):
        self.net, self.x, self.y, self.layer = net, x, y, layer


class Row:
    """Devices side by side, a tap strip below them, and their nets' Metal4 tracks."""

    def __init__(self, drawing, kind, y):
        self.drawing, self.kind, self.y = drawing, kind, y
        self.items = []
        self.terminals = []
        self.order = []
        self.top = y

    def mos(self, name, w, l, ng, d, g, s):
        pcell_name = "nmosHV" if self.kind == "n" else "pmosHV"
        cell = self.drawing.pcell(pcell_name, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
        self.items.append(("mos", name, cell, w / ng, l, ng, d, g, s))

    def dummy(self, w, l, ng, net):
        self.mos("dummy", w, l, ng, net, net, net)

    def measure(self):
        widths = [cell.dbbox().width() for _, _, cell, *_ in self.items]
        return sum(widths) + DEVICE_GAP * (len(widths) - 1)

    def build(self, trans, x0=0.0):
        drawing = self.drawing
        self.top = self.y
        tap_y = self.y
        active_y = tap_y + 1.0 + (0.92 if self.kind == "n" else 1.3)
        x = x0
        self.gaps = []
        for _, _, cell, finger, _, _, d, g, s in self.items:
            strips = drawing.boxes(cell, "Metal1")
            polys = drawing.boxes(cell, "GatPoly")
            origin_x = x - cell.dbbox().left
            drawing.place(cell, origin_x, active_y, trans)
            top = active_y + finger
            centres = [origin_x + b.center().x for b in strips]

            # gate: poly bar, contacts and Metal1 bar above the fingers
            for poly in polys:
                drawing.box("GatPoly", origin_x + poly.left, top, origin_x + poly.right, top + 0.9, trans)
                cx = origin_x + poly.center().x
                drawing.box("Cont", cx - 0.08, top + 0.57, cx + 0.08, top + 0.73, trans)
            left = origin_x + polys[0].left
            right = origin_x + polys[-1].right
            drawing.box("GatPoly", left, top + 0.4, right, top + 0.9, trans)
            drawing.box("Metal1", left, top + 0.5, right, top + 0.8, trans)

            # source and drain straps on Metal2
            for parity, net, level in ((0, s, 0.3), (1, d, 0.7)):
                y = active_y + finger * level
                xs = centres[parity::2]
                for cx in xs:
                    drawing.box("Metal1", cx - 0.145, y - 0.2, cx + 0.145, y + 0.2, trans)
                    via(drawing, 1, cx, y, trans)
                drawing.box("Metal2", xs[0] - 0.2, y - 0.2, xs[-1] + 0.2, y + 0.2, trans)
                self.terminals.append(Terminal(net, xs[0], y, "Metal2"))
            gx = (centres[0] + centres[1]) / 2
            via(drawing, 1, gx, top + 0.65, trans)
            self.terminals.append(Terminal(g, gx, top + 0.65, "Metal2"))
            x = origin_x + cell.dbbox().right + DEVICE_GAP
            self.gaps.append(x - DEVICE_GAP / 2)
            self.top = max(self.top, top + 1.2)
        self.right = x - DEVICE_GAP
        self.gaps.pop()

        # one ThickGateOx box over the row, and the row's tap
        tgo_bottom = active_y - (0.52 if self.kind == "n" else 0.62)
        drawing.box("ThickGateOx", x0 - 0.7, tgo_bottom, self.right + 0.7, self.top, trans)
        tap = "ptap1" if self.kind == "n" else "ntap1"
        tap_cell = drawing.pcell(tap, {"w": f"{self.right - x0 + 3:.2f}u", "l": "1u"})
        drawing.place(tap_cell, x0 - 1.5, tap_y, trans)
        tap_net = "vss" if self.kind == "n" else "vdd"
        for tx in [x0 - 1.0, self.right + 1.0] + self.gaps:
            via(drawing, 1, tx, tap_y + 0.5, trans)
            self.terminals.append(Terminal(tap_net, tx, tap_y + 0.5, "Metal2"))
        if self.kind == "p":
            drawing.box("NWell", x0 - 2.0, tap_y - 0.5, self.right + 2.0, self.top + 0.3, trans)
        self.top += 0.3


class Passives:
    """Resistors in series segments and MIM capacitors side by side, their tracks below them."""

    def __init__(self, drawing, y, tracks):
        self.drawing, self.y = drawing, y
        self.base = y + tracks * TRACK_PITCH + 4.0
        self.items = []
        self.terminals = []
        self.order = []

    def resistor(self, kind, w, l, segments, a, b):
        self.items.append(("res", kind, w, l, segments, a, b))

    def cap(self, side, plus, minus):
        self.items.append(("cap", side, plus, minus))

    def measure(self):
        width = 0.0
        for item in self.items:
            if item[0] == "res":
                _, kind, w, l, segments, a, b = item
                cell = self.drawing.pcell(kind, {"w": f"{w:g}u", "l": f"{l / segments:g}u", "b": 0})
                width += segments * (cell.dbbox().width() + 2.0) - 2.0 + DEVICE_GAP * 2
            else:
                width += item[1] + 2.0 + DEVICE_GAP * 2
        return width

    def build(self, trans, x0=0.0):
        drawing = self.drawing
        x = x0
        self.top = self.base
        for item in self.items:
            if item[0] == "res":
                _, kind, w, l, segments, a, b = item
                cell = drawing.pcell(kind, {"w": f"{w:g}u", "l": f"{l / segments:g}u", "b": 0})
                bars = drawing.boxes(cell, "Metal1")
                bottom, top = bars[0], bars[-1]
                if bottom.bottom > top.bottom:
                    bottom, top = top, bottom
                pitch = cell.dbbox().width() + 2.0
                ends = []
                for index in range(segments):
                    origin_x = x - cell.dbbox().left + index * pitch
                    drawing.place(cell, origin_x, self.base, trans)
                    cx = origin_x + bottom.center().x
                    ends.append((cx, self.base + bottom.center().y, self.base + top.center().y))
                for index in range(segments - 1):
                    level = 2 if index % 2 == 0 else 1
                    y = ends[index][level]
                    drawing.box("Metal1", ends[index][0] - 0.2, y - 0.13, ends[index + 1][0] + 0.2, y + 0.13, trans)
                # the link into the last segment takes one end, the other is free
                last_level = 2 if segments == 1 or (segments - 2) % 2 == 1 else 1
                # the far end's via sits 1 um aside, clear of the near end's jog
                far_x, far_y = ends[-1][0], ends[-1][last_level]
                drawing.box("Metal1", far_x - 0.2, far_y - 0.13, far_x + 1.2, far_y + 0.13, trans)
                for net, (cx, y) in ((a, (ends[0][0], ends[0][1])), (b, (far_x + 1.0, far_y))):
                    via(drawing, 1, cx, y, trans)
                    self.terminals.append(Terminal(net, cx, y, "Metal2"))
                x = x + segments * pitch - 2.0 + DEVICE_GAP * 2
                self.top = max(self.top, self.base + top.top + 0.5)
            else:
                _, side, plus, minus = item
                cell = drawing.pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})
                origin_x = x + 1.0
                y0 = self.base + 4.0
                drawing.place(cell, origin_x, y0, trans)
                drawing.box("Metal5", origin_x, y0 - 2.6, origin_x + 2.0, y0 - 0.6, trans)
                stack = drawing.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2})
                drawing.place(stack, origin_x + 1.0, y0 - 1.6, trans)
                self.terminals.append(Terminal(minus, origin_x + 1.0, y0 - 1.6, "Metal3"))
                drawing.box("TopMetal1", origin_x + side - 3.0, y0 - 4.0, origin_x + side - 0.5, y0 + 2.0, trans)
                stack = drawing.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                                                    "vt1_columns": 1, "vt1_rows": 1})
                drawing.place(stack, origin_x + side - 1.75, y0 - 2.75, trans)
                self.terminals.append(Terminal(plus, origin_x + side - 1.75, y0 - 2.75, "Metal3"))
                x = origin_x + side + 1.0 + DEVICE_GAP * 2
                self.top = max(self.top, y0 + side + 1.0)
        self.right = x


def track_nets(band):
    nets = [net for net in band.order if any(t.net == net for t in band.terminals)]
    for terminal in band.terminals:
        if terminal.net not in nets:
            nets.append(terminal.net)
    return nets


def route(drawing, band, trans, column_x, track_y0):
    """Each terminal jogs on Metal3 to its net's Metal4 track, which runs to the net's column."""
    ends = []
    for index, net in enumerate(track_nets(band)):
        y = track_y0 + index * TRACK_PITCH
        members = [t for t in band.terminals if t.net == net]
        for terminal in members:
            if terminal.layer == "Metal2":
                via(drawing, 2, terminal.x, terminal.y, trans)
            # a jog shorter than its pads is drawn as wide as them, to leave no notch
            half = 0.2 if abs(terminal.y - y) < 0.6 else 0.15
            drawing.box("Metal3", terminal.x - half, terminal.y, terminal.x + half, y, trans)
            via(drawing, 3, terminal.x, y, trans)
        x_end = column_x(net)
        left = min(t.x for t in members)
        drawing.box("Metal4", left, y - TRACK_WIDTH / 2, x_end, y + TRACK_WIDTH / 2, trans)
        via(drawing, 3, x_end, y, trans)
        ends.append((net, y))
    return ends


def ddcc_bands(drawing, nets, trans):
    def n(name):
        return nets.get(name, name)

    rows = []
    y = 0.0

    def row(kind):
        r = Row(drawing, kind, 0.0)
        rows.append(r)
        return r

    # input pairs at the bottom, next to the divider: halves in ABBA order, a dummy at each end
    finger = PAIR_W / PAIR_NG
    half = PAIR_NG // 2
    for plus, minus, tail in (("y1", "y2", "ta"), ("y3", "x", "tb")):
        pair = row("n")
        pair.order = [n(plus), n("ap"), n(tail), n("bp"), n(minus)]
        pair.dummy(2 * finger, PAIR_L, 2, "vss")
        for drain, gate in (("ap", plus), ("bp", minus), ("bp", minus), ("ap", plus)):
            pair.mos("M", finger * half, PAIR_L, half, n(drain), n(gate), n(tail))
        pair.dummy(2 * finger, PAIR_L, 2, "vss")

    for name, tail, width in (("MTA", "ta", TAIL_A_W), ("MTB", "tb", TAIL_W)):
        row("n").mos(name, width, TAIL_L, TAIL_NG, n(tail), n("ib"), "vss")

    bias = row("n")
    bias.mos("MNB0", BIAS_N_W, BIAS_N_L, 2, n("ib"), n("ib"), "vss")
    bias.mos("MNB1", BIAS_N_W, BIAS_N_L, 2, n("pb"), n("ib"), "vss")
    bias.mos("MNB2", DIODE_W, DIODE_L, 1, n("nb2"), n("nb2"), "vss")
    bias.mos("MNS2R", DIODE_W, DIODE_L, 1, n("ns2"), n("ns2"), "vss")
    bias.mos("MNC1R", REPLICA_P_W, REPLICA_L, 1, n("ncp"), n("ncp"), n("nr"))
    bias.mos("MNC2R", REPLICA_S_W, REPLICA_L, 1, n("ncs"), n("ncs"), n("ns2"))

    # sinks and their cascodes, X and Z in common centroid
    sink = row("n")
    part = SINK_NG // 2
    for side in "xzzx":
        sink.mos("MS" + side, SINK_W / SINK_NG * part, SINK_L, part, n("s" + side), n("nb2"), "vss")
    part = SINK_CASC_NG // 2
    for side in "xzzx":
        sink.mos("MC" + side, SINK_CASC_W / SINK_CASC_NG * part, SINK_CASC_L, part, n(side), n("ncs"), n("s" + side))

    casc = row("n")
    casc.order = [n("ap"), n("a"), n("ncp"), n("b"), n("bp")]
    part = CASC_NG // 2
    for drain, source in (("a", "ap"), ("b", "bp"), ("b", "bp"), ("a", "ap")):
        casc.mos("MC", CASC_W / CASC_NG * part, CASC_L, part, n(drain), n("ncp"), n(source))

    load = row("p")
    part = LOAD_NG // 2
    for drain in ("b", "a", "a", "b"):
        load.mos("MPM", LOAD_W / LOAD_NG * part, LOAD_L, part, n(drain), n("b"), "vdd")
    for drain in ("pb", "nb2", "ncp", "ncs"):
        load.mos("MPB", BIAS_P_W, BIAS_P_L, 2, n(drain), n("pb"), "vdd")
    load.mos("MPA", PULLUP_W, PULLUP_L, 1, n("a"), "pdb", "vdd")

    # X and Z devices interdigitated, four parts each
    xz = row("p")
    part = XZ_NG // 4
    for side in "xzxzzxzx":
        xz.mos("MP" + side, XZ_W / XZ_NG * part, XZ_L, part, n(side), n("a"), "vdd")

    # rows end at one right edge, next to the channel
    right = max(r.measure() for r in rows)
    for r in rows:
        r.y = y
        r.build(trans, right - r.measure())
        tracks = len(track_nets(r))
        assert tracks * TRACK_PITCH < r.top - r.y, "too many tracks for the row"
        y = r.top + ROW_GAP

    passives = Passives(drawing, y, 5)
    passives.resistor("rppd", RA_W, RA_L, 1, n("na"), n("a"))
    passives.resistor("rppd", RC_W, RC_L, RC_SEGMENTS, n("nr"), "vss")
    passives.cap(CA_SIDE, "vdd", n("na"))
    passives.build(trans, right - passives.measure())
    rows.append(passives)
    return rows


def divider_band(drawing, y, right):
    band = Passives(drawing, y, 3)
    band.resistor("rhigh", ARM_W, ARM_L, ARM_SEGMENTS, "inp", "mid")
    band.resistor("rhigh", ARM_W, ARM_L, ARM_SEGMENTS, "inn", "mid")
    band.cap(CDIV_SIDE, "mid", "inp")
    band.cap(CDIV_SIDE, "mid", "inn")
    band.build(pya.DTrans(), right - band.measure())
    return band


def own_columns(nets):
    # ap and bp see the same neighbours in the channel, so the common mode couples alike
    roles = ["ib", "pb", "nb2", "ncs", "ns2", "nr", "ncp", "tb", "na", "z", "sz", "sx", "x",
             "y1", "a", "ap", "ta", "bp", "b", "y2"]
    columns = []
    for role in roles:
        net = nets[role]
        if net not in SHARED and net not in columns:
            columns.append(net)
    return columns


def draw():
    drawing = Drawing()
    main_nets = {"y1": "y1m", "y2": "y2m", "y3": "y3", "x": "xm", "z": "zm", "ib": "ibm"}
    red_nets = {"y1": "mid", "y2": "mid", "y3": "y3", "x": "xr", "z": "zr", "ib": "ibr"}
    internal = ["ap", "bp", "a", "b", "na", "ta", "tb", "pb", "nb2", "ncp", "ncs", "nr", "ns2", "sx", "sz"]
    for prefix, nets in (("m_", main_nets), ("r_", red_nets)):
        nets.update({name: prefix + name for name in internal})

    main = ddcc_bands(drawing, main_nets, pya.DTrans())
    right = max(band.right for band in main)

    # columns: the main DDCC's own nets, the shared ones, then the redundant DDCC's
    main_own = own_columns(main_nets)
    red_own = own_columns(red_nets)[::-1]
    order = main_own + SHARED + red_own
    channel = right + 4.0
    column = {net: channel + index * COLUMN_PITCH for index, net in enumerate(order)}
    axis = channel + (len(order) - 1) * COLUMN_PITCH / 2
    mirror = pya.DTrans(pya.DTrans.M90, pya.DVector(2 * axis, 0))
    red = ddcc_bands(drawing, red_nets, mirror)

    spans = {}
    for bands, trans, local in ((main, pya.DTrans(), lambda x: x), (red, mirror, lambda x: 2 * axis - x)):
        for band in bands:
            for net, y in route(drawing, band, trans, lambda net: local(column[net]), band.y + 0.3):
                spans.setdefault(net, []).append(y)

    divider = divider_band(drawing, -(3 * TRACK_PITCH + 9.0 + CDIV_SIDE + ROW_GAP), channel - 4.0)
    for net, y in route(drawing, divider, pya.DTrans(), lambda net: column[net], divider.y + 0.3):
        spans.setdefault(net, []).append(y)

    for net, ys in spans.items():
        x = column[net]
        drawing.box("Metal3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2, pya.DTrans())
    for net in PORTS:
        drawing.top.shapes(drawing.index["Metal3.text"]).insert(pya.DText(net, pya.DTrans(column[net], max(spans[net]))))
    return drawing


if __name__ == "__main__":
    output = os.environ.get("CORE_GDS", "build/layout/hyddcc_core.gds")
    os.makedirs(os.path.dirname(output), exist_ok=True)
    drawing = draw()
    drawing.layout.write(output)
    print(f"core.py: wrote {output}, {drawing.top.dbbox().width():.1f} x {drawing.top.dbbox().height():.1f} um")
