"""The mismatch bench, one seed a run: cmrr_10khz_db, cmrr_1mhz_db, offset_mv (F2), e_main and
e_red at 10 kHz and 1 MHz (dB, X-referred, F1), dIz of each DDCC (nA).

Run by signoff for each sample from the project's root, in $SIGNOFF_DIR. R1, R2, R1r and Rin are
found in the simulated netlist as series strings between their ports, so the drawn networks'
renumbered units are read one by one."""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hyddcc_meas as m  # noqa: E402
import model  # noqa: E402

# name in the deck, network and its instance in hyddcc_amp, the string's two ends
STRINGS = (("r1", "hyddcc_gain_net", "xgnet", "xm", "vcmref"),
           ("r2", "hyddcc_gain_net", "xgnet", "zm", "vcmref"),
           ("r1r", "hyddcc_gain_net", "xgnet", "xr", "vcmref"),
           ("rin", "hyddcc_rofb_net", "xrnet", "zr", "ns"))

OP_NAMES = ("op_vos_out_v", "op_ixm", "op_izm", "op_ixr", "op_izr", "op_r2", "op_rin")


def resistors(netlist, cell):
    """(instance, net, net) of every rppd in a subcircuit, dummies with both ends on one net left out."""
    text = re.sub(r"\n\+", " ", netlist)
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?\n(.*?)^\.ends", text)
    if body is None:
        raise m.MeasureError(f"{cell} is not in the simulated netlist")
    found = []
    for line in body.group(1).splitlines():
        words = [w for w in line.split() if "=" not in w]
        if len(words) == 5 and words[0][0] in "xX" and words[4].lower() == "rppd" and words[1] != words[2]:
            found.append((words[0].lower(), words[1].lower(), words[2].lower()))
    return found


def string(units, start, end):
    """The instances of the plain series string from net start to net end."""
    chain, net, used = [], start, set()
    while net != end:
        step = [u for u in units if net in u[1:] and u[0] not in used]
        if len(step) != 1 or (net != start and len([u for u in units if net in u[1:]]) != 2):
            raise m.MeasureError(f"no plain series string from {start} to {end} at net {net}")
        name, a, b = step[0]
        used.add(name)
        chain.append(name)
        net = b if a == net else a
    return chain


def deck_lines(netlist):
    lines = []
    for name, cell, instance, start, end in STRINGS:
        terms = [f"@n.xdut.xamp.{instance}.{unit}.nr1[r_dc]"
                 for unit in string(resistors(netlist, cell), start, end)]
        lines.append(f"let {name} = 0")
        lines += [f"let {name} = {name} + " + " + ".join(terms[k:k + 3]) for k in range(0, len(terms), 3)]
    return "\n".join(lines)


def main():
    run = m.run_dir()
    header, netlist = model.signoff_netlists()
    text = model.deck("mismatch.sp", run, header, netlist)
    text = text.replace("* resistors", deck_lines(pathlib.Path(netlist).read_text()))
    op = m.log_values(model.ngspice(run, "mismatch.sp", text, minutes=10), OP_NAMES)
    # a resistor read far from its drawn value means the wrong device or a stale vector
    for name, nominal in (("op_r2", 17.0e3), ("op_rin", 60e3)):
        if not 0.7 * nominal < op[name] < 1.3 * nominal:
            raise m.MeasureError(f"{name} = {op[name]:g} Ohm, not near {nominal:g}")

    freq, (acm, xm, xr, y3, mid, y1, y2) = m.read_wrdata(run / "mm_cm.txt", 7, 1e3, 1e7, 20)
    freq_d, (ad,) = m.read_wrdata(run / "mm_dm.txt", 1, 1e3, 1e7, 20)
    ad10 = m.value_at(freq_d, ad, 1e4)
    figures = {"cmrr_10khz_db": m.cmrr_db(ad10, m.value_at(freq, acm, 1e4)),
               "cmrr_1mhz_db": m.cmrr_db(m.value_at(freq_d, ad, 1e6), m.value_at(freq, acm, 1e6))}
    figures.update(m.offset_figures(op["op_vos_out_v"], 0.0, float(abs(ad10))))
    for f0, tag in ((1e4, "10khz"), (1e6, "1mhz")):
        vin = m.value_at(freq, (y1 + y2) / 2, f0)
        vy3 = m.value_at(freq, y3, f0)
        figures[f"e_main_{tag}_db"] = float(m.db((m.value_at(freq, xm, f0) - vy3) / vin))
        figures[f"e_red_{tag}_db"] = float(m.db((m.value_at(freq, xr, f0) - vy3)
                                                / m.value_at(freq, mid, f0)))
    # dIz = Iz - alpha Ix at zero input; Ix is the offset's small X current, so alpha Ix is
    # taken as Ix (within 5 % of a term that is itself small)
    figures["diz_main_na"] = 1e9 * (op["op_izm"] - op["op_ixm"])
    figures["diz_red_na"] = 1e9 * (op["op_izr"] - op["op_ixr"])
    m.emit(figures)


if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, OSError) as err:
        print(f"mismatch bench failed: {err}", file=sys.stderr)
        sys.exit(1)
