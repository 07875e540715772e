import os
import sys

import pya

# device sizes (um); keep equal to cells/hyddcc_core.sp
PAIR_W, PAIR_L, PAIR_NG = 180, 1.5, 6
TAIL_A_W, TAIL_W, TAIL_L, TAIL_NG = 415.8, 420, 4, 14
CASC_W, CASC_L, CASC_NG = 120, 1, 4
LOAD_W, LOAD_L, LOAD_NG = 120, 1.5, 4
XZ_W, XZ_L, XZ_NG = 200, 1.5, 8
SINK_W, SINK_L, SINK_NG = 42, 7, 4
SINK_CASC_W, SINK_CASC_L, SINK_CASC_NG = 40, 1, 2
BIAS_N_W, BIAS_N_L = 28, 4
BIAS_P_W, BIAS_P_L, BIAS_P_NG = 60, 1, 2
DIODE_W, DIODE_L = 7, 7
REPLICA_P_W, REPLICA_S_W, REPLICA_L = 8, 6.7, 1
PULLUP_W, PULLUP_L = 4, 1
RC_W, RC_L, RC_SEGMENTS = 0.5, 285, 6
RA_W, RA_L = 2, 11
CA_SIDE = 27
ARM_W, ARM_L, ARM_SEGMENTS = 1, 255, 3
CDIV_SIDE = 72

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "ThickGateOx": (44, 0), "NWell": (31, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Metal3.text": (30, 25),
}

PORTS = ["inp", "inn", "mid", "y1m", "y2m", "y3", "xm", "zm", "xr", "zr", "ibm", "ibr", "pdb", "vdd", "vss"]
SHARED = ["y3", "pdb", "vdd", "vss", "inp", "inn"]

TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
COLUMN_PITCH = 1.0
ROW_GAP = 3.0
DEVICE_GAP = 1.2
# the end dummies of a PMOS row lie at least this far inside the well, clear of the well-proximity
# shift
WELL_MARGIN = 5.0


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
    cut = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}[lower]
    metals = {1: ("Metal1", "Metal2"), 2: ("Metal2", "Metal3"), 3: ("Metal3", "Metal4"), 4: ("Metal4", "Metal5")}[lower]
    drawing.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095, trans)
    for metal in metals:
        drawing.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2, trans)


class Terminal:
    def __init__(self, role, x, y, layer):
        self.role, self.x, self.y, self.layer = role, x, y, layer


class Row:
    """Devices side by side over a tap strip, and one Metal4 track per role: above the tap, or for
    the roles of gate_order above the gates."""

    def __init__(self, drawing, kind):
        self.drawing, self.kind, self.y = drawing, kind, 0.0
        self.items = []
        self.terminals = []
        self.order = []
        self.gate_order = []
        self.twist = None
        self.top_tap = kind == "p"

    def mos(self, w, l, ng, d, g, s, tie=None, flip=False):
        pcell_name = "nmosHV" if self.kind == "n" else "pmosHV"
        cell = self.drawing.pcell(pcell_name, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
        self.items.append((cell, w / ng, d, g, s, tie, flip))

    def dummy(self, w, l, tie):
        rail = "vss" if self.kind == "n" else "vdd"
        self.mos(w, l, 1, rail, rail, rail, tie)

    def margin(self):
        return 1.5 if self.kind == "n" else WELL_MARGIN + 1.0

    def measure(self):
        widths = [cell.dbbox().width() for cell, *_ in self.items]
        return sum(widths) + DEVICE_GAP * (len(widths) - 1) + self.margin()

    def build(self, trans, x0, span_left):
        drawing = self.drawing
        x0 += self.margin() - 1.5
        tap_y = self.y
        active_y = tap_y + 1.0 + (0.92 if self.kind == "n" else 1.3)
        self.top = self.y
        x = x0
        gaps = []
        for cell, finger, d, g, s, tie, flip in self.items:
            strips = drawing.boxes(cell, "Metal1")
            polys = drawing.boxes(cell, "GatPoly")
            origin_x = x - cell.dbbox().left
            drawing.place(cell, origin_x, active_y, trans)
            top = active_y + finger
            centres = [origin_x + b.center().x for b in strips]

            # gate bar
            for poly in polys:
                drawing.box("GatPoly", origin_x + poly.left, top, origin_x + poly.right, top + 0.9, trans)
                cx = origin_x + poly.center().x
                drawing.box("Cont", cx - 0.08, top + 0.57, cx + 0.08, top + 0.73, trans)
            left = origin_x + polys[0].left
            right = origin_x + polys[-1].right
            drawing.box("GatPoly", left, top + 0.4, right, top + 0.9, trans)
            drawing.box("Metal1", left, top + 0.5, right, top + 0.8, trans)

            # source and drain straps
            gx = (centres[0] + centres[1]) / 2
            via(drawing, 1, gx, top + 0.65, trans)
            straps = [(g, gx, top + 0.65)]
            for parity, role, level in ((int(flip), s, 0.3), (1 - int(flip), d, 0.7)):
                y = active_y + finger * level
                xs = centres[parity::2]
                for cx in xs:
                    drawing.box("Metal1", cx - 0.145, y - 0.2, cx + 0.145, y + 0.2, trans)
                    via(drawing, 1, cx, y, trans)
                drawing.box("Metal2", xs[0] - 0.2, y - 0.2, xs[-1] + 0.2, y + 0.2, trans)
                straps.append((role, xs[0], y))

            # a dummy is tied down to the tap on its outer side, so no jog of it runs beside a gate
            if tie:
                tx = x - DEVICE_GAP / 2 if tie == "left" else origin_x + cell.dbbox().right + DEVICE_GAP / 2
                for _, sx, sy in straps:
                    drawing.box("Metal2", min(sx, tx) - 0.2, sy - 0.2, max(sx, tx) + 0.2, sy + 0.2, trans)
                drawing.box("Metal2", tx - 0.2, tap_y + 0.3, tx + 0.2, top + 0.85, trans)
                via(drawing, 1, tx, tap_y + 0.5, trans)
            else:
                self.terminals += [Terminal(role, sx, sy, "Metal2") for role, sx, sy in straps]
            x = origin_x + cell.dbbox().right + DEVICE_GAP
            gaps.append(x - DEVICE_GAP / 2)
            self.top = max(self.top, top + 1.2)
        self.right = x - DEVICE_GAP
        gaps.pop()
        self.gaps = gaps

        # thick oxide over the whole row, then the taps. A substrate tap reaches as far as the row
        # below, so it also ties the top of a wider row (LU.b). A well, and the NMOS row under the
        # wells, get a tap above their devices as well (LU.a, LU.b), joined at the row's ends.
        tgo_bottom = active_y - (0.52 if self.kind == "n" else 0.62)
        drawing.box("ThickGateOx", x0 - 0.7, tgo_bottom, self.right + 0.7, self.top, trans)
        ends = [x0 - DEVICE_GAP / 2, self.right + DEVICE_GAP / 2]
        rail = "vss" if self.kind == "n" else "vdd"
        if self.kind == "n":
            left = min(span_left, x0)
            tap_cell = drawing.pcell("ptap1", {"w": f"{self.right - left + 3:.2f}u", "l": "1u"})
            drawing.place(tap_cell, left - 1.5, tap_y, trans)
        if self.top_tap:
            tap_cell = drawing.pcell("ptap1" if self.kind == "n" else "ntap1", {"w": f"{self.right - x0 + 3:.2f}u", "l": "1u"})
            top_tap = self.top + 0.3
            drawing.place(tap_cell, x0 - 1.5, top_tap, trans)
            for tx in ends:
                drawing.box("Metal2", tx - 0.2, tap_y + 0.3, tx + 0.2, top_tap + 0.7, trans)
                via(drawing, 1, tx, top_tap + 0.5, trans)
            self.top = top_tap + 1.0
        if self.kind == "p":
            drawing.place(tap_cell, x0 - 1.5, tap_y, trans)
            well = WELL_MARGIN - 0.5
            drawing.box("NWell", x0 - well, tap_y - 0.5, self.right + well, self.top + 0.5, trans)
            self.top += 0.2
        for tx in ends + gaps:
            via(drawing, 1, tx, tap_y + 0.5, trans)
            self.terminals.append(Terminal(rail, tx, tap_y + 0.5, "Metal2"))
        self.track_y0 = tap_y + 1.3
        if self.gate_order:
            self.gate_y0 = self.top + 0.3
            self.top = self.gate_y0 + (len(self.gate_order) - 1) * TRACK_PITCH + 0.5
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


def track_roles(band):
    above = getattr(band, "gate_order", [])
    roles = [role for role in band.order if "/" in role or any(t.role == role for t in band.terminals)]
    for terminal in band.terminals:
        if terminal.role not in roles + above:
            roles.append(terminal.role)
    return roles


def tracks(band):
    """Role and height of each track: those of band.order below the devices, from just above the
    tap, and those of band.gate_order above the gates."""
    below = [(role, band.track_y0 + index * TRACK_PITCH) for index, role in enumerate(track_roles(band))]
    above = [(role, band.gate_y0 + index * TRACK_PITCH) for index, role in enumerate(getattr(band, "gate_order", []))]
    return below + above


def route(drawing, band, trans, columns, net_of):
    """Each terminal jogs on Metal3 to its role's Metal4 track, which runs from the band's left end
    to the role's column. A role written "vss/guard" is a second track of vss with no terminals."""
    ends = []
    left = min(t.x for t in band.terminals)
    twist = getattr(band, "twist", None)
    for role, y in tracks(band):
        xs = columns(role)
        middle = None
        if twist and role in twist:
            middle = min(band.gaps, key=lambda gap: abs(gap - (left + band.right) / 2))
            step = TRACK_PITCH if role == twist[0] else -TRACK_PITCH
        for terminal in [t for t in band.terminals if t.role == role]:
            target = y + step if middle is not None and terminal.x > middle else y
            if terminal.layer == "Metal2":
                via(drawing, 2, terminal.x, terminal.y, trans)
            # a jog shorter than its pads is drawn as wide as them, to leave no notch
            half = 0.2 if abs(terminal.y - target) < 0.6 else 0.15
            drawing.box("Metal3", terminal.x - half, terminal.y, terminal.x + half, target, trans)
            via(drawing, 3, terminal.x, target, trans)
        if middle is not None:
            y = draw_twist(drawing, trans, left, y, max(xs), middle, role == twist[0])
        else:
            drawing.box("Metal4", left, y - TRACK_WIDTH / 2, max(xs), y + TRACK_WIDTH / 2, trans)
        for x in xs:
            via(drawing, 3, x, y, trans)
            end = trans * pya.DPoint(x, y)
            ends.append((round(end.x, 3), net_of(role), end.y))
    return ends


def draw_twist(drawing, trans, left, y, end, middle, lower):
    """Two adjacent tracks exchange heights at the device gap nearest the middle of the row, so
    that each lies half its length nearer the gates and half nearer the row above. The lower one
    steps up on Metal3; the upper one bridges over it on Metal5. Returns the height at the end."""
    half = TRACK_WIDTH / 2
    if lower:
        up = y + TRACK_PITCH
        drawing.box("Metal4", left, y - half, middle, y + half, trans)
        drawing.box("Metal4", middle, up - half, end, up + half, trans)
        drawing.box("Metal3", middle - 0.2, y, middle + 0.2, up, trans)
        via(drawing, 3, middle, y, trans)
        via(drawing, 3, middle, up, trans)
        return up
    else:
        down = y - TRACK_PITCH
        start, stop = middle - 0.7, middle + 0.7
        drawing.box("Metal4", left, y - half, start, y + half, trans)
        drawing.box("Metal4", stop, down - half, end, down + half, trans)
        drawing.box("Metal5", start - 0.2, y - 0.2, stop + 0.2, y + 0.2, trans)
        drawing.box("Metal5", stop - 0.2, down - 0.2, stop + 0.2, y + 0.2, trans)
        via(drawing, 4, start, y, trans)
        via(drawing, 4, stop, down, trans)
        return down


# one finger each, common centroid, and the right half the left half mirrored with the sides
# exchanged, so each gate has one row end: the end fingers see more of the substrate
PAIR_PATTERN = "ABABBB" "AAABAB"


def pair_row(drawing, plus, minus, tail):
    """One input pair between two dummy fingers. The gates' tracks run above the gates between vss
    guards, clear of every drain jog. Below, ap and bp lie each between vss and the other, and the
    tail's track above them, so that every drain jog runs beside a source jog alike."""
    row = Row(drawing, "n")
    row.order = ["vss", "ap", "bp", "vss/guard", tail]
    row.gate_order = ["vss/above", plus, minus, "vss/top"]
    row.twist = (plus, minus)
    finger = PAIR_W / PAIR_NG
    row.dummy(finger, PAIR_L, "left")
    for index, part in enumerate(PAIR_PATTERN):
        drain, gate = ("ap", plus) if part == "A" else ("bp", minus)
        row.mos(finger, PAIR_L, 1, drain, gate, tail, flip=index >= len(PAIR_PATTERN) // 2)
    row.dummy(finger, PAIR_L, "right")
    return row


def ddcc_bands(drawing, trans):
    rows = [pair_row(drawing, "y1", "y2", "ta"), pair_row(drawing, "y3", "x", "tb")]

    # the tails in two-finger parts, A and B alternating about their reference
    tails = Row(drawing, "n")
    tails.order = ["vss", "ta", "ib", "tb"]
    finger = TAIL_W / TAIL_NG
    tails.dummy(finger, TAIL_L, "left")
    for part in "ABABABAMBABABAB":
        if part == "M":
            tails.mos(BIAS_N_W, BIAS_N_L, 2, "ib", "ib", "vss")
        else:
            width = (TAIL_A_W if part == "A" else TAIL_W) / TAIL_NG * 2
            tails.mos(width, TAIL_L, 2, "ta" if part == "A" else "tb", "ib", "vss")
    tails.dummy(finger, TAIL_L, "right")
    rows.append(tails)

    bias = Row(drawing, "n")
    bias.order = ["vss", "ib", "pb", "nb2", "ns2", "ncp", "nr", "ncs"]
    bias.mos(BIAS_N_W, BIAS_N_L, 2, "pb", "ib", "vss")
    bias.mos(DIODE_W, DIODE_L, 1, "nb2", "nb2", "vss")
    bias.mos(DIODE_W, DIODE_L, 1, "ns2", "ns2", "vss")
    bias.mos(REPLICA_P_W, REPLICA_L, 1, "ncp", "ncp", "nr")
    bias.mos(REPLICA_S_W, REPLICA_L, 1, "ncs", "ncs", "ns2")
    rows.append(bias)

    # sinks z x z x x z x z, their cascodes z x x z, dummies at both ends of each group
    sink = Row(drawing, "n")
    sink.order = ["vss", "sx", "sz", "nb2", "ncs", "x", "z"]
    finger = SINK_W / SINK_NG
    sink.dummy(finger, SINK_L, "left")
    for side in "zxzxxzxz":
        sink.mos(finger, SINK_L, 1, "s" + side, "nb2", "vss")
    sink.dummy(finger, SINK_L, "right")
    finger = SINK_CASC_W / SINK_CASC_NG
    sink.dummy(finger, SINK_CASC_L, "left")
    for side in "zxxz":
        sink.mos(finger, SINK_CASC_L, 1, side, "ncs", "s" + side)
    sink.dummy(finger, SINK_CASC_L, "right")
    rows.append(sink)

    # under the PMOS rows, so tied above as well
    casc = Row(drawing, "n")
    casc.top_tap = True
    casc.order = ["vss", "ap", "a", "ncp", "b", "bp"]
    finger = CASC_W / CASC_NG
    casc.dummy(finger, CASC_L, "left")
    for side in "abab" "baba":
        casc.mos(finger, CASC_L, 1, side, "ncp", side + "p")
    casc.dummy(finger, CASC_L, "right")
    rows.append(casc)

    # mirror b a b a a b a b between dummies, then the bias sources and the power-down switch
    load = Row(drawing, "p")
    load.order = ["vdd", "b", "a", "pb", "nb2", "ncp", "ncs", "pdb"]
    finger = LOAD_W / LOAD_NG
    load.dummy(finger, LOAD_L, "left")
    for drain in "babaabab":
        load.mos(finger, LOAD_L, 1, drain, "b", "vdd")
    load.dummy(finger, LOAD_L, "right")
    for drain in ("nb2", "pb", "ncp", "ncs"):
        load.mos(BIAS_P_W, BIAS_P_L, BIAS_P_NG, drain, "pb", "vdd")
    load.mos(PULLUP_W, PULLUP_L, 1, "a", "pdb", "vdd")
    rows.append(load)

    xz = Row(drawing, "p")
    xz.order = ["vdd", "x", "a", "z"]
    finger = XZ_W / XZ_NG
    xz.dummy(finger, XZ_L, "left")
    for side in "zxzxxzxz":
        xz.mos(2 * finger, XZ_L, 2, side, "a", "vdd")
    xz.dummy(finger, XZ_L, "right")
    rows.append(xz)

    # rows end at one right edge, next to the channel
    right = max(r.measure() for r in rows)
    y = 0.0
    below = right
    for r in rows:
        r.y = y
        r.build(trans, right - r.measure(), below)
        below = right - r.measure()
        tracks = len(track_roles(r))
        assert 1.3 + tracks * TRACK_PITCH < r.top - r.y, "too many tracks for the row"
        y = r.top + ROW_GAP

    passives = Passives(drawing, y, 5)
    passives.resistor("rppd", RA_W, RA_L, 1, "na", "a")
    passives.resistor("rppd", RC_W, RC_L, RC_SEGMENTS, "nr", "vss")
    passives.cap(CA_SIDE, "vdd", "na")
    passives.build(trans, right - passives.measure())
    passives.track_y0 = passives.y + 0.3
    rows.append(passives)
    return rows


def divider_band(drawing, y, right):
    band = Passives(drawing, y, 3)
    band.resistor("rhigh", ARM_W, ARM_L, ARM_SEGMENTS, "inp", "mid")
    band.resistor("rhigh", ARM_W, ARM_L, ARM_SEGMENTS, "inn", "mid")
    band.cap(CDIV_SIDE, "mid", "inp")
    band.cap(CDIV_SIDE, "mid", "inn")
    band.build(pya.DTrans(), right - band.measure())
    band.track_y0 = band.y + 0.3
    return band


# a DDCC's own columns, nearest its rows first. The gates of pair A end at once, so neither
# crosses another net's column. ap and bp both lie between a mirror node and ta.
OWN_ROLES = ["y1", "y2", "ib", "pb", "nb2", "ncs", "ns2", "nr", "ncp", "tb", "na", "z", "sz", "sx", "x",
             "a", "ap", "ta", "bp", "b"]


def draw():
    drawing = Drawing()
    main_nets = {"y1": "y1m", "y2": "y2m", "x": "xm", "z": "zm", "ib": "ibm"}
    red_nets = {"y1": "mid", "y2": "mid", "x": "xr", "z": "zr", "ib": "ibr"}

    def net_map(nets, prefix):
        def net_of(role):
            role = role.split("/")[0]
            if role in SHARED:
                return role
            return nets.get(role, prefix + role)
        return net_of

    main_net = net_map(main_nets, "m_")
    red_net = net_map(red_nets, "r_")
    main = ddcc_bands(drawing, pya.DTrans())
    right = max(band.right for band in main)

    # channel: the main DDCC's own columns, the shared ones, then the redundant DDCC's mirrored
    order = [("m", role) for role in OWN_ROLES] + [("s", net) for net in SHARED] + [("r", role) for role in OWN_ROLES[::-1]]
    channel = right + WELL_MARGIN + 0.5
    position = {key: channel + index * COLUMN_PITCH for index, key in enumerate(order)}
    axis = channel + (len(order) - 1) * COLUMN_PITCH / 2
    mirror = pya.DTrans(pya.DTrans.M90, pya.DVector(2 * axis, 0))
    red = ddcc_bands(drawing, mirror)

    def own_columns(side, local):
        def columns(role):
            role = role.split("/")[0]
            key = ("s", role) if role in SHARED else (side, role)
            return [local(position[key])]
        return columns

    ends = []
    for bands, trans, side, local, net_of in ((main, pya.DTrans(), "m", lambda x: x, main_net),
                                              (red, mirror, "r", lambda x: 2 * axis - x, red_net)):
        for band in bands:
            ends += route(drawing, band, trans, own_columns(side, local), net_of)

    # the divider joins both of the redundant pair A's gate columns
    def divider_columns(role):
        if role == "mid":
            return [position[("r", "y1")], position[("r", "y2")]]
        return [position[("s", role)]]

    height = 3 * TRACK_PITCH + 4.0 + max(CDIV_SIDE + 5.0, ARM_L / ARM_SEGMENTS + 1.0)
    divider = divider_band(drawing, -(height + ROW_GAP), channel - 4.0)
    ends += route(drawing, divider, pya.DTrans(), divider_columns, lambda role: role)

    spans = {}
    for x, net, y in ends:
        spans.setdefault((x, net), []).append(y)
    pins = {}
    for (x, net), ys in sorted(spans.items()):
        drawing.box("Metal3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2, pya.DTrans())
        pins.setdefault(net, (x, max(ys)))
    for net in PORTS:
        x, y = pins[net]
        drawing.top.shapes(drawing.index["Metal3.text"]).insert(pya.DText(net, pya.DTrans(x, y)))
    return drawing


if __name__ == "__main__":
    output = os.environ.get("CORE_GDS", "build/layout/hyddcc_core.gds")
    os.makedirs(os.path.dirname(output), exist_ok=True)
    drawing = draw()
    drawing.layout.write(output)
    print(f"core.py: wrote {output}, {drawing.top.dbbox().width():.1f} x {drawing.top.dbbox().height():.1f} um")
