"""The model bench: block simulations, the fit, the model, and the amplifier on transistors.

Run by signoff at each corner and vcm from the project's root, in $SIGNOFF_DIR. It exits
non-zero, printing no figure, when any simulation or fit fails.
"""
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import hyddcc_meas as m  # noqa: E402
import model_fit as fit  # noqa: E402

ROOT = HERE.parent
TAU0 = 1e-7
F_LOW, F_HIGH, F_AMP = 1e3, 1e7, 1e8

# lines of an ngspice log that void its results
BAD = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                 r"gmin stepping failed|source stepping failed|transient op|unable to find definition|"
                 r"no such vector|undefined parameter|unknown parameter|can't find", re.I | re.M)


def deck(name, run, header, netlist):
    text = (HERE / name).read_text()
    text = text.replace(".include header.spice", f'.include "{header}"')
    return text.replace(".include cells.spice", f'.include "{netlist}"')


def ngspice(run, name, text, minutes=20):
    path = run / name
    path.write_text(text)
    log = path.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=run, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise m.MeasureError(f"{name} ran past {minutes} minutes") from None
    out = done.stdout + done.stderr
    log.write_text(out)
    bad = BAD.search(out)
    if done.returncode or bad or "op_done = 1" not in out:
        why = bad.group(0).strip() if bad else f"exit {done.returncode}" if done.returncode else "no operating point"
        raise m.MeasureError(f"{name}: {why}; see {log}")
    return out


def signoff_netlists():
    """The header and the cell netlist that signoff hands a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise m.MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return header, netlist


def log_value(text, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", text)
    if len(found) != 1:
        raise m.MeasureError(f"{name} is printed {len(found)} times")
    return float(found[0])


def blocks(run):
    """Model parameters from the block simulations' files in run."""
    pts = 20
    f, (vip, vin, mid, xm, xr, izm, izr) = m.read_wrdata(run / "blk_cm.txt", 7, F_LOW, F_HIGH, pts)
    _, (dip, din, dxm, dzm, dzr, isp) = m.read_wrdata(run / "blk_dm.txt", 6, F_LOW, F_HIGH, pts)
    _, (yxm, yxr, yzm, yzr, iy3) = m.read_wrdata(run / "blk_y3.txt", 5, F_LOW, F_HIGH, pts)
    _, (zzm, zzr) = m.read_wrdata(run / "blk_z.txt", 2, F_LOW, F_HIGH, pts)
    _, (ga, gb, gc, nz, qf4, nsf) = m.read_wrdata(run / "blk_res1.txt", 6, 1e3, 1e6)
    _, (nsf2, qf2) = m.read_wrdata(run / "blk_res2.txt", 2, 1e3, 1e6)
    fa, (rout, rinn, oout, oinn) = m.read_wrdata(run / "blk_amp.txt", 4, F_LOW, 1e8, pts)

    p = {"tau0": TAU0}
    # resistors at 1 kHz; Ccomp and Rcomp from the Rf branch at 1 MHz
    p["r1"], p["r2"], p["r1r"] = (1 / (-x[0]).real for x in (ga, gb, gc))
    p["rin"] = 1 / nsf[0].real
    p["r4"] = 1 / qf4[0].real
    p["r3"] = 1 / ((-qf2[0]).real - 1 / p["r4"])
    p["rf"] = 1 / nsf2[0].real
    branch = 1 / (nsf2[-1] - 1 / p["rf"])
    p["rc"] = branch.real
    p["cc"] = -1 / (2 * math.pi * 1e6 * branch.imag)

    # main DDCC: X follows Vd through r_x and the X loop, Z copies alpha of X's current
    vd = dip - din
    hx = dxm / vd
    gx, p["tx_m"] = fit.single_pole(f, hx, 3e6)
    p["rx_m"] = p["r1"] * (1 / gx - 1)
    # the Z copy leads by X's own capacitance (pair B's gate), since Z copies X's whole current
    copy = dzm / (dxm / p["r1"])
    p["alpha_m"], lead, p["tz_m"] = fit.lead_lag(f, copy, F_HIGH)
    p["cx_m"] = lead / p["r1"]
    p["b3_m"] = fit.low_frequency(f, yzm / dzm * vd)

    # redundant DDCC, driven from Y3 alone; b3 taken as the main's, since both are drawn alike
    p["b3_r"] = p["b3_m"]
    gxr, p["tx_r"] = fit.single_pole(f, yxr, 3e6)
    p["rx_r"] = p["r1r"] * (p["b3_r"] / gxr - 1)
    copy_r = yzr / (yxr / p["r1r"])
    p["alpha_r"], lead, p["tz_r"] = fit.lead_lag(f, copy_r, F_HIGH)
    p["cx_r"] = lead / p["r1r"]

    # Z admittances less R2: r_oz and Cz
    w = 2 * math.pi * f
    ym, yr = -zzm, -zzr
    p["roz_m"] = 1 / (ym[0].real - 1 / p["r2"])
    p["roz_r"] = 1 / yr[0].real
    at1 = np.argmin(abs(f - 1e6))
    p["cz_m"] = ym[at1].imag / w[at1]
    p["cz_r"] = yr[at1].imag / w[at1]

    # common-mode errors at each DDCC's input, each against its own inputs' common mode
    # These are not the cmrr bench's errors, which are read at X: near the notch at 1 MHz the two
    # differ by several dB. The redundant's error adds to b3 Vy3, so it is referred to yzr/b3.
    vcm = 0.5 * (vip + vin)
    e_main = (izm / vcm) / (dzm / vd)
    k = mid / vcm
    e_red = (izr / mid) / (yzr / p["b3_r"])
    for name, e in (("em", e_main), ("er", e_red)):
        numerator, denominator = fit.rational(f, e, TAU0, nb=4, na=3)
        p |= {f"{name}_b{k}": c for k, c in enumerate(numerator)}
        p |= {f"{name}_a{k + 1}": c for k, c in enumerate(denominator)}

    # VMID: arms from the differential input resistance, C from k's zero and pole
    yin = -isp / vd
    p["r_arm"] = 0.5 / yin[0].real
    tz, tp = fit.divider(f, k)
    p["c_arm"] = tz / p["r_arm"]
    p["c_mid"] = 2 * (tp - tz) / p["r_arm"]

    # op-amps open loop in use
    p["ar0"], p["tr1"], p["tr2"] = fit.two_pole(fa, -rout / rinn, 3e7)
    p["ao0"], p["to1"], p["to2"] = fit.two_pole(fa, -oout / oinn, 3e7)

    # output swing of the output amplifier in use, gain 6, against both rails
    _, (swing,) = m.read_wrdata_real(run / "blk_swing.txt", 1, 2.1)
    p["dlo"] = float(swing.min())
    p["dhi"] = float(os.environ["SIGNOFF_VDD"]) - float(swing.max())

    checks = {"e_main": e_main, "e_red": e_red, "k": k}
    return p, f, checks


def card(p, vcm0):
    values = dict(p, vcm0=vcm0)
    body = " ".join(f"{name}={value:.10g}" for name, value in values.items())
    return f".model hyddcc_fit hyddcc {body}\n"


def figures(f, cm, dm, tag):
    return {
        f"{tag}_gain_db": float(m.db(m.value_at(f, dm, 1e4))),
        f"{tag}_bw_mhz": m.f_3db(f, dm, 1e4) / 1e6,
        f"{tag}_cmrr_10khz_db": m.cmrr_db(m.value_at(f, dm, 1e4), m.value_at(f, cm, 1e4)),
        f"{tag}_cmrr_1mhz_db": m.cmrr_db(m.value_at(f, dm, 1e6), m.value_at(f, cm, 1e6)),
    }


def main():
    run = m.run_dir()
    header, netlist = signoff_netlists()
    # the fit is made at the run's own common mode: a missing one must not fall back to 1.65 V
    vcm_text = os.environ.get("SIGNOFF_VCM")
    if not vcm_text:
        raise m.MeasureError("SIGNOFF_VCM must be set: the model is fitted at the run's vcm")
    vcm0 = float(vcm_text)

    # block simulations and the fit
    ngspice(run, "blocks.sp", deck("model_blocks.sp", run, header, netlist))
    params, f, checks = blocks(run)
    (run / "model_card.spice").write_text(card(params, vcm0))

    # the model
    built = subprocess.run(["openvaf", str(ROOT / "model/hyddcc.va"), "-o", str(run / "hyddcc.osdi")],
                           capture_output=True, text=True)
    if built.returncode or not (run / "hyddcc.osdi").is_file():
        raise m.MeasureError(f"openvaf failed: {built.stdout[-400:]} {built.stderr[-400:]}")
    ngspice(run, "model_va.sp", deck("model_va.sp", run, header, netlist))
    fm, (mcm,) = m.read_wrdata(run / "md_cm.txt", 1, F_LOW, F_AMP, 20)
    _, (mdm,) = m.read_wrdata(run / "md_dm.txt", 1, F_LOW, F_AMP, 20)

    # the amplifier on transistors
    ngspice(run, "model_tr.sp", deck("model_tr.sp", run, header, netlist), minutes=25)
    ft, (tcm,) = m.read_wrdata(run / "tr_cm.txt", 1, F_LOW, F_AMP, 20)
    _, (tdm,) = m.read_wrdata(run / "tr_dm.txt", 1, F_LOW, F_AMP, 20)
    if not np.allclose(fm, ft):
        raise m.MeasureError("the model's and the transistors' sweeps differ")

    model = figures(fm, mcm, mdm, "model")
    trans = figures(ft, tcm, tdm, "tr")
    out = {"cmrr_err_db": abs(model["model_cmrr_1mhz_db"] - trans["tr_cmrr_1mhz_db"])}
    for name in ("gain_db", "bw_mhz", "cmrr_10khz_db", "cmrr_1mhz_db"):
        out[f"model_{name}"] = model[f"model_{name}"]
        out[f"tr_{name}"] = trans[f"tr_{name}"]
    # the model's own ROFB loop, cut at Y3 as loop_rofb cuts the transistors'
    fl = np.logspace(2, 9, 281)
    loop = fit.rofb_loop(fl, params)
    out |= {
        "model_rofb_crossover_mhz": m.crossover(fl, loop) / 1e6,
        "model_rofb_pm_deg": m.phase_margin(fl, loop)[1],
        "model_rofb_t_10khz": float(abs(m.value_at(fl, loop, 1e4))),
        "alpha_main": params["alpha_m"],
        "alpha_red": params["alpha_r"],
        "e_main_1mhz_db": float(m.db(m.value_at(f, checks["e_main"], 1e6))),
        "e_red_1mhz_db": float(m.db(m.value_at(f, checks["e_red"], 1e6))),
        "rofb_amp_a0_db": float(m.db(params["ar0"])),
        "out_amp_a0_db": float(m.db(params["ao0"])),
        "out_low_v": params["dlo"],
        "out_high_v": float(os.environ["SIGNOFF_VDD"]) - params["dhi"],
    }

    curves = np.column_stack([fm, m.db(mdm), m.db(mdm / mcm), m.db(tdm), m.db(tdm / tcm)])
    np.savetxt(run / "model_curves.txt", curves, fmt="%.6e",
               header="freq_hz model_gain_db model_cmrr_db tr_gain_db tr_cmrr_db")
    m.emit(out)


if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, fit.FitError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        sys.exit(1)
