"""Post script of loop_out: the output stage's loop at fbn (pm_deg, crossover_mhz, t_dc, and gm_db
where the phase reaches -180 deg)."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hyddcc_meas as m  # noqa: E402

F_START, F_STOP, PER_DECADE = 100.0, 1e9, 40


def main():
    run = m.run_dir()
    freq, (v_ret, v_fwd) = m.read_wrdata(run / "lo_v.txt", 2, F_START, F_STOP, PER_DECADE)
    freq_i, (i_src,) = m.read_wrdata(run / "lo_i.txt", 1, F_START, F_STOP, PER_DECADE)
    if len(freq_i) != len(freq):
        raise m.MeasureError("lo_v.txt and lo_i.txt hold different sweeps")
    t = m.tian_loop_gain(v_ret, v_fwd, -i_src)
    figures = {
        "pm_deg": m.phase_margin(freq, t)[1],
        "crossover_mhz": m.crossover(freq, t) / 1e6,
        "t_dc": float(abs(t[0])),
    }
    # no row reads gm_db: a loop whose phase never reaches -180 deg has no gain margin to print,
    # and that must not take pm_deg with it
    try:
        figures["gm_db"] = m.gain_margin(freq, t)[1]
    except m.MeasureError as error:
        print(f"# gm_db not printed: {error}", file=sys.stderr)
    m.emit(figures)


if __name__ == "__main__":
    main()
