"""Post script of the powerup bench: osc_pp_mv over the last 20 us, offset_mv referred to the
input by the gain that the run's differential step shows, power_mw, switch_errors."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hyddcc_meas as m  # noqa: E402

T_STOP = 100e-6
WINDOW = (80e-6, 100e-6)
MAX_STEP = 0.5e-9
BEFORE_STEP = (40e-6, 50e-6)
DURING_STEP = (55e-6, 60e-6)


def figures(time, vout, vref, vdiff):
    inside = m.window(time, *WINDOW, MAX_STEP)
    step_in = m.mean_over(time, vdiff, *DURING_STEP) - m.mean_over(time, vdiff, *BEFORE_STEP)
    if abs(step_in) < 1e-4:
        raise m.MeasureError(f"the differential step is {step_in:g} V, not the bench's")
    gain = (m.mean_over(time, vout, *DURING_STEP) - m.mean_over(time, vout, *BEFORE_STEP)) / step_in
    out = {"osc_pp_mv": 1e3 * float(np.ptp(vout[inside])), "gain_step": gain}
    out.update(m.offset_figures(m.mean_over(time, vout, *WINDOW),
                                m.mean_over(time, vref, *WINDOW), gain))
    out["vcmref_v"] = m.mean_over(time, vref, *WINDOW)
    return out


def main():
    run = m.run_dir()
    log = run / "run.log"
    if not log.is_file():
        raise m.MeasureError(f"{log} is missing")
    echoed = m.log_values(log.read_text(), ("pu_power_mw", "pu_switch_errors", "pu_t_end"))
    if echoed["pu_t_end"] < T_STOP * (1 - 1e-9):
        raise m.MeasureError(f"the transient stopped at {echoed['pu_t_end']:g} s")
    time, (vout, vref, vdiff) = m.read_wrdata_real(run / "pu_wave.txt", 3, T_STOP)
    result = figures(time, vout, vref, vdiff)
    result["power_mw"] = echoed["pu_power_mw"]
    result["switch_errors"] = echoed["pu_switch_errors"]
    m.emit(result)


if __name__ == "__main__":
    main()
