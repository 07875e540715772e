"""Post script of the testmode bench: the four mode figures, switch_errors and overlap_ns.

Reads tm_analog.dat and tm_drives.dat (wrdata with one time column and named vectors) that
benches/testmode.sp wrote in $SIGNOFF_DIR. Amplitudes at 100 kHz come from a least-squares
fit of offset + cos + sin at that frequency over whole cycles of each window."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hyddcc_meas as m  # noqa: E402
import tm_post  # noqa: E402

F_SIG = 100e3
SLE = [15.42e-6, 40.42e-6, 50.42e-6, 62.42e-6]
MODES = [0, 1, 2, 3]
ENDS = SLE[1:] + [72e-6]
run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def load(name, ncols):
    data = np.loadtxt(run / name, skiprows=1)
    if data.ndim != 2 or data.shape[1] != ncols + 1 or data[-1, 0] < 71.9e-6:
        raise m.MeasureError(f"{name}: {data.shape}, the transient did not reach 72 us")
    return data


def amplitude(t, y, t0, t1):
    """Amplitude at F_SIG of y over [t0, t1] by least squares on a uniform 10 ns grid."""
    grid = np.arange(t0, t1, 10e-9)
    yg = np.interp(grid, t, y)
    w = 2 * np.pi * F_SIG * grid
    basis = np.column_stack([np.ones_like(grid), np.cos(w), np.sin(w)])
    coef, *_ = np.linalg.lstsq(basis, yg, rcond=None)
    return float(np.hypot(coef[1], coef[2]))


def mean(t, y, t0, t1):
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 10:
        raise m.MeasureError(f"too few points in {t0} to {t1}")
    return float(np.trapezoid(y[sel], t[sel]) / (t[sel][-1] - t[sel][0]))


a = load("tm_analog.dat", 5)
t = a[:, 0]
out, vin, vy3, vid, vtp = (a[:, k] for k in range(1, 6))
gain = amplitude(t, out, 20e-6, 40e-6) / amplitude(t, vin, 20e-6, 40e-6)
m.emit("normal_gain_db", 20 * np.log10(gain))
m.emit("open_y3_mv", 1e3 * abs(mean(t, vy3, 45e-6, 50e-6)))
m.emit("short_vid_pct", 100 * amplitude(t, vid, 52e-6, 62e-6)
       / amplitude(t, vin, 52e-6, 62e-6))
m.emit("tp_err_mv", 1e3 * abs(mean(t, vtp, 67e-6, 72e-6)))

d = load("tm_drives.dat", 11)
# windows: the reset state once the power-on reset has released (13 us), then 1 us after each
# SLE to the next
windows = [(13e-6, SLE[0], 0)] + [(s + 1e-6, e, md) for s, e, md in zip(SLE, ENDS, MODES)]
errors, overlap, gap, n = tm_post.judge_drives(d, windows, SLE[0])
m.emit("switch_errors", errors)
m.emit("overlap_ns", overlap)
m.emit("bbm_gap_ns", gap)
