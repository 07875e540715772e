"""Post script of the screen bench: OUT's tone at 1 kHz per volt of the tester's tone at TP
(screen_gain_db), OUT's DC from VCMREF (screen_out_dc_mv), and what explains them: the ROFB
loop gain at 1 kHz (t_1khz), the ROFB amplifier's input offset as held at ns (rofb_vos_mv),
OUT's noise density and the tone's margin over it, the tone's leak with S6 off (screen_off_db)
and the operating points' fallbacks."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hyddcc_meas as m  # noqa: E402
import op_post  # noqa: E402

F_START, F_STOP, PER_DECADE = 100.0, 1e5, 10
F_TONE = 1e3
# tester tone at TP (peak), read over 0.1 s (100 cycles, a 10 Hz band)
TONE_V = 6e-3
BAND_HZ = 10.0
OP_NAMES = ("op_out_mv", "op_ns_mv")


def op_fallbacks(text):
    """Fallbacks of the operating points in one log, as the op bench counts them."""
    if op_post.OP_FAILED.search(text):
        raise m.MeasureError("an operating point failed")
    fallbacks = op_post.count(text, "transient op started")
    for stage in op_post.STAGES:
        started = op_post.count(text, "starting " + stage)
        completed = op_post.count(text, stage + " completed")
        fallbacks += max(op_post.count(text, stage + " failed"), started - completed)
    return fallbacks


def figures(run):
    log = (run / "run.log").read_text(errors="replace") if (run / "run.log").is_file() else ""
    op = m.log_values(log, OP_NAMES)

    freq, (v_out, v_tp) = m.read_wrdata(run / "sc_tone.txt", 2, F_START, F_STOP, PER_DECADE)
    gain = m.value_at(freq, v_out / v_tp, F_TONE)

    freq_v, (v_ret, v_fwd) = m.read_wrdata(run / "sc_lr_v.txt", 2, F_START, F_STOP, PER_DECADE)
    freq_i, (i_src,) = m.read_wrdata(run / "sc_lr_i.txt", 1, F_START, F_STOP, PER_DECADE)
    if len(freq_v) != len(freq) or len(freq_i) != len(freq):
        raise m.MeasureError("the three AC runs hold different sweeps")
    # i(VPY) flows from the forward pin through the probe, the negative of the returning current
    loop = m.tian_loop_gain(v_ret, v_fwd, -i_src)
    t_tone = m.value_at(freq, loop, F_TONE)

    freq_n, (noise,) = m.read_wrdata_real(run / "sc_noise.txt", 1, F_STOP)
    if not np.isclose(freq_n[0], F_START):
        raise m.MeasureError("sc_noise.txt does not start at the sweep's start")
    noise_tone = float(np.exp(np.interp(np.log(F_TONE), np.log(freq_n), np.log(noise))))

    freq_o, (v_out_off, v_tp_off) = m.read_wrdata(run / "sc_off.txt", 2, F_START, F_STOP,
                                                   PER_DECADE)
    gain_off = m.value_at(freq_o, v_out_off / v_tp_off, F_TONE)
    tone_rms = abs(gain) * TONE_V / np.sqrt(2.0)

    return {
        "screen_gain_db": float(m.db(gain)),
        "screen_out_dc_mv": op["op_out_mv"],
        "t_1khz": float(abs(t_tone)),
        "t_1khz_phase_deg": float(np.degrees(np.angle(t_tone))),
        "rofb_vos_mv": op["op_ns_mv"],
        "out_noise_1khz_uv": 1e6 * noise_tone,
        "screen_snr_db": float(m.db(tone_rms / (noise_tone * np.sqrt(BAND_HZ)))),
        "screen_off_db": float(m.db(gain_off)),
        "op_fallbacks": op_fallbacks(log),
    }


def main():
    try:
        m.emit(figures(m.run_dir()))
    except m.MeasureError as err:
        sys.exit(f"screen.py: {err}")


if __name__ == "__main__":
    main()
