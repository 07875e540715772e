import os
import sys

import pya

# one 10 kOhm rppd unit; keep equal to cells/hyddcc_out_net.sp
UNIT_W, UNIT_L = 2.0, 77.13
# neighbours' pSD and EXTBlock abut: a gap under 0.31 um breaks pSD.b and EXTB.b
PITCH = 2.36

# row: R4's five units (a) about R3 (b), a dummy at each end
ORDER = "daabaaad"
R4 = ["out", 1, 2, 4, 5, 6, "fbn"]
R3 = ["fbn", 3, "vcmref"]

TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal1.text": (8, 25), "Metal3.text": (30, 25),
}


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("hyddcc_out_net")
        self.index = {name: self.layout.layer(*ld) for name, ld in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, net, x, y):
        self.top.shapes(self.index[layer + ".text"]).insert(pya.DText(net, pya.DTrans(x, y)))

    def place(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            sys.exit(f"out_net.py: PCell {name} not found (is the kit's KLayout library loaded?)")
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

    # out enters R4 at the bottom, which puts fbn on top for R3 as well
    nets = heads(R4, "bottom")
    nets.update(heads(R3, "top"))
    points = {}
    for (index, side), net in nets.items():
        points.setdefault((side, net), []).append(index * PITCH + UNIT_W / 2)

    # each head rises on Metal2 to its net's Metal3 track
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
            drawing.box("Metal3", min(xs) - 0.41, y - TRACK_WIDTH / 2, max(xs) + 0.41, y + TRACK_WIDTH / 2)
            tracks[net] = (min(xs), y)
    for net in ("out", "fbn", "vcmref"):
        drawing.label("Metal3", net, *tracks[net])

    # dummies shorted to the substrate tie below the tracks
    tie_y = bar["bottom"] - 1.5 - len([1 for s, _ in points if s == "bottom"]) * TRACK_PITCH - 1.5
    width = (len(ORDER) - 1) * PITCH + UNIT_W
    drawing.place("ptap1", {"w": f"{width + 2.0:g}u", "l": "1u"}, -1.0, tie_y)
    for index, kind in enumerate(ORDER):
        if kind == "d":
            drawing.box("Metal1", index * PITCH + 0.02, tie_y + 0.5, index * PITCH + UNIT_W - 0.02, UNIT_L + 0.43)
    drawing.box("Metal1", -0.92, tie_y + 0.08, width + 0.92, tie_y + 0.92)
    drawing.label("Metal1", "vss", width / 2, tie_y + 0.5)
    return drawing


if __name__ == "__main__":
    output = os.environ.get("OUT_NET_GDS", "build/layout/hyddcc_out_net.gds")
    os.makedirs(os.path.dirname(output), exist_ok=True)
    drawing = draw()
    drawing.layout.write(output)
    print(f"out_net.py: wrote {output}, {drawing.top.dbbox().width():.1f} x {drawing.top.dbbox().height():.1f} um")
