#!/usr/bin/env python3
"""Write cells/hyddcc_ctrl.sp from the flow's final netlist of hyddcc_ctrl.

    python3 flow/write_spice.py WORK_HOME OUT.sp
    python3 flow/write_spice.py --compare COMMITTED.sp WORK_HOME OUT.sp

WORK_HOME is the folder that flow/run_flow.sh ran in. Each cell instance becomes an X line of
the kit's sg13g2 standard-cell subcircuit, pins in that subcircuit's order, cell VDD on vddl and
VSS on vss. Cells whose kit subcircuit holds no device (fill) or that the kit's SPICE lacks
(tap) are left out. With --compare, the netlist is written to OUT.sp and compared with
COMMITTED.sp line by line, and netlist_differences is printed.
"""
import difflib
import os
import re
import sys
from pathlib import Path

DESIGN = "hyddcc_ctrl"
FINAL = f"results/ihp-sg13g2/{DESIGN}/base/6_final.v"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PORTS = ["sclk", "sdi", "sle", "rst_n", "por_n", "sdo", "t1", "t2", "t3", "t4", "t5"]
SUPPLY = {"VDD": "vddl", "VSS": "vss"}
PHYSICAL_ONLY = ("sg13g2_fill_", "sg13g2_tap")


class NetlistError(Exception):
    pass


def kit_cells(path):
    """Pin order of each kit subcircuit, and whether it holds any device."""
    pins, devices, current = {}, {}, None
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's SPICE: {error}") from None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            pins[current] = words[2:]
            devices[current] = 0
        elif head == ".ends":
            current = None
        elif current and head[0] in "mxrcd":
            devices[current] += 1
    return pins, devices


def identifier(text):
    """A Verilog identifier, escaped or plain, with brackets made SPICE-safe."""
    name = text.strip().lstrip("\\")
    name = name.replace("$_DFF_PN0_", "")
    name = re.sub(r"[^A-Za-z0-9_]+", "_", name)
    name = re.sub(r"_+", "_", name).strip("_")
    # Yosys' numbered nets (_0_) would otherwise read as SPICE ground
    return f"n{name}" if not name or name[0].isdigit() else name


def parse_verilog(text):
    """Ports and cell instances of the one module in a flat gate-level netlist."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\w+)", text)
    if modules != [DESIGN]:
        raise NetlistError(f"expected the one module {DESIGN}, found {modules}")
    body = text.split(";", 1)[1].rsplit("endmodule", 1)[0]
    ports, instances = {}, []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output"):
            for name in statement.split()[1:]:
                ports[identifier(name.strip(","))] = keyword
        elif keyword == "wire":
            continue
        elif keyword == "assign":
            raise NetlistError(f"an assign in the final netlist: {statement}")
        else:
            match = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement)
            if not match:
                raise NetlistError(f"cannot read: {statement[:80]}")
            cell, name, pinlist = match.groups()
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+|[\w\[\]']*)\s*\)", pinlist):
                if not net:
                    continue
                if "'" in net:
                    raise NetlistError(f"{name}.{pin} tied to a constant {net}")
                pins[pin] = identifier(net)
            instances.append((cell, name, pins))
    return ports, instances


def net_names(instances):
    """Readable names for the flow's numbered nets: a port's buffered copy, the net that
    feeds an output buffer, a hold-repair delay's output."""
    rename = {}
    flops = {}
    for cell, name, pins in instances:
        if cell.startswith("sg13g2_dfr") and identifier(name) != pins.get("Q"):
            flops[pins["Q"]] = identifier(name)
        elif name.startswith("input") and "X" in pins:
            rename[pins["X"]] = f"{pins['A']}_buf"
        elif name.startswith("output") and "A" in pins:
            rename[pins["A"]] = f"{pins['X']}_core"
        elif name.startswith("hold") and "X" in pins:
            rename[pins["X"]] = f"{pins['A']}_dly"
    # a flop's output is named after its register, ahead of any buffer it feeds
    rename.update(flops)
    # a delayed copy of a renamed net follows its source's new name
    for net, new in list(rename.items()):
        source = new.rsplit("_", 1)[0]
        if new.endswith("_dly") and source in rename:
            rename[net] = f"{rename[source]}_dly"
    return rename


def instance_name(cell, name, pins, nets):
    if cell.startswith("sg13g2_dfr"):
        return f"Xff_{identifier(name)}"
    if name.startswith("input"):
        return f"Xin_{pins['A']}"
    if name.startswith("output"):
        return f"Xout_{pins['X']}"
    if name.startswith("hold"):
        return f"Xhold_{nets(pins['A'])}"
    if name.startswith("clkbuf"):
        return f"Xclk_{identifier(name)}"
    output = next((pins[p] for p in ("Y", "X", "Q", "L_HI", "L_LO") if p in pins), None)
    if output is None:
        raise NetlistError(f"{name}: no output pin")
    return f"Xg_{nets(output)}"


def netlist(work, kit_path):
    final = Path(work) / FINAL
    try:
        text = final.read_text()
    except OSError as error:
        raise NetlistError(f"no final netlist: {error}") from None
    ports, instances = parse_verilog(text)
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"ports {sorted(ports)}, expected {sorted(PORTS)}")
    pins_of, devices_of = kit_cells(kit_path)
    rename = net_names(instances)

    def nets(net):
        return rename.get(net, net)

    lines, left_out = [], {}
    for cell, name, pins in instances:
        if cell not in pins_of or devices_of[cell] == 0:
            if cell.startswith(PHYSICAL_ONLY):
                left_out[cell] = left_out.get(cell, 0) + 1
                continue
            raise NetlistError(f"{name}: {cell} has no devices in the kit's SPICE")
        row = []
        for pin in pins_of[cell]:
            if pin in SUPPLY:
                row.append(SUPPLY[pin])
            elif pin in pins:
                row.append(nets(pins[pin]))
            else:
                raise NetlistError(f"{name}: pin {pin} of {cell} unconnected")
        lines.append(f"{instance_name(cell, name, pins, nets)} {' '.join(row)} {cell}")
    labels = [line.split()[0].lower() for line in lines]
    if len(set(labels)) != len(labels):
        raise NetlistError("two instances got the same name")
    lines.sort()

    skipped = ", ".join(f"{n} {c}" for c, n in sorted(left_out.items())) or "none in this netlist"
    header = [
        f"* {DESIGN}: generated file, do not edit. Remade by `make netlist`, which runs",
        f"* flow/run_flow.sh and then python3 flow/write_spice.py WORK_HOME cells/{DESIGN}.sp,",
        f"* from the flow's final netlist {FINAL}",
        f"* under WORK_HOME (rtl/{DESIGN}.sv through ORFS). {len(lines)} kit sg13g2 standard cells,",
        f"* port and clock buffers included; their SPICE is the kit's {Path(KIT_SPICE).name}",
        f"* ($PDK_ROOT/{Path(KIT_SPICE).parent}), brought in by the deck. Cell VDD on vddl, VSS on vss.",
        "* Fill and tap cells, which hold no devices in that file, are left out",
        f"* (left out: {skipped}).",
    ]
    return "\n".join(header + [f".subckt {DESIGN} {' '.join(PORTS)} vddl vss"] + lines +
                     [f".ends {DESIGN}"]) + "\n"


def main(argv):
    compare = None
    if argv[:1] == ["--compare"]:
        if len(argv) != 4:
            raise NetlistError("usage: write_spice.py --compare COMMITTED.sp WORK_HOME OUT.sp")
        compare, argv = Path(argv[1]), argv[2:]
    if len(argv) != 2:
        raise NetlistError("usage: write_spice.py WORK_HOME OUT.sp")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    text = netlist(argv[0], Path(pdk_root) / KIT_SPICE)
    Path(argv[1]).write_text(text)
    if compare is None:
        return
    try:
        committed = compare.read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {compare}: {error}") from None
    diff = [line for line in difflib.unified_diff(committed, text.splitlines(), lineterm="", n=0)
            if line[:1] in "+-" and not line.startswith(("+++", "---"))]
    for line in diff:
        print(f"# {line}", file=sys.stderr)
    print(f"netlist_differences = {len(diff)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except NetlistError as error:
        sys.exit(f"write_spice.py: {error}")
