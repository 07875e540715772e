"""Post script of loop_out: the output stage's loop at fbn (pm_deg, gm_db, crossover_mhz)."""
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
    m.emit({
        "pm_deg": m.phase_margin(freq, t)[1],
        "gm_db": m.gain_margin(freq, t)[1],
        "crossover_mhz": m.crossover(freq, t) / 1e6,
        "t_dc": float(abs(t[0])),
    })


if __name__ == "__main__":
    main()
