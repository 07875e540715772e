import os
import sys

import pya

# the rppd unit of Rin and Rf, Rcomp and the Ccomp array; keep equal to cells/hyddcc_rofb_net.sp
UNIT_W, UNIT_L = 1.0, 46.18
# neighbours' pSD and EXTBlock abut: a gap under 0.31 um breaks pSD.b and EXTB.b
PITCH = 1.36
RC_W, RC_L = 2.0, 5.54
CAP_SIDE, CAP_PITCH, CAP_COUNT = 59.3, 62.0, 3

# row: Rin (a) and Rf (b) interdigitated, a dummy at each end
ORDER = "dabaababad"
RIN = ["zr", 8, 6, 4, 3, 1, "ns"]
RF = ["ns", 2, 5, 7, "fb"]

TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "Metal1.text": (8, 25), "Metal3.text": (30, 25),
}


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("hyddcc_rofb_net")
        self.index = {name: self.layout.layer(*ld) for name, ld in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, net, x, y):
        self.top.shapes(self.index[layer + ".text"]).insert(pya.DText(net, pya.DTrans(x, y)))

    def place(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            sys.exit(f"rofb_net.py: PCell {name} not found (is the kit's KLayout library loaded?)")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via(drawing, lower, x, y):
    # two cuts side by side: each cut adds up to 20 Ohm in series with a unit
    cut = {1: "Via1", 2: "Via2"}[lower]
    for offset in (-0.205, 0.205):
        drawing.box(cut, x + offset - 0.095, y - 0.095, x + offset + 0.095, y + 0.095)
    for metal in {1: ("Metal1", "Metal2"), 2: ("Metal2", "Metal3")}[lower]:
        drawing.box(metal, x - 0.41, y - 0.2, x + 0.41, y + 0.2)


def heads(chain, entry):
    """Net of each (unit, side) head along a series chain, each unit's exit opposite its entry."""
    first, units, last = chain[0], chain[1:-1], chain[-1]
    nets = {}
    net, side = first, entry
    for number, unit in enumerate(units):
        nets[(unit, side)] = net
        side = "top" if side == "bottom" else "bottom"
        net = last if number == len(units) - 1 else f"{first}_{number + 1}"
        nets[(unit, side)] = net
    return nets


def draw():
    drawing = Drawing()
    unit = {"w": f"{UNIT_W:g}u", "l": f"{UNIT_L:g}u", "b": 0}
    for index in range(len(ORDER)):
        drawing.place("rppd", unit, index * PITCH, 0.0)
    bar = {"bottom": -0.28, "top": UNIT_L + 0.28}

    # Rcomp beside the row, its top head level with the units'
    rc_x = len(ORDER) * PITCH + 1.0
    rc_y = UNIT_L - RC_L
    drawing.place("rppd", {"w": f"{RC_W:g}u", "l": f"{RC_L:g}u", "b": 0}, rc_x, rc_y)

    # Rin from zr enters at the bottom, so ns is on top for both chains and fb below
    nets = heads(RIN, "bottom")
    nets.update(heads(RF, "top"))
    points = {}
    for (index, side), net in nets.items():
        points.setdefault((side, net), []).append(index * PITCH + UNIT_W / 2)
    points[("top", "ns")].append(rc_x + RC_W / 2)

    # each head rises on Metal2 to its net's Metal3 track
    cap_x = rc_x + RC_W + 10.0
    tracks = {}
    for side in ("top", "bottom"):
        sign = 1 if side == "top" else -1
        names = [net for s, net in points if s == side]
        for number, net in enumerate(names):
            y = bar[side] + sign * (1.5 + number * TRACK_PITCH)
            xs = points[(side, net)]
            for x in xs:
                via(drawing, 1, x, bar[side])
                drawing.box("Metal2", x - 0.15, bar[side], x + 0.15, y)
                via(drawing, 2, x, y)
            right = cap_x - 2.0 if net == "fb" else max(xs)
            drawing.box("Metal3", min(xs) - 0.2, y - TRACK_WIDTH / 2, right + 0.2, y + TRACK_WIDTH / 2)
            tracks[net] = (min(xs), y)
    for net in ("zr", "ns", "fb"):
        drawing.label("Metal3", net, *tracks[net])

    # Ccomp: a 3 x 3 cmim array on one Metal5 sheet (fb), its top plates joined on TopMetal1 (nc)
    cap_y = -40.0
    span = (CAP_COUNT - 1) * CAP_PITCH + CAP_SIDE
    drawing.box("Metal5", cap_x - 4.0, cap_y - 0.6, cap_x + span + 0.6, cap_y + span + 0.6)
    gap = CAP_PITCH - CAP_SIDE
    for column in range(CAP_COUNT):
        for row in range(CAP_COUNT):
            x, y = cap_x + column * CAP_PITCH, cap_y + row * CAP_PITCH
            drawing.place("cmim", {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"}, x, y)
            middle_x, middle_y = x + CAP_SIDE / 2, y + CAP_SIDE / 2
            if column + 1 < CAP_COUNT:
                drawing.box("TopMetal1", x + CAP_SIDE - 1.0, middle_y - 2.5, x + CAP_PITCH + 1.0, middle_y + 2.5)
            if row + 1 < CAP_COUNT:
                drawing.box("TopMetal1", middle_x - 2.5, y + CAP_SIDE - 1.0, middle_x + 2.5, y + CAP_PITCH + 1.0)
    drawing.place("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
                  cap_x - 2.0, tracks["fb"][1])

    # nc: Rcomp's lower head to the top plates, clear of the Metal5 sheet
    nc_x, nc_y = cap_x - 6.5, rc_y - 0.28
    drawing.box("Metal1", rc_x + RC_W - 0.02, nc_y - 0.2, nc_x + 0.35, nc_y + 0.2)
    drawing.place("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                                "vt1_columns": 1, "vt1_rows": 1}, nc_x, nc_y)
    drawing.box("TopMetal1", nc_x - 0.82, nc_y - 1.5, cap_x + 2.0, nc_y + 1.5)

    # dummies shorted to the substrate tie below the tracks
    tie_y = bar["bottom"] - 1.5 - len([1 for s, _ in points if s == "bottom"]) * TRACK_PITCH - 1.5
    width = rc_x + RC_W
    drawing.place("ptap1", {"w": f"{width + 2.0:g}u", "l": "1u"}, -1.0, tie_y)
    for index, kind in enumerate(ORDER):
        if kind == "d":
            drawing.box("Metal1", index * PITCH + 0.02, tie_y + 0.5, index * PITCH + UNIT_W - 0.02, UNIT_L + 0.43)
    drawing.box("Metal1", -0.92, tie_y + 0.08, width + 0.92, tie_y + 0.92)
    drawing.label("Metal1", "vss", width / 2, tie_y + 0.5)
    return drawing


if __name__ == "__main__":
    output = os.environ.get("ROFB_NET_GDS", "build/layout/hyddcc_rofb_net.gds")
    os.makedirs(os.path.dirname(output), exist_ok=True)
    drawing = draw()
    drawing.layout.write(output)
    print(f"rofb_net.py: wrote {output}, {drawing.top.dbbox().width():.1f} x {drawing.top.dbbox().height():.1f} um")
