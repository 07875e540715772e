import math
import os
import sys

import pya

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0

# (name, layers, wider than, run above, space), um
WIDE_RULES = [
    ("m1", ["Metal1"], 0.3, 1.0, 0.22),
    ("m2_m5", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("m2_m5_10um", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("tm2", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: not readable as a layout ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius_dbu, points=64):
    return pya.Polygon([pya.Point(round(radius_dbu * math.cos(2 * math.pi * k / points)),
                                  round(radius_dbu * math.sin(2 * math.pi * k / points)))
                        for k in range(points)])


def farthest_distance(targets, sources, dbu, resolution=0.01):
    """Largest distance (um) from any point of targets to the nearest source shape."""
    if targets.is_empty():
        raise LayoutError("no target shapes to measure")
    if sources.is_empty():
        raise LayoutError("no source shapes to measure from")

    def covered(distance):
        grown = sources.minkowski_sum(circle(distance / dbu)) + sources
        return (targets - grown).is_empty()

    low, high = 0.0, 1.0
    while not covered(high):
        low, high = high, high * 2
        if high > 1e5:
            raise LayoutError("targets out of reach of every source")
    if (targets - sources).is_empty():
        return 0.0
    while high - low > resolution:
        middle = (low + high) / 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def lu_b(layout, cell):
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")
    contacts = region(layout, cell, "Cont")
    nplus = (activ - psd - nwell).merged()
    ties = (activ & psd).merged() - nwell
    ties = ties.interacting(contacts)
    # a passive block has no N+ to guard, but its bulk tie must still be there
    if nplus.is_empty():
        if ties.is_empty():
            raise LayoutError("neither N+ nor a contacted substrate tie to measure")
        return 0.0, 0.0
    return farthest_distance(nplus, ties, layout.dbu), nplus.area() * layout.dbu ** 2


def interior_point(edge, step):
    # a hull edge has its shape on its right
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    cx, cy = (edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2
    return pya.Point(round(cx + dy / length * step), round(cy - dx / length * step))


def wide_spacing(metal, wider, run, space, dbu, search=1.0):
    """Violations and smallest margin (um) of the space beside parts wider than `wider`."""
    half = round(wider / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, None
    pairs = metal.space_check(round((space + search) / dbu), False, pya.Region.Projection,
                              None, round(run / dbu) + 1, None)
    violations, margin = 0, None
    for pair in pairs.each():
        on_wide = False
        for edge in (pair.first, pair.second):
            point = interior_point(edge, 2)
            probe = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if not (probe & wide).is_empty():
                on_wide = True
        if not on_wide:
            continue
        distance = pair.distance() * dbu
        if distance < space - 1e-9:
            violations += 1
        margin = distance - space if margin is None else min(margin, distance - space)
    return violations, margin


def measure(path):
    layout, cell = read(path)
    figures = {}
    distance, area = lu_b(layout, cell)
    figures["lu_b_max_um"] = distance
    figures["lu_b_nplus_um2"] = area
    total = 0
    for name, layers, wider, run, space in WIDE_RULES:
        count, margin = 0, None
        for layer in layers:
            layer_count, layer_margin = wide_spacing(region(layout, cell, layer), wider, run, space, layout.dbu)
            count += layer_count
            if layer_margin is not None:
                margin = layer_margin if margin is None else min(margin, layer_margin)
        figures[f"wide_{name}_violations"] = count
        if margin is not None:
            figures[f"wide_{name}_margin_um"] = margin
        total += count
    figures["wide_metal_violations"] = total
    return figures


def netlist_cells(path):
    names = set()
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                names.add(words[1])
    if not names:
        raise LayoutError(f"{path}: no subcircuit")
    return names


def main(path, netlist=None):
    try:
        if netlist:
            # the layout measured must be the cell that was extracted
            layout, cell = read(path)
            if cell.name not in netlist_cells(netlist):
                raise LayoutError(f"{path}: top cell {cell.name} is not in {netlist}")
        figures = measure(path)
    except LayoutError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    path = globals().get("gds") or (sys.argv[1] if len(sys.argv) > 1 else "build/layout/hyddcc_core.gds")
    status = main(path, os.environ.get("SIGNOFF_NETLIST"))
    if status:
        sys.exit(status)
