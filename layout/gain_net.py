import os
import sys

import pya

# one 1 kOhm rppd unit; keep equal to cells/hyddcc_gain_net.sp
UNIT_W, UNIT_L = 2.0, 7.47
# neighbours' pSD and EXTBlock abut: a gap under 0.31 um breaks pSD.b and EXTB.b
PITCH = 2.36

# row from left to right: R2's string takes its 17 units in this order
ORDER = ["dummy"] + ["r2"] * 8 + ["r1r", "r1"] + ["r2"] * 9 + ["dummy"]

LINK_H = 2.5
PAD_H = 0.8
CROSS_H = 10.0
RETURN_H = 20.0
SPACE = 0.4

LAYERS = {"Metal1": (8, 0), "Metal1.text": (8, 25)}


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("hyddcc_gain_net")
        self.index = {name: self.layout.layer(*ld) for name, ld in LAYERS.items()}

    def box(self, x1, y1, x2, y2):
        self.top.shapes(self.index["Metal1"]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, net, x, y):
        self.top.shapes(self.index["Metal1.text"]).insert(pya.DText(net, pya.DTrans(x, y)))

    def place(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            sys.exit(f"gain_net.py: PCell {name} not found (is the kit's KLayout library loaded?)")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def draw():
    drawing = Drawing()
    unit = {"w": f"{UNIT_W:g}u", "l": f"{UNIT_L:g}u", "b": 0}
    for index in range(len(ORDER)):
        drawing.place("rppd", unit, index * PITCH, 0.0)

    # metal covers each head up to the body: the current spreads from one narrow contact bar
    low, high = 0.0, UNIT_L

    def left(index):
        return index * PITCH + 0.02

    def right(index):
        return index * PITCH + UNIT_W - 0.02

    def link(a, b, side, height=LINK_H):
        if side == "bottom":
            drawing.box(left(a), low, right(b), low - height)
        else:
            drawing.box(left(a), high, right(b), high + height)

    # R2 from zm at the left: each unit's exit links to the next unit on alternate sides
    string = [index for index, kind in enumerate(ORDER) if kind == "r2"]
    side = "top"
    for a, b in zip(string, string[1:]):
        if b - a == 1:
            link(a, b, side)
        side = "bottom" if side == "top" else "top"
    drawing.label("zm", left(string[0]) + UNIT_W / 2, low - PAD_H / 2)
    link(string[0], string[0], "bottom", PAD_H)

    # the string crosses R1r and R1 below their x pads, which the level above reaches from Metal2
    centre = [index for index, kind in enumerate(ORDER) if kind in ("r1r", "r1")]
    before, after = centre[0] - 1, centre[-1] + 1
    riser = PAD_H + SPACE
    link(before, before, "bottom", riser)
    link(after, after, "bottom", riser)
    drawing.box(left(before), low - riser, right(after), low - riser - CROSS_H)
    for index in centre:
        link(index, index, "bottom", PAD_H)
        net = "xr" if ORDER[index] == "r1r" else "xm"
        drawing.label(net, left(index) + UNIT_W / 2, low - PAD_H / 2)

    # vcmref: R1r and R1 joined at the top, R2's last unit returns over the right-hand links
    last = string[-1]
    band = high + LINK_H + SPACE
    link(centre[0], centre[-1], "top", LINK_H + SPACE + RETURN_H)
    link(last, last, "top", LINK_H + SPACE)
    drawing.box(left(centre[0]), band, right(last), band + RETURN_H)
    drawing.label("vcmref", (centre[0] + 1) * PITCH - (PITCH - UNIT_W) / 2, high + LINK_H / 2)

    # dummies shorted to the substrate tie below the row
    tie_y = low - riser - CROSS_H - 2.0
    width = (len(ORDER) - 1) * PITCH + UNIT_W
    drawing.place("ptap1", {"w": f"{width + 2.0:g}u", "l": "1u"}, -1.0, tie_y)
    for index, kind in enumerate(ORDER):
        if kind == "dummy":
            drawing.box(left(index), tie_y + 0.5, right(index), high + 0.43)
    drawing.box(-0.92, tie_y + 0.08, width + 0.92, tie_y + 0.92)
    drawing.label("vss", width / 2, tie_y + 0.5)
    return drawing


if __name__ == "__main__":
    output = os.environ.get("GAIN_NET_GDS", "build/layout/hyddcc_gain_net.gds")
    os.makedirs(os.path.dirname(output), exist_ok=True)
    drawing = draw()
    drawing.layout.write(output)
    print(f"gain_net.py: wrote {output}, {drawing.top.dbbox().width():.1f} x {drawing.top.dbbox().height():.1f} um")
