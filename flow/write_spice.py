#!/usr/bin/env python3
"""Write cells/hyddcc_ctrl.sp from the Yosys JSON netlist of hyddcc_ctrl.

Usage: python3 flow/write_spice.py build/rtl/hyddcc_ctrl.json cells/hyddcc_ctrl.sp

Each mapped cell becomes an X line of the kit's sg13g2 standard-cell SPICE subcircuit, with
its pins in the order of that subcircuit's .subckt line; the cells' VDD and VSS go to the
subcircuit's vddl and vss. The kit's SPICE file is not included here: the deck (or the
signoff configuration's [spice] include) brings it in.
"""
import json
import os
import re
import sys

PORTS = ["sclk", "sdi", "sle", "rst_n", "por_n", "sdo", "t1", "t2", "t3", "t4", "t5"]
SUPPLY = {"VDD": "vddl", "VSS": "vss"}
KIT_SPICE = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def kit_pin_orders(path):
    orders = {}
    with open(path) as f:
        for line in f:
            if line.lower().startswith(".subckt"):
                words = line.split()
                orders[words[1]] = words[2:]
    return orders


def net_names(module):
    """One name a bit: a port name first, else the shortest public name, else n<bit>."""
    names = {}
    for name, net in sorted(module["netnames"].items(),
                            key=lambda kv: (kv[0] not in PORTS, kv[1].get("hide_name", 0),
                                            len(kv[0]), kv[0])):
        for i, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            label = name if len(net["bits"]) == 1 else f"{name}[{i}]"
            label = re.sub(r"[^A-Za-z0-9_]", "_", label.lstrip("\\$")).strip("_")
            names[bit] = label or f"n{bit}"
    used = set()
    for bit in sorted(names):  # make names unique
        base, k = names[bit], 1
        while names[bit] in used:
            names[bit] = f"{base}_{k}"
            k += 1
        used.add(names[bit])
    return names


def main(json_path, out_path):
    kit = os.path.expandvars(KIT_SPICE)
    orders = kit_pin_orders(kit)
    design = json.load(open(json_path))
    module = design["modules"]["hyddcc_ctrl"]
    names = net_names(module)
    for p in PORTS:
        if p not in module["ports"]:
            sys.exit(f"port {p} missing from the netlist")
    lines = []
    for inst, cell in sorted(module["cells"].items()):
        ctype = cell["type"]
        if ctype not in orders:
            sys.exit(f"{ctype} is not a kit standard cell")
        pins = []
        for pin in orders[ctype]:
            if pin in SUPPLY:
                pins.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                bit = cell["connections"][pin][0]
                if isinstance(bit, str):
                    sys.exit(f"{inst}.{pin} tied to constant {bit}: map ties with hilomap")
                pins.append(names[bit])
            else:
                sys.exit(f"{inst}: pin {pin} of {ctype} unconnected")
        # instance named by what it drives: Xff_<q> for a flop, Xg_<net> for a gate
        out = next(p for p in ("Q", "Y", "X", "L_HI", "L_LO") if p in cell["connections"])
        kind = "ff" if "CLK" in cell["connections"] else "g"
        lines.append((f"X{kind}_{names[cell['connections'][out][0]]}", pins, ctype))
    lines = [f"{label} {' '.join(pins)} {ctype}" for label, pins, ctype in sorted(lines)]
    srcs = "rtl/hyddcc_ctrl.sv, flow/synth.ys, flow/write_spice.py"
    with open(out_path, "w") as f:
        f.write("* hyddcc_ctrl: GENERATED FILE, do not edit.\n")
        f.write("* Made by `make netlist` (yosys -s flow/synth.ys; python3 flow/write_spice.py\n")
        f.write(f"* build/rtl/hyddcc_ctrl.json {out_path}) from {srcs}.\n")
        f.write("* Kit sg13g2 standard cells, mapped at typical 1.2 V 25 C; their SPICE is\n")
        f.write(f"* {KIT_SPICE}, brought in by the deck, not here.\n")
        f.write(f"* {len(lines)} cells. Supplies: cell VDD -> vddl, VSS -> vss.\n")
        f.write(f".subckt hyddcc_ctrl {' '.join(PORTS)} vddl vss\n")
        f.write("\n".join(lines) + "\n")
        f.write(".ends hyddcc_ctrl\n")


if __name__ == "__main__":
    main(*sys.argv[1:3])
