import os
import sys

import pya

# device sizes (um); keep equal to cells/hyddcc_tgate.sp
N_W, N_NG = 20, 2
P_W, P_NG = 40, 4
L = 0.45
FINGER = 10

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "ThickGateOx": (44, 0), "NWell": (31, 0),
    "Metal1.text": (8, 25), "Metal3.text": (30, 25),
}

# the cell is symmetric about x = 0, the line that a and b run along
B_X = 3.0
LINE = 0.6
P_Y = 2.6
N_Y = P_Y + FINGER + 3.0

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("hyddcc_tgate")
index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(lower, x, y):
    cut = {1: "Via1", 2: "Via2"}[lower]
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in {1: ("Metal1", "Metal2"), 2: ("Metal2", "Metal3")}[lower]:
        box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        sys.exit(f"tgate.py: PCell {name} not found (is the kit's KLayout library loaded?)")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def shapes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return sorted((p.bbox().to_dtype(layout.dbu) for p in region.each_merged()), key=lambda b: b.left)


def mos(name, w, ng, y, gate_above):
    """A device centred on x = 0; returns the x of its source/drain strips."""
    cell = layout.create_cell(name, "SG13_dev", {"w": f"{w:g}u", "l": f"{L:g}u", "ng": ng})
    width = shapes(cell, "Metal1")[-1].right + shapes(cell, "Metal1")[0].left
    x0 = -width / 2
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x0, y)))
    polys = [b.moved(pya.DVector(x0, y)) for b in shapes(cell, "GatPoly")]
    strips = [b.center().x + x0 for b in shapes(cell, "Metal1")]

    # gate bar with a contact on every finger
    edge, sign = (y + FINGER, 1) if gate_above else (y, -1)
    for poly in polys:
        box("GatPoly", poly.left, edge, poly.right, edge + sign * 0.9)
        box("Cont", poly.center().x - 0.08, edge + sign * 0.57, poly.center().x + 0.08, edge + sign * 0.73)
    box("GatPoly", polys[0].left, edge + sign * 0.4, polys[-1].right, edge + sign * 0.9)
    box("Metal1", polys[0].left, edge + sign * 0.5, polys[-1].right, edge + sign * 0.8)
    return strips, edge + sign * 0.65


def strap(xs, y, left, right):
    for x in xs:
        box("Metal1", x - 0.145, y - 0.2, x + 0.145, y + 0.2)
        via(1, x, y)
    box("Metal2", left - 0.2, y - 0.2, right + 0.2, y + 0.2)


# pmos below in its well, nmos above; a takes the outer strips of each
p_strips, p_gate = mos("pmosHV", P_W, P_NG, P_Y, False)
n_strips, n_gate = mos("nmosHV", N_W, N_NG, N_Y, True)
for strips, y in ((p_strips, P_Y), (n_strips, N_Y)):
    a_y, b_y = y + 0.3 * FINGER, y + 0.7 * FINGER
    strap(strips[0::2], a_y, strips[0], strips[-1])
    strap(strips[1::2], b_y, -B_X, B_X)
    via(2, 0, a_y)
    for x in (-B_X, B_X):
        via(2, x, b_y)

# one ThickGateOx box over both devices (TGO.e)
box("ThickGateOx", p_strips[0] - 0.9, P_Y - 1.2, p_strips[-1] + 0.9, N_Y + FINGER + 1.2)

# taps: ntap under the pmos gate, ptap over the nmos gate
TAP_W = 2 * B_X + 2
ntap_y = 0.0
ptap_y = N_Y + FINGER + 1.5
pcell("ntap1", {"w": f"{TAP_W:g}u", "l": "1u"}, -TAP_W / 2, ntap_y)
pcell("ptap1", {"w": f"{TAP_W:g}u", "l": "1u"}, -TAP_W / 2, ptap_y)
box("NWell", -TAP_W / 2 - 0.5, ntap_y - 0.5, TAP_W / 2 + 0.5, P_Y + FINGER + 1.0)

# a up the axis from the bottom edge, b down from the top as two lines either side
a_top = N_Y + 0.3 * FINGER
box("Metal3", -LINE / 2, ntap_y, LINE / 2, a_top + 0.2)
b_top = ptap_y + 2.0
for x in (-B_X, B_X):
    box("Metal3", x - LINE / 2, P_Y + 0.7 * FINGER - 0.2, x + LINE / 2, b_top)
box("Metal3", -B_X - LINE / 2, b_top - LINE, B_X + LINE / 2, b_top)

labels = [("a", "Metal3.text", 0, ntap_y + 0.3), ("b", "Metal3.text", 0, b_top - LINE / 2),
          ("en", "Metal1.text", 0, n_gate), ("enb", "Metal1.text", 0, p_gate),
          ("vdd", "Metal1.text", 0, ntap_y + 0.5), ("vss", "Metal1.text", 0, ptap_y + 0.5)]
for text, layer, x, y in labels:
    top.shapes(index[layer]).insert(pya.DText(text, pya.DTrans(x, y)))

if __name__ == "__main__":
    output = "build/layout/hyddcc_tgate.gds"
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout.write(output)
    print(f"tgate.py: wrote {output}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
