"""Post script of the powerdown bench: idle currents in 1101 and the wake-up time.

Reads pd_wave.txt (wrdata: i(VDD), i(VDDL), i(VIREF), i(VCMREF), v(out), v(iref)) and the
run's log. Currents are time averages over IDLE; the wake-up time runs from the SLE edge that
leaves 1101 to the last moment OUT lies more than 1 mV from its settled value, the mean over
the last 2 us. Nothing is printed unless every figure could be measured and OUT has settled."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hyddcc_meas as m  # noqa: E402

T_STOP = 130e-6
SLE_PD = 20.42e-6
SLE_WAKE = 80.42e-6
IDLE = (60e-6, 79.9e-6)
SETTLED = (T_STOP - 2e-6, T_STOP)
# OUT must lie within QUIET of its settled value over the last 10 us, or it has not settled
QUIET_SPAN = 10e-6
QUIET = 0.2e-3
BAND = 1e-3
MAX_STEP = 15e-9
# in power-down OUT lies near 0.24 V, awake near 2.15 V
PD_OUT_MAX = 0.6
WAKE_OUT_MIN = 1.0


def wake_time(time, vout, t_edge, settled):
    """Time from t_edge to the last sample after it outside settled +- BAND."""
    after = time >= t_edge
    t, v = time[after], vout[after]
    outside = np.abs(v - settled) > BAND
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last + 1 >= len(t):
        raise m.MeasureError("OUT is outside its 1 mV band at the end of the run")
    return float(t[last + 1] - t_edge)


def figures(time, idd, iddl, iref, ivcmref, vout, viref):
    m.window(time, *IDLE, MAX_STEP)
    m.window(time, T_STOP - QUIET_SPAN, T_STOP, MAX_STEP)
    out_pd = m.mean_over(time, vout, *IDLE)
    if out_pd > PD_OUT_MAX:
        raise m.MeasureError(f"OUT is {out_pd:.3f} V in 1101: the part did not power down")
    settled = m.mean_over(time, vout, *SETTLED)
    if settled < WAKE_OUT_MIN:
        raise m.MeasureError(f"OUT settles at {settled:.3f} V: the part did not wake up")
    tail = time >= T_STOP - QUIET_SPAN
    drift = float(np.max(np.abs(vout[tail] - settled)))
    if drift > QUIET:
        raise m.MeasureError(f"OUT moves {drift * 1e3:.3f} mV over the last 10 us: not settled")
    # supplies deliver current, which ngspice reads as negative
    return {
        "pd_idd_ua": -1e6 * m.mean_over(time, idd, *IDLE),
        "pd_iddl_ua": -1e6 * m.mean_over(time, iddl, *IDLE),
        "pd_iref_ua": -1e6 * m.mean_over(time, iref, *IDLE),
        "pd_ivcmref_ua": -1e6 * m.mean_over(time, ivcmref, *IDLE),
        "pd_viref_v": m.mean_over(time, viref, *IDLE),
        "pd_out_v": out_pd,
        "wake_us": 1e6 * wake_time(time, vout, SLE_WAKE, settled),
        "wake_out_v": settled,
    }


def main():
    run = m.run_dir()
    log = run / "run.log"
    if not log.is_file():
        raise m.MeasureError(f"{log} is missing")
    t_end = m.log_values(log.read_text(), ("pd_t_end",))["pd_t_end"]
    if t_end < T_STOP * (1 - 1e-9):
        raise m.MeasureError(f"the transient stopped at {t_end:g} s")
    time, vectors = m.read_wrdata_real(run / "pd_wave.txt", 6, T_STOP)
    m.emit(figures(time, *vectors))


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as err:
        sys.exit(f"powerdown.py: {err}")
