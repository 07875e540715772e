import os
import sys

import pya

CELL = "hyddcc_rofb_amp"

# device sizes (um), keep equal to the cell's schematic: (w, l, fingers drawn)
DIODE = (5, 1, 1)
TAIL = (20, 1, 4)
PAIR = (64, 1, 4)
LOAD = (20, 1, 2)
DRIVER = (240, 0.5, 12)
SINK = (120, 1, 12)
POWER_DOWN = (1, 0.45, 1)
RZ_W, RZ_L = 1, 8
CC_SIDE = 27

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "ThickGateOx": (44, 0), "NWell": (31, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Metal3.text": (30, 25),
}

PORTS = ["inp", "inn", "out", "ib", "pdb", "vdd", "vss"]
COLUMNS = ["inn", "d1", "tail", "inp", "d2", "nc", "out", "ib", "pdb", "vdd", "vss"]

TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
COLUMN_PITCH = 1.0
ROW_GAP = 3.0
DEVICE_GAP = 2.0

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)
index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
pcells = {}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            sys.exit(f"{CELL}: PCell {name} not found (is the kit's KLayout library loaded?)")
        pcells[key] = cell
    return pcells[key]


def shapes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return sorted((p.bbox().to_dtype(layout.dbu) for p in region.each_merged()), key=lambda b: (b.left, b.bottom))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via(lower, x, y):
    cut = {1: "Via1", 2: "Via2", 3: "Via3"}[lower]
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in {1: ("Metal1", "Metal2"), 2: ("Metal2", "Metal3"), 3: ("Metal3", "Metal4")}[lower]:
        box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


class Row:
    """Devices side by side over a tap strip; every terminal ends on Metal2."""

    def __init__(self, kind):
        self.kind = kind
        self.items = []
        self.terminals = []

    def mos(self, size, d, g, s, parts=1):
        w, l, ng = size
        cell = pcell("nmosHV" if self.kind == "n" else "pmosHV",
                     {"w": f"{w / parts:g}u", "l": f"{l:g}u", "ng": ng // parts})
        self.items.append((cell, w / ng, d, g, s))

    def dummy(self, finger, l):
        rail = "vss" if self.kind == "n" else "vdd"
        self.mos((finger, l, 1), rail, rail, rail)

    def width(self):
        return sum(cell.dbbox().width() for cell, *_ in self.items) + DEVICE_GAP * (len(self.items) - 1)

    def build(self, x0, y):
        self.y = y
        active_y = y + 1.0 + (0.92 if self.kind == "n" else 1.3)
        x = x0
        self.top = y
        gaps = []
        for cell, finger, d, g, s in self.items:
            origin = x - cell.dbbox().left
            place(cell, origin, active_y)
            strips = [origin + b.center().x for b in shapes(cell, "Metal1")]
            polys = [b.moved(pya.DVector(origin, 0)) for b in shapes(cell, "GatPoly")]
            gate_y = active_y + finger

            # gate bar above the fingers, taken out to the left of the first strip
            for poly in polys:
                box("GatPoly", poly.left, gate_y, poly.right, gate_y + 0.9)
                box("Cont", poly.center().x - 0.08, gate_y + 0.57, poly.center().x + 0.08, gate_y + 0.73)
            box("GatPoly", polys[0].left, gate_y + 0.4, polys[-1].right, gate_y + 0.9)
            gate_x = strips[0] - 0.7
            box("Metal1", gate_x - 0.2, gate_y + 0.5, polys[-1].right, gate_y + 0.8)
            via(1, gate_x, gate_y + 0.65)
            self.terminals.append((g, gate_x, gate_y + 0.65))

            # source and drain straps
            for parity, net, level in ((0, s, 0.3), (1, d, 0.7)):
                strap_y = active_y + finger * level
                xs = strips[parity::2]
                for sx in xs:
                    box("Metal1", sx - 0.145, strap_y - 0.2, sx + 0.145, strap_y + 0.2)
                    via(1, sx, strap_y)
                box("Metal2", xs[0] - 0.2, strap_y - 0.2, xs[-1] + 0.2, strap_y + 0.2)
                self.terminals.append((net, xs[0], strap_y))
            x = origin + cell.dbbox().right + DEVICE_GAP
            gaps.append(x - DEVICE_GAP / 2)
            self.top = max(self.top, gate_y + 1.2)
        right = x - DEVICE_GAP
        gaps.pop()

        # one ThickGateOx box over the row (TGO.e), the tap strip under it
        box("ThickGateOx", x0 - 0.7, active_y - (0.52 if self.kind == "n" else 0.62), right + 0.7, self.top)
        tap = pcell("ptap1" if self.kind == "n" else "ntap1", {"w": f"{right - x0 + 3:.2f}u", "l": "1u"})
        place(tap, x0 - 1.5, y)
        rail = "vss" if self.kind == "n" else "vdd"
        for tx in [x0 - 1.0, right + 1.0] + gaps:
            via(1, tx, y + 0.5)
            self.terminals.append((rail, tx, y + 0.5))
        well_top = self.top + 0.3

        # fingers this tall also get a tap over the gates, for LU.a and LU.b
        if max(item[1] for item in self.items) > 14:
            tap_y = self.top + 0.4
            place(tap, x0 - 1.5, tap_y)
            for tx in (x0 - 1.0, right + 1.0):
                via(1, tx, tap_y + 0.5)
                box("Metal2", tx - 0.2, y + 0.5, tx + 0.2, tap_y + 0.5)
            self.top = tap_y + 1.0
            well_top = self.top + 0.5
        if self.kind == "p":
            box("NWell", x0 - 2.0, y - 0.5, right + 2.0, well_top)
        self.top = max(self.top + 0.3, well_top)


class Passives:
    """The nulling resistor and the Miller capacitor side by side."""

    def __init__(self):
        self.terminals = []

    def width(self):
        resistor = pcell("rppd", {"w": f"{RZ_W:g}u", "l": f"{RZ_L:g}u", "b": 0})
        return resistor.dbbox().width() + 1.0 + DEVICE_GAP * 2 + CC_SIDE + 2.0

    def build(self, x0, y):
        self.y = y
        base = y + 3 * TRACK_PITCH + 4.0

        # rppd between d2 and nc, its far end taken 1 um aside
        resistor = pcell("rppd", {"w": f"{RZ_W:g}u", "l": f"{RZ_L:g}u", "b": 0})
        bars = shapes(resistor, "Metal1")
        low, high = sorted((bars[0], bars[-1]), key=lambda b: b.bottom)
        origin = x0 - resistor.dbbox().left
        place(resistor, origin, base)
        cx = origin + low.center().x
        far_y = base + high.center().y
        box("Metal1", cx - 0.2, far_y - 0.13, cx + 1.2, far_y + 0.13)
        for net, tx, ty in (("d2", cx, base + low.center().y), ("nc", cx + 1.0, far_y)):
            via(1, tx, ty)
            self.terminals.append((net, tx, ty))
        self.top = base + high.top + 0.5

        # cmim: top plate (TopMetal1) on nc, bottom plate (Metal5) on out
        x = origin + resistor.dbbox().right + 1.0 + DEVICE_GAP * 2
        cap = pcell("cmim", {"w": f"{CC_SIDE:g}u", "l": f"{CC_SIDE:g}u"})
        cap_y = base + 4.0
        place(cap, x, cap_y)
        box("Metal5", x, cap_y - 2.6, x + 2.0, cap_y - 0.6)
        place(pcell("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}),
              x + 1.0, cap_y - 1.6)
        self.terminals.append(("out", x + 1.0, cap_y - 1.6, "Metal3"))
        box("TopMetal1", x + CC_SIDE - 3.0, cap_y - 4.0, x + CC_SIDE - 0.5, cap_y + 2.0)
        place(pcell("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                                  "vt1_columns": 1, "vt1_rows": 1}),
              x + CC_SIDE - 1.75, cap_y - 2.75)
        self.terminals.append(("nc", x + CC_SIDE - 1.75, cap_y - 2.75, "Metal3"))
        self.top = max(self.top, cap_y + CC_SIDE + 1.0)


def route(band, column):
    """Each terminal jogs on Metal3 to its net's Metal4 track over the band, which runs to the net's column."""
    spans = {}
    nets = [net for net in COLUMNS if any(t[0] == net for t in band.terminals)]
    for number, net in enumerate(nets):
        y = band.y + 0.3 + number * TRACK_PITCH
        members = [t for t in band.terminals if t[0] == net]
        for terminal in members:
            tx, ty = terminal[1], terminal[2]
            if len(terminal) == 3:
                via(2, tx, ty)
            half = 0.2 if abs(ty - y) < 0.6 else 0.15
            box("Metal3", tx - half, ty, tx + half, y)
            via(3, tx, y)
        left = min(t[1] for t in members)
        box("Metal4", left, y - TRACK_WIDTH / 2, column[net], y + TRACK_WIDTH / 2)
        via(3, column[net], y)
        spans[net] = y
    assert 0.3 + len(nets) * TRACK_PITCH < band.top - band.y, "too many tracks for the band"
    return spans


def draw():
    # input pair in common centroid with a dummy at each end
    pair = Row("n")
    finger = PAIR[0] / PAIR[2]
    pair.dummy(finger, PAIR[1])
    for drain, gate in (("d1", "inn"), ("d2", "inp"), ("d2", "inp"), ("d1", "inn")):
        pair.mos(PAIR, drain, gate, "tail", parts=2)
    pair.dummy(finger, PAIR[1])

    # the ib mirror: diode, tail and output sink
    bias = Row("n")
    bias.mos(DIODE, "ib", "ib", "vss")
    bias.mos(TAIL, "tail", "ib", "vss")
    bias.mos(SINK, "out", "ib", "vss")

    # mirror load interdigitated, dummies at the ends
    load = Row("p")
    finger = LOAD[0] / LOAD[2]
    load.dummy(finger, LOAD[1])
    for drain in ("d1", "d2", "d2", "d1"):
        load.mos(LOAD, drain, "d1", "vdd", parts=2)
    load.dummy(finger, LOAD[1])
    load.mos(POWER_DOWN, "d2", "pdb", "vdd")

    driver = Row("p")
    driver.mos(DRIVER, "out", "d2", "vdd")

    bands = [pair, bias, load, driver, Passives()]
    right = max(band.width() for band in bands)
    y = 0.0
    for band in bands:
        band.build(right - band.width(), y)
        y = band.top + ROW_GAP

    channel = right + 4.0
    column = {net: channel + number * COLUMN_PITCH for number, net in enumerate(COLUMNS)}
    levels = {}
    for band in bands:
        for net, track_y in route(band, column).items():
            levels.setdefault(net, []).append(track_y)
    for net, ys in levels.items():
        box("Metal3", column[net] - 0.2, min(ys) - 0.2, column[net] + 0.2, max(ys) + 0.2)
    for net in PORTS:
        top.shapes(index["Metal3.text"]).insert(pya.DText(net, pya.DTrans(column[net], max(levels[net]))))


if __name__ == "__main__":
    draw()
    output = f"build/layout/{CELL}.gds"
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout.write(output)
    print(f"{CELL}: wrote {output}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
