import os
import sys

import numpy as np
import pya
import scipy.sparse
import scipy.sparse.linalg

from rules import LayoutError, netlist_cells, read

METAL1, METAL1_TEXT, CONT = (8, 0), (8, 25), (6, 0)

# Metal1 sheet resistance, typical and high, from the kit's Magic extraction rules
SHEET_OHM = 0.110
SHEET_HIGH_OHM = 0.135

# the level above lands one Via1 cut on each port label
PORT_UM = 0.19

# grid lines fine at every edge and growing away from it. A coarser grid reads higher, and this
# one about 2 % above a grid four times finer.
FINE_UM = 0.01
GROWTH = 0.25
COARSE_UM = 0.2

STRINGS = {"r2": "zm", "r1": "xm", "r1r": "xr"}
COMMON = "vcmref"


def boxes(region):
    result = []
    for polygon in region.each_merged():
        for part in polygon.decompose_trapezoids(pya.Polygon.TD_htrapezoids):
            box = part.bbox()
            if part.area() != box.area():
                raise LayoutError(f"non-Manhattan Metal1 near {box}")
            result.append(box)
    return result


def lines(low, high, edges, fine, growth, coarse):
    edges = np.unique(np.clip(np.asarray(edges, float), low, high))
    result = [low]
    while result[-1] < high - 1e-9:
        here = result[-1]
        distance = np.min(np.abs(edges - here))
        step = min(coarse, fine + growth * distance)
        ahead = edges[edges > here + 1e-9]
        result.append(min(here + step, ahead[0]) if len(ahead) else min(here + step, high))
    return np.array(result)


def squares(metal, source, sink, dbu):
    """Resistance in squares between two electrode regions inside one piece of metal."""
    # a port on the contact bar itself is reached straight down
    if not (sink & source & metal).is_empty() and ((sink - source) & metal).is_empty():
        return 0.0
    sink = sink - source
    metal_boxes = boxes(metal)
    electrodes = [boxes(source & metal), boxes(sink & metal)]
    if not electrodes[0] or not electrodes[1]:
        raise LayoutError("an electrode lies outside its metal")
    everything = metal_boxes + electrodes[0] + electrodes[1]
    x = lines(metal.bbox().left * dbu, metal.bbox().right * dbu,
              [v * dbu for b in everything for v in (b.left, b.right)], FINE_UM, GROWTH, COARSE_UM)
    y = lines(metal.bbox().bottom * dbu, metal.bbox().top * dbu,
              [v * dbu for b in everything for v in (b.bottom, b.top)], FINE_UM, GROWTH, COARSE_UM)
    xc, yc = (x[1:] + x[:-1]) / 2, (y[1:] + y[:-1]) / 2
    dx, dy = np.diff(x), np.diff(y)

    def mask(box_list):
        result = np.zeros((len(xc), len(yc)), bool)
        for b in box_list:
            i = slice(*np.searchsorted(xc, [b.left * dbu, b.right * dbu]))
            j = slice(*np.searchsorted(yc, [b.bottom * dbu, b.top * dbu]))
            result[i, j] = True
        return result

    inside = mask(metal_boxes)
    fixed = np.full(inside.shape, np.nan)
    fixed[mask(electrodes[1]) & inside] = 0.0
    fixed[mask(electrodes[0]) & inside] = 1.0
    free = inside & np.isnan(fixed)
    index = np.full(inside.shape, -1)
    index[free] = np.arange(free.sum())

    # face conductances, x then y
    faces = []
    gx = dy[None, :] / ((dx[:-1] + dx[1:]) / 2)[:, None]
    faces.append(((slice(None, -1), slice(None)), (slice(1, None), slice(None)), np.broadcast_to(gx, (len(xc) - 1, len(yc)))))
    gy = dx[:, None] / ((dy[:-1] + dy[1:]) / 2)[None, :]
    faces.append(((slice(None), slice(None, -1)), (slice(None), slice(1, None)), np.broadcast_to(gy, (len(xc), len(yc) - 1))))

    n = int(free.sum())
    rows, cols, values = [], [], []
    diagonal = np.zeros(n)
    rhs = np.zeros(n)
    current = 0.0
    for a, b, g in faces:
        both = inside[a] & inside[b]
        for p, q in ((a, b), (b, a)):
            ip, iq = index[p][both], index[q][both]
            fq, gg = fixed[q][both], g[both]
            own = ip >= 0
            np.add.at(diagonal, ip[own], gg[own])
            link = own & (iq >= 0)
            rows.append(ip[link])
            cols.append(iq[link])
            values.append(-gg[link])
            edge = own & (iq < 0)
            np.add.at(rhs, ip[edge], gg[edge] * fq[edge])
    rows.append(np.arange(n))
    cols.append(np.arange(n))
    values.append(diagonal)
    matrix = scipy.sparse.csc_matrix((np.concatenate(values), (np.concatenate(rows), np.concatenate(cols))), shape=(n, n))
    potential = fixed.copy()
    potential[free] = scipy.sparse.linalg.spsolve(matrix, rhs)

    for a, b, g in faces:
        both = inside[a] & inside[b]
        for p, q in ((a, b), (b, a)):
            leaving = both & (fixed[p] == 1.0) & ~(fixed[q] == 1.0)
            current += float(np.sum(g[leaving] * (1.0 - potential[q][leaving])))
    if not current > 0:
        raise LayoutError("no current between the electrodes")
    return 1.0 / current


class Network:
    def __init__(self, layout, top):
        self.dbu = layout.dbu
        metal = layout.find_layer(*METAL1)
        if metal is None:
            raise LayoutError("no Metal1")
        self.pieces = list(pya.Region(top.begin_shapes_rec(metal)).merged().each())
        self.labels = {}
        text = layout.find_layer(*METAL1_TEXT)
        if text is not None:
            for shape in top.shapes(text).each():
                if shape.is_text():
                    self.labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)
        contact = layout.find_layer(*CONT)
        self.heads = []
        for instance in top.each_inst():
            if not instance.cell.name.startswith("rppd"):
                continue
            bars = [shape.bbox().transformed(instance.trans) for shape in instance.cell.shapes(contact).each()]
            if len(bars) != 2:
                raise LayoutError(f"rppd at {instance.trans.disp} has {len(bars)} contact bars, expected two")
            unit = len(self.heads) // 2
            self.heads += [(unit, bar) for bar in bars]
        if not self.heads:
            raise LayoutError("no rppd units")

    def piece_of(self, box):
        found = [k for k, piece in enumerate(self.pieces) if piece.inside(box.center()) and pya.Region(piece).covering(pya.Region(box)).count()]
        if len(found) != 1:
            raise LayoutError(f"contact bar at {box} lies in {len(found)} Metal1 pieces")
        return found[0]

    def port(self, name):
        points = self.labels.get(name, [])
        if len(points) != 1:
            raise LayoutError(f"{len(points)} labels {name}, expected one")
        point = points[0]
        half = round(PORT_UM / 2 / self.dbu)
        box = pya.Box(point.x - half, point.y - half, point.x + half, point.y + half)
        found = [k for k, piece in enumerate(self.pieces) if piece.inside(point)]
        if len(found) != 1:
            raise LayoutError(f"label {name} lies on {len(found)} Metal1 pieces")
        return found[0], pya.Region(box)

    def string(self, start):
        """Metal steps from port start to the common port, as (kind, piece, source, sink)."""
        piece_of_head = [self.piece_of(bar) for _, bar in self.heads]
        # units with both heads on one piece, such as shorted dummies, carry no current
        for k in range(0, len(piece_of_head), 2):
            if piece_of_head[k] == piece_of_head[k + 1]:
                piece_of_head[k] = piece_of_head[k + 1] = None
        begin, begin_port = self.port(start)
        end, end_port = self.port(COMMON)
        here = [k for k, p in enumerate(piece_of_head) if p == begin]
        if len(here) != 1:
            raise LayoutError(f"port {start} reaches {len(here)} heads, expected one")
        head = here[0]
        steps = [(start, begin, begin_port, pya.Region(self.heads[head][1]))]
        units = 0
        while True:
            units += 1
            if units > len(self.heads):
                raise LayoutError(f"{start} string does not reach {COMMON}")
            unit = self.heads[head][0]
            head = next(k for k, (u, _) in enumerate(self.heads) if u == unit and k != head)
            piece = piece_of_head[head]
            if piece == end:
                steps.append((COMMON, piece, pya.Region(self.heads[head][1]), end_port))
                return steps, units
            others = [k for k, p in enumerate(piece_of_head) if p == piece and k != head]
            if len(others) != 1:
                raise LayoutError(f"{start} string: a link with {len(others) + 1} heads")
            steps.append(("link", piece, pya.Region(self.heads[head][1]), pya.Region(self.heads[others[0]][1])))
            head = others[0]


def measure(path, verbose=False):
    layout, top = read(path)
    network = Network(layout, top)
    figures = {}
    for name, start in STRINGS.items():
        steps, units = network.string(start)
        total = 0.0
        for kind, piece, source, sink in steps:
            value = squares(pya.Region(network.pieces[piece]), source, sink, network.dbu)
            total += value
            if verbose:
                print(f"  {name} {kind}: {value:.3f} sq", file=sys.stderr)
        figures[f"{name}_units"] = units
        figures[f"{name}_squares"] = total
        figures[f"{name}_ohm"] = total * SHEET_OHM
        figures[f"{name}_high_ohm"] = total * SHEET_HIGH_OHM
    return figures


def main(path, netlist=None, verbose=False):
    try:
        if netlist:
            # the layout measured must be the cell that was extracted
            layout, cell = read(path)
            if cell.name not in netlist_cells(netlist):
                raise LayoutError(f"{path}: top cell {cell.name} is not in {netlist}")
        figures = measure(path, verbose)
    except LayoutError as error:
        print(f"series_metal.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    arguments = [a for a in sys.argv[1:] if a != "-v"]
    path = arguments[0] if arguments else "build/layout/hyddcc_gain_net.gds"
    sys.exit(main(path, os.environ.get("SIGNOFF_NETLIST"), "-v" in sys.argv))
