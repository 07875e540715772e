import os
import sys

import pya

CELL = "hyddcc_bias"

# device sizes (um), keep equal to the cell's schematic: (w, l, fingers drawn)
N_MIRROR = (24, 6, 2)
N_CASCODE = (24, 2, 2)
CASCODE_BIAS = (9, 6, 1)
P_MIRROR = (16, 4, 2)
P_CASCODE = (48, 2, 4)
GATE_SWITCH = (2, 0.45, 1)
SMALL = (1, 0.45, 1)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "ThickGateOx": (44, 0), "NWell": (31, 0),
    "Metal3.text": (30, 25),
}

PORTS = ["iref", "ib0", "ib1", "ib2", "ib3", "pd", "pdb", "vdd", "vss"]
COLUMNS = ["iref", "n1", "gn", "n2", "n3", "pc", "vcp", "pa", "qa0", "qa1", "qa2", "qa3",
           "ib0", "ib1", "ib2", "ib3", "pd", "pdb", "vdd", "vss"]

TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
COLUMN_PITCH = 1.0
ROW_GAP = 3.0
DEVICE_GAP = 2.0
# wells on different nets stand 1.8 um apart (NW.b1)
WELL_GAP = 3.5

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

    def __init__(self, kind, wells=False):
        self.kind = kind
        self.wells = wells
        self.gap = WELL_GAP if wells else DEVICE_GAP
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
        return sum(cell.dbbox().width() for cell, *_ in self.items) + self.gap * (len(self.items) - 1)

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
            # a well of its own, tied to the source
            if self.wells:
                left, right = origin + cell.dbbox().left, origin + cell.dbbox().right
                tap = pcell("ntap1", {"w": f"{right - left + 1:.2f}u", "l": "1u"})
                place(tap, left - 0.5, y)
                via(1, right + 0.1, y + 0.5)
                self.terminals.append((s, right + 0.1, y + 0.5))
                box("NWell", left - 0.5, y - 0.5, right + 0.5, gate_y + 1.5)
            x = origin + cell.dbbox().right + self.gap
            gaps.append(x - self.gap / 2)
            self.top = max(self.top, gate_y + 1.2)
        right = x - self.gap
        gaps.pop()

        # one ThickGateOx box over the row (TGO.e), the tap strip under it
        box("ThickGateOx", x0 - 0.7, active_y - (0.52 if self.kind == "n" else 0.62), right + 0.7, self.top)
        if self.wells:
            self.top += 0.3
            return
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
    # nmos mirror: the reference and its two copies split and interdigitated, the outputs' pull-downs
    mirror = Row("n")
    finger = N_MIRROR[0] / N_MIRROR[2]
    mirror.dummy(finger, N_MIRROR[1])
    for drain, gate in (("n2", "gn"), ("n1", "n1"), ("n3", "gn"), ("n3", "gn"), ("n1", "n1"), ("n2", "gn")):
        mirror.mos(N_MIRROR, drain, gate, "vss", parts=2)
    mirror.dummy(finger, N_MIRROR[1])
    for output in ("ib0", "ib1", "ib2", "ib3"):
        mirror.mos(SMALL, output, "pd", "vss")

    # nmos cascodes in the same order, then the power-down gate switch
    cascode = Row("n")
    cascode.dummy(finger, N_CASCODE[1])
    for drain, source in (("pc", "n2"), ("iref", "n1"), ("vcp", "n3"), ("vcp", "n3"), ("iref", "n1"), ("pc", "n2")):
        cascode.mos(N_CASCODE, drain, "iref", source, parts=2)
    cascode.dummy(finger, N_CASCODE[1])
    cascode.mos(GATE_SWITCH, "gn", "pdb", "n1")
    cascode.mos(SMALL, "gn", "pd", "vss")

    # pmos reference and its four copies, one finger each side of the centre
    copies = Row("p")
    finger = P_MIRROR[0] / P_MIRROR[2]
    copies.dummy(finger, P_MIRROR[1])
    order = ["qa0", "qa1", "pa", "qa2", "qa3"]
    for drain in order + order[::-1]:
        copies.mos(P_MIRROR, drain, "pc", "vdd", parts=2)
    copies.dummy(finger, P_MIRROR[1])
    copies.mos(CASCODE_BIAS, "vcp", "vcp", "vdd")
    copies.mos(SMALL, "pc", "pdb", "vdd")
    copies.mos(SMALL, "vcp", "pdb", "vdd")

    # pmos cascodes, each in a well tied to its source, the reference's at the centre
    wells = Row("p", wells=True)
    finger = P_CASCODE[0] / P_CASCODE[2]
    wells.dummy(finger, P_CASCODE[1])
    for drain, source in (("ib0", "qa0"), ("ib1", "qa1"), ("pc", "pa"), ("ib2", "qa2"), ("ib3", "qa3")):
        wells.mos(P_CASCODE, drain, "vcp", source)
    wells.dummy(finger, P_CASCODE[1])

    bands = [mirror, cascode, copies, wells]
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
