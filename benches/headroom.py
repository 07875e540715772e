"""The headroom bench: the smallest Vds - Vdsat of the core's and the bias cell's saturated devices.

Run by signoff at each corner and vcm from the project's root, in $SIGNOFF_DIR. The devices are
read from the netlist that is simulated, so the drawn core's extracted fingers are counted one by
one. PSP's own vsat is Vds - Vdsat, signed so that a saturated NMOS or PMOS reads positive.
Devices whose gate is on pd or pdb are switches, never meant to saturate, and are left out, as
are dummies (drain on source, or gate on source).
"""
import math
import re
import sys

import hyddcc_meas as m
import model
import op_post

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
# the blocks, their instance paths in the op deck and the switch gates
BLOCKS = {"hyddcc_core": "xdut.xamp.xcore", "hyddcc_bias": "xdut.xamp.xbias"}
SWITCH_GATES = {"pd", "pdb"}


def subcircuits(text):
    """name -> (ports, instance lines) of every .subckt in a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
        ports = [word.lower() for word in match.group(2).split() if "=" not in word]
        lines = [line.split() for line in match.group(3).splitlines()
                 if line.strip() and line.strip()[0] in "xX"]
        found[match.group(1).lower()] = (ports, lines)
    return found


def saturated(subs, name, path, nets):
    """(device name, drain gate source bulk nets) of every MOS under subcircuit name, its nets mapped to the top."""
    if name not in subs:
        raise m.MeasureError(f"{name} is not in the simulated netlist")
    ports, lines = subs[name]
    found = []
    for words in lines:
        args = [word for word in words[1:] if "=" not in word]
        cell = args[-1].lower()
        pins = [nets.get(net.lower(), f"{path}.{net.lower()}") for net in args[:-1]]
        here = f"{path}.{words[0].lower()}"
        if cell in DEVICES:
            found.append((f"n.{here}.n{cell}", pins))
        elif cell in subs:
            found += saturated(subs, cell, here, dict(zip(subs[cell][0], pins)))
    return found


def main():
    run = m.run_dir()
    header, netlist = model.signoff_netlists()
    subs = subcircuits(open(netlist).read())

    devices = {}
    for block, path in BLOCKS.items():
        ports = subs[block][0] if block in subs else []
        for device, (drain, gate, source, bulk) in saturated(subs, block, path, {p: p for p in ports}):
            if gate not in SWITCH_GATES and drain != source and gate != source:
                devices[device] = (block, f"d={drain} g={gate} s={source}")
    if not devices:
        raise m.MeasureError("no device found in the core or the bias cell")

    lines = []
    for k, device in enumerate(devices):
        lines += [f"let m{k} = @{device}[vsat]", f'echo "vsat {k} = $&m{k}"']
    text = model.deck("headroom.sp", run, header, netlist).replace("* devices", "\n".join(lines))
    log = model.ngspice(run, "headroom.sp", text, minutes=10)
    fallbacks = op_post.count_fallbacks(log)
    if fallbacks:
        raise m.MeasureError(f"the operating point needed {fallbacks} fallbacks")

    margins = {}
    for k, value in re.findall(r"(?m)^vsat (\d+) = (\S+)", log):
        margins[list(devices)[int(k)]] = float(value) * 1e3
    if len(margins) != len(devices) or not all(map(math.isfinite, margins.values())):
        raise m.MeasureError("not every device's vsat was printed as a number")

    with open(run / "headroom.txt", "w") as table:
        for device, margin in sorted(margins.items(), key=lambda item: item[1]):
            block, nets = devices[device]
            table.write(f"{margin:9.1f} mV  {block:12s} {device}  {nets}\n")
    worst = {block: min(v for d, v in margins.items() if devices[d][0] == block) for block in BLOCKS}
    m.emit({"min_margin_mv": min(worst.values()), "core_margin_mv": worst["hyddcc_core"],
            "bias_margin_mv": worst["hyddcc_bias"], "devices": len(margins)})


if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, op_post.LogError, OSError) as err:
        print(f"headroom bench failed: {err}", file=sys.stderr)
        sys.exit(1)
