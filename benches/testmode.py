"""Post script of the testmode bench: the four mode figures, the gain after a power-down and its
wake-up, switch_errors and overlap_ns.

Reads tm_analog.dat and tm_drives.dat, which benches/testmode.sp wrote in $SIGNOFF_DIR.
Amplitudes at 100 kHz come from a least-squares fit of offset, cosine and sine over whole
cycles of each window. Nothing is printed unless every figure could be measured."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import tm_post  # noqa: E402

F_SIG = 100e3
END = 120e-6
SLE = [20.42e-6, 30.42e-6, 42.42e-6, 52.42e-6, 82.42e-6, 92.42e-6]
CODES = [0b0001, 0b1010, 0b0011, 0b0100, 0b1101, 0b0000]

# analog windows (start, end); the mode-1 window lies inside the supply ripple
OPEN = (24e-6, 29e-6)
SHORT = (32e-6, 42e-6)
TESTPIN = (47e-6, 52e-6)
GAIN = (60e-6, 80e-6)
WOKEN = (110e-6, 120e-6)

# drive windows: the reset state once the power-on reset has released, then 1 us after each
# SLE to the next
DRIVES = [(13e-6, SLE[0], 0)] + [(s + 1e-6, e, m) for s, e, m in
                                 zip(SLE, SLE[1:] + [END], CODES)]


def load(folder, name, ncols):
    data = tm_post.load(folder / name)
    if data.ndim != 2 or data.shape[1] != ncols + 1 or not np.isfinite(data).all():
        raise tm_post.JudgeError(f"{name}: data of shape {data.shape}, not {ncols + 1} columns")
    if data[-1, 0] < END - 1e-9:
        raise tm_post.JudgeError(f"{name}: the transient stops at {data[-1, 0] * 1e6:.3f} us, "
                                 f"not {END * 1e6:g} us")
    return data


def window(t, y, span):
    sel = (t >= span[0]) & (t <= span[1])
    if np.count_nonzero(sel) < tm_post.MIN_SAMPLES:
        raise tm_post.JudgeError(f"{np.count_nonzero(sel)} samples in {span[0] * 1e6:g} to "
                                 f"{span[1] * 1e6:g} us")
    return t[sel], y[sel]


def amplitude(t, y, span):
    """Amplitude at F_SIG over span, on a uniform 10 ns grid."""
    window(t, y, span)
    grid = np.arange(span[0], span[1], 10e-9)
    yg = np.interp(grid, t, y)
    w = 2 * np.pi * F_SIG * grid
    basis = np.column_stack([np.ones_like(grid), np.cos(w), np.sin(w)])
    coef, *_ = np.linalg.lstsq(basis, yg, rcond=None)
    return float(np.hypot(coef[1], coef[2]))


def mean(t, y, span):
    ts, ys = window(t, y, span)
    return float(np.trapezoid(ys, ts) / (ts[-1] - ts[0]))


def largest(t, y, span):
    ts, ys = window(t, y, span)
    return float(np.max(np.abs(ys)))


def figures(analog, drives):
    """All figures of the bench, in print order."""
    t = analog[:, 0]
    out, vin, vy3, vid, vtp = (analog[:, k] for k in range(1, 6))
    gain = amplitude(t, out, GAIN) / amplitude(t, vin, GAIN)
    woken = amplitude(t, out, WOKEN) / amplitude(t, vin, WOKEN)
    errors, overlap, gap, _ = tm_post.judge_drives(drives, DRIVES, SLE[0])
    return [("normal_gain_db", 20 * np.log10(gain)),
            ("open_y3_mv", 1e3 * largest(t, vy3, OPEN)),
            ("short_vid_pct", 100 * amplitude(t, vid, SHORT) / amplitude(t, vin, SHORT)),
            ("tp_err_mv", 1e3 * abs(mean(t, vtp, TESTPIN))),
            ("woken_gain_db", 20 * np.log10(woken)),
            ("switch_errors", errors), ("overlap_ns", overlap), ("bbm_gap_ns", gap)]


def main():
    folder = tm_post.run_folder()
    result = figures(load(folder, "tm_analog.dat", 5), load(folder, "tm_drives.dat", 15))
    for name, value in result:
        if not np.isfinite(value):
            raise tm_post.JudgeError(f"{name} is not a finite number")
    for name, value in result:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except tm_post.JudgeError as err:
        sys.exit(f"testmode.py: {err}")
