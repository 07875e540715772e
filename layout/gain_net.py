import os
import sys

import pya

# one 1 kOhm rppd unit; keep equal to cells/hyddcc_gain_net.sp
UNIT_W, UNIT_L = 2.0, 7.47
# neighbours' pSD and EXTBlock abut: a gap under 0.31 um breaks pSD.b and EXTB.b
PITCH = 2.36

# row from left to right: R2's string takes its 17 units in this order
ORDER = ["dummy"] + ["r2"] * 8 + ["r1r", "r1"] + ["r2"] * 9 + ["dummy"]

# Metal1 space beside lines over 0.3 um (M1.e) and beside plates over 10 um (M1.f)
SPACE = 0.22
WIDE_SPACE = 0.6

# the kit's Metal1 bar over each head's contact bar
BAR_LOW, BAR_HIGH = -0.43, -0.13
BAR_CENTRE = -0.28

BODY_GAP = 0.3
LINK_H = 3.0
CROSS_H = 4.0
RETURN_H = 20.0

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

    # each head's metal covers its half of the body, so that the current leaves the contact bar on
    # both sides and crosses the gap to the next unit over the bodies as well as outside the row
    low, high = 0.0, UNIT_L
    middle_low, middle_high = (UNIT_L - BODY_GAP) / 2, (UNIT_L + BODY_GAP) / 2
    # head metal grows to SPACE from the neighbour's
    widen = (PITCH - UNIT_W + 0.04 - SPACE) / 2

    def left(index):
        return index * PITCH + 0.02 - widen

    def right(index):
        return index * PITCH + UNIT_W - 0.02 + widen

    def centre_x(index):
        return index * PITCH + UNIT_W / 2

    def link(a, b, side, height=LINK_H):
        if side == "bottom":
            drawing.box(left(a), low - height, right(b), middle_low)
        else:
            drawing.box(left(a), middle_high, right(b), high + height)

    # R2 from zm at the left: each unit's exit links to the next unit on alternate sides
    string = [index for index, kind in enumerate(ORDER) if kind == "r2"]
    side = "top"
    for a, b in zip(string, string[1:]):
        if b - a == 1:
            link(a, b, side)
        side = "bottom" if side == "top" else "top"
    link(string[0], string[0], "bottom", -BAR_LOW)
    drawing.label("zm", centre_x(string[0]), BAR_CENTRE)

    # the string crosses R1r and R1 around their x pads, islands that the level above reaches from Metal2
    centre = [index for index, kind in enumerate(ORDER) if kind in ("r1r", "r1")]
    for index in centre:
        drawing.label("xr" if ORDER[index] == "r1r" else "xm", centre_x(index), BAR_CENTRE)
    before, after = centre[0] - 1, centre[-1] + 1
    cross_low = low - LINK_H - CROSS_H
    drawing.box(left(before), BAR_HIGH + SPACE, right(after), middle_low)
    drawing.box(left(before), cross_low, right(before), middle_low)
    drawing.box(left(after), cross_low, right(after), middle_low)
    drawing.box(left(before), cross_low, right(after), BAR_LOW - SPACE)

    # vcmref's port sits on R2's last head, so that R1 and R1r carry the way back over the
    # right-hand links and R2 none of it. The right dummy, shorted to vcmref, widens the way in.
    last = string[-1]
    dummy = len(ORDER) - 1
    band = high + LINK_H + SPACE
    drawing.box(left(centre[0]), middle_high, right(centre[-1]), band)
    drawing.box(left(last), middle_high, right(dummy), band)
    drawing.box(left(dummy), BAR_LOW, right(dummy), band)
    drawing.box(left(before - 1), band, right(dummy), band + RETURN_H)
    drawing.label("vcmref", centre_x(last), high - BAR_CENTRE)

    # left dummy shorted to the substrate tie below the row
    width = (len(ORDER) - 1) * PITCH + UNIT_W
    tie_y = cross_low - WIDE_SPACE - 0.08 - 1.0
    drawing.place("ptap1", {"w": f"{width + 2.0:g}u", "l": "1u"}, -1.0, tie_y)
    drawing.box(left(0), tie_y + 0.5, right(0), high - BAR_LOW)
    drawing.box(-0.92, tie_y + 0.08, width + 0.92, tie_y + 0.92)
    drawing.label("vss", width / 2, tie_y + 0.5)
    return drawing


if __name__ == "__main__":
    output = os.environ.get("GAIN_NET_GDS", "build/layout/hyddcc_gain_net.gds")
    os.makedirs(os.path.dirname(output), exist_ok=True)
    drawing = draw()
    drawing.layout.write(output)
    print(f"gain_net.py: wrote {output}, {drawing.top.dbbox().width():.1f} x {drawing.top.dbbox().height():.1f} um")
