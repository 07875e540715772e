#!/usr/bin/env python3
"""Judge the ten switch drives of a test-mode transient against the mode table.

Usage (signoff post): python3 benches/tm_post.py BENCH, where BENCH names a schedule below.
Reads $SIGNOFF_DIR/tm_drives.dat (wrdata: time, vdd, s1..s5, s1b..s5b) and prints
switch_errors (drives wrong somewhere in a mode window, once per drive and window) and, for the
chain, overlap_ns (time both S1 and S2, or both S3 and S4, conduct) and bbm_gap_ns (least time
from one switch of a pair last conducting to the other turning on).

A switch conducts as soon as either gate leaves its off rail by 10 % of VDD, stricter than any
real threshold; a drive is right when within 10 % of VDD of its rail. Nothing is printed unless
every window holds enough samples and the data reach the schedule's end."""
import os
import pathlib
import sys

import numpy as np

# S1..S5 on (1) or off (0) in each mode
TABLE = {0: (1, 0, 1, 0, 0), 1: (1, 0, 0, 1, 0), 2: (0, 1, 1, 0, 0), 3: (1, 0, 1, 0, 1)}

# least raw samples in a judged window, and the grid the waveforms are resampled on
MIN_SAMPLES = 100
GRID = 50e-12

# chain bench: SLE edges and the modes they load; windows start 1 us after each SLE
SLE = [20.42e-6, 23.42e-6, 26.42e-6, 29.42e-6]
CHAIN_MODES = [0, 1, 2, 3]
CHAIN_END = 32e-6
SCHEDULES = {
    "chain": [(15e-6, SLE[0], 0)]
    + [(t + 1e-6, (SLE + [CHAIN_END])[i + 1], m) for i, (t, m) in enumerate(zip(SLE, CHAIN_MODES))],
    # power-up benches: normal mode from VDD up to the end
    "novddl": [(11e-6, 40e-6, 0)],
    "late": [(11e-6, 90e-6, 0)],
    "rsthigh": [(11e-6, 40e-6, 0)],
}


class JudgeError(RuntimeError):
    """The data cannot be judged: never a pass."""


def check_data(data, windows, ncols=12):
    """Raise JudgeError unless data has ncols finite columns, reaches every window's end and
    holds MIN_SAMPLES raw samples in each window."""
    if data.ndim != 2 or data.shape[1] != ncols or data.shape[0] < 2:
        raise JudgeError(f"data of shape {data.shape}, not {ncols} columns")
    if not np.isfinite(data).all():
        raise JudgeError("data hold a value that is not finite")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise JudgeError("time does not increase")
    for start, end, _ in windows:
        if t[0] > start or t[-1] < end - 1e-9:
            raise JudgeError(f"data span {t[0] * 1e6:.3f} to {t[-1] * 1e6:.3f} us, the window "
                             f"{start * 1e6:.3f} to {end * 1e6:.3f} us")
        inside = np.count_nonzero((t >= start) & (t <= end))
        if inside < MIN_SAMPLES:
            raise JudgeError(f"{inside} samples in {start * 1e6:.3f} to {end * 1e6:.3f} us")


def judge_drives(data, windows, sle_first=None):
    """Judge drives in (start, end, mode) windows. Returns (switch_errors, overlap_ns,
    bbm_gap_ns, transitions); the last three are None unless sle_first is given."""
    check_data(data, windows)
    t, vdd = data[:, 0], data[:, 1]
    s, sb = data[:, 2:7], data[:, 7:12]
    grid = np.arange(t[0], t[-1], GRID)
    vg = np.interp(grid, t, vdd)
    sg = np.column_stack([np.interp(grid, t, s[:, k]) for k in range(5)])
    sbg = np.column_stack([np.interp(grid, t, sb[:, k]) for k in range(5)])
    on = (sg > 0.1 * vg[:, None]) | (sbg < 0.9 * vg[:, None])
    full_on = (sg > 0.9 * vg[:, None]) & (sbg < 0.1 * vg[:, None])
    full_off = (sg < 0.1 * vg[:, None]) & (sbg > 0.9 * vg[:, None])

    errors = 0
    for start, end, mode in windows:
        sel = (grid >= start) & (grid <= end)
        for k, want in enumerate(TABLE[mode]):
            ok = full_on[sel, k] if want else full_off[sel, k]
            if not ok.all():
                errors += 1
                bad = grid[sel][~ok][0]
                print(f"# S{k + 1} wrong in mode {mode} window from {bad * 1e6:.3f} us",
                      file=sys.stderr)
    if sle_first is None:
        return errors, None, None, None

    both = (on[:, 0] & on[:, 1]) | (on[:, 2] & on[:, 3])
    after = grid >= sle_first - 0.1e-6
    overlap = both[after].sum() * GRID * 1e9
    gaps = []
    for a, b in ((0, 1), (1, 0), (2, 3), (3, 2)):
        rise = np.nonzero(on[1:, a] & ~on[:-1, a])[0] + 1
        for i in rise:
            if grid[i] < sle_first - 0.1e-6:
                continue
            prev = np.nonzero(on[:i, b])[0]
            if prev.size and grid[i] - grid[prev[-1]] < 2e-6:
                gaps.append(grid[i] - grid[prev[-1]])
    if not gaps:
        raise JudgeError("no break-before-make transition after the first SLE")
    return errors, overlap, min(gaps) * 1e9, len(gaps)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise JudgeError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def load(path):
    try:
        return np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as err:
        raise JudgeError(f"{path}: {err}") from None


def main(bench):
    data = load(run_folder() / "tm_drives.dat")
    chain = bench == "chain"
    errors, overlap, gap, n = judge_drives(data, SCHEDULES[bench], SLE[0] if chain else None)
    print(f"switch_errors = {errors}")
    if chain:
        print(f"overlap_ns = {overlap:.3f}")
        print(f"bbm_gap_ns = {gap:.3f}")
        print(f"bbm_transitions = {n}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in SCHEDULES:
        sys.exit(f"usage: tm_post.py {{{','.join(SCHEDULES)}}}")
    try:
        main(sys.argv[1])
    except JudgeError as err:
        sys.exit(f"tm_post.py: {err}")
