"""Post script of loop_rofb: the ROFB loop at the y3 net (pm_deg, gm_db, peaking_db,
crossover_mhz, t_10khz, t_1mhz) and the ROFB amplifier's own loop at ns (pm_local_deg)."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hyddcc_meas as m  # noqa: E402

F_START, F_STOP, PER_DECADE = 100.0, 1e9, 40


def loop(run, vfile, ifile):
    freq, (v_ret, v_fwd) = m.read_wrdata(run / vfile, 2, F_START, F_STOP, PER_DECADE)
    freq_i, (i_src,) = m.read_wrdata(run / ifile, 1, F_START, F_STOP, PER_DECADE)
    if len(freq_i) != len(freq):
        raise m.MeasureError(f"{vfile} and {ifile} hold different sweeps")
    # i(V) flows from the probe's + (forward) pin through it to the return side: the current
    # arriving from the return side is its negative.
    return freq, m.tian_loop_gain(v_ret, v_fwd, -i_src)


def main():
    run = m.run_dir()
    freq, t = loop(run, "lr_v.txt", "lr_i.txt")
    figures = {
        "pm_deg": m.phase_margin(freq, t)[1],
        "gm_db": m.gain_margin(freq, t)[1],
        "peaking_db": m.peaking_db(t),
        "crossover_mhz": m.crossover(freq, t) / 1e6,
        "t_10khz": float(abs(m.value_at(freq, t, 1e4))),
        "t_1mhz": float(abs(m.value_at(freq, t, 1e6))),
    }
    freq, tn = loop(run, "ln_v.txt", "ln_i.txt")
    figures["pm_local_deg"] = m.phase_margin(freq, tn)[1]
    figures["crossover_local_mhz"] = m.crossover(freq, tn) / 1e6
    m.emit(figures)


if __name__ == "__main__":
    main()
