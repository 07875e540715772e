"""Post script of the ddcc_core bench: the wiring capacitance from y1m and from y2m to nodes that
do not follow the input common mode, read from the extracted core in the run's folder, and their
difference. Behind the source resistance that difference turns the common mode into a
differential input (design review D1)."""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hyddcc_meas as m  # noqa: E402

CELL = "hyddcc_core"
INPUTS = ("y1m", "y2m")
# the gates of pair A in each DDCC; with the inputs they make up the driven nodes
PAIR_GATES = ({"y1m", "y2m"}, {"mid"})
DRIVEN = {"inp", "inn"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)", text)
    if not match:
        raise m.MeasureError(f"capacitance {text} not understood")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_cell(path):
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", CELL]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and words:
            lines.append(words)
    raise m.MeasureError(f"{path}: no subcircuit {CELL}")


def followers(lines):
    """The common-mode nodes: the inputs, pair A's gates, pair A's tail in each DDCC (the one node
    that every finger of the pair shares, since the extraction may swap source and drain) and the
    nodes inside the divider's rhigh arms."""
    nodes = set(DRIVEN)
    for gates in PAIR_GATES:
        nodes |= gates
        fingers = [{words[1], words[3]} for words in lines
                   if words[0][0] in "Xx" and len(words) > 5 and words[5].startswith("sg13_hv_") and words[2] in gates]
        if not fingers:
            raise m.MeasureError(f"no device on {sorted(gates)}")
        nodes |= set.intersection(*fingers)
    arms = [words[1:3] for words in lines if words[0][0] in "Xx" and "rhigh" in words]
    grown = True
    while grown:
        grown = False
        for a, b in arms:
            if (a in nodes) != (b in nodes):
                nodes.update((a, b))
                grown = True
    return nodes


def main():
    path = m.run_dir() / "cells.spice"
    lines = read_cell(path)
    moving = followers(lines)
    fixed = {name: 0.0 for name in INPUTS}
    for words in lines:
        if words[0][0] not in "Cc":
            continue
        a, b = words[1], words[2]
        for name, other in ((a, b), (b, a)):
            if name in fixed and other not in moving:
                fixed[name] += value(words[3])
    if not fixed["y1m"] or not fixed["y2m"]:
        raise m.MeasureError(f"{path}: no wiring capacitance on y1m or y2m, not an extracted core")
    m.emit({
        "y1m_fixed_ff": fixed["y1m"] * 1e15,
        "y2m_fixed_ff": fixed["y2m"] * 1e15,
        "y_fixed_imbalance_ff": abs(fixed["y1m"] - fixed["y2m"]) * 1e15,
    })


if __name__ == "__main__":
    main()
