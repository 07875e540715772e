"""Post script of loop_rofb: pm_deg at the y3 net (F3) with t_10khz, t_1mhz, crossover_mhz, and
pm_local_deg of the ROFB amplifier's own loop at ns. Tian's combination in hyddcc_meas."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hyddcc_meas as m  # noqa: E402

run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def loop(vfile, ifile):
    freq, (v_ret, v_fwd) = m.read_wrdata(run / vfile, 2)
    _, (i_src,) = m.read_wrdata(run / ifile, 1)
    # i(V) flows from the probe's + (forward) pin through it to the return side: the current
    # arriving from the return side is its negative.
    return freq, m.tian_loop_gain(v_ret, v_fwd, -i_src)


freq, t = loop("lr_v.txt", "lr_i.txt")
fc, pm = m.crossover_pm(freq, t)
m.emit("pm_deg", pm)
m.emit("crossover_mhz", fc / 1e6)
m.emit("t_10khz", float(abs(m.value_at(freq, t, 1e4))))
m.emit("t_1mhz", float(abs(m.value_at(freq, t, 1e6))))
freq, tn = loop("ln_v.txt", "ln_i.txt")
fcn, pmn = m.crossover_pm(freq, tn)
m.emit("pm_local_deg", pmn)
m.emit("crossover_local_mhz", fcn / 1e6)
