#!/usr/bin/env python3
"""Judge the switch drives of a test-mode transient against the mode table.

Usage (signoff post): python3 benches/tm_post.py BENCH, where BENCH names a schedule below.
Reads $SIGNOFF_DIR/tm_drives.dat (wrdata: time, vdd, the drives, then their complements) and
prints switch_errors (drives wrong somewhere in a window, once per drive and window) and, for
the chain, overlap_ns (time both S1 and S2, or both S3 and S4, conduct) and bbm_gap_ns (least
time from one switch of a pair last conducting to the other turning on). The drives are S1..S6
and pd (16 columns), or S1..S5 alone (12 columns) for the whole amplifier's deck. For the reset
bench (BENCH reset) it also reads tm_lines.dat (time, case, vddl, t1..t5, por_n) and prints
reset_errors: wrong drives and high test lines at the end, and in the brown-out case drives
that did not show the loaded 1101 before the dip.

A switch conducts as soon as either gate leaves its off rail by 10 % of VDD, stricter than any
real threshold; a drive is right when within 10 % of VDD of its rail. pd is judged as a drive
whose "on" is power-down. Nothing is printed unless every window holds enough samples and the
data reach the schedule's end."""
import os
import pathlib
import sys

import numpy as np

DRIVES = ("S1", "S2", "S3", "S4", "S5", "S6", "pd")


def code_drives(code):
    """S1..S6 and pd, on (1) or off (0), for a 4-bit code of the mode register."""
    if code == 0b1100:
        return (1, 0, 1, 0, 0, 1, 0)
    if code == 0b1101:
        return (1, 0, 1, 0, 0, 0, 1)
    return {0: (1, 0, 1, 0, 0, 0, 0), 1: (1, 0, 0, 1, 0, 0, 0),
            2: (0, 1, 1, 0, 0, 0, 0), 3: (1, 0, 1, 0, 1, 0, 0)}[code & 0b11]


TABLE = {code: code_drives(code) for code in range(16)}

# columns of a drive file: time, vdd, then the drives and their complements
COLUMNS = {16: 7, 12: 5}

# least raw samples in a judged window, and the grid the waveforms are resampled on
MIN_SAMPLES = 100
GRID = 50e-12

# chain bench: every code once, SLE 1 us apart; windows start 0.5 us after each SLE
CHAIN_CODES = list(range(1, 16)) + [0]
SLE = [20.42e-6 + 1e-6 * k for k in range(len(CHAIN_CODES))]
CHAIN_END = SLE[-1] + 1e-6
SCHEDULES = {
    "chain": [(15e-6, SLE[0], 0)]
    + [(t + 0.5e-6, (SLE + [CHAIN_END])[i + 1], c) for i, (t, c) in enumerate(zip(SLE, CHAIN_CODES))],
    # power-up benches: normal mode from VDD up to the end
    "novddl": [(11e-6, 40e-6, 0)],
    "late": [(11e-6, 90e-6, 0)],
    "rsthigh": [(11e-6, 40e-6, 0)],
}

class JudgeError(RuntimeError):
    """The data cannot be judged: never a pass."""


def check_table(table, widths, what, expect):
    """Raise JudgeError unless table is two-dimensional with one of widths columns, finite, and
    its first column (time) increases. Returns that column."""
    if table.ndim != 2 or table.shape[1] not in widths or table.shape[0] < 2:
        raise JudgeError(f"{what} of shape {table.shape}, not {expect} columns")
    if not np.isfinite(table).all():
        raise JudgeError(f"{what} hold a value that is not finite")
    t = table[:, 0]
    if np.any(np.diff(t) <= 0):
        raise JudgeError(f"time does not increase in the {what}")
    return t


def check_data(data, windows):
    """Raise JudgeError unless data has 12 or 16 finite columns, reaches every window's end and
    holds MIN_SAMPLES raw samples in each window. Returns the number of drives."""
    t = check_table(data, COLUMNS, "data", "12 or 16")
    for start, end, _ in windows:
        if t[0] > start or t[-1] < end - 1e-9:
            raise JudgeError(f"data span {t[0] * 1e6:.3f} to {t[-1] * 1e6:.3f} us, the window "
                             f"{start * 1e6:.3f} to {end * 1e6:.3f} us")
        inside = np.count_nonzero((t >= start) & (t <= end))
        if inside < MIN_SAMPLES:
            raise JudgeError(f"{inside} samples in {start * 1e6:.3f} to {end * 1e6:.3f} us")
    return COLUMNS[data.shape[1]]


def judge_drives(data, windows, sle_first=None):
    """Judge drives in (start, end, code) windows. Returns (switch_errors, overlap_ns,
    bbm_gap_ns, transitions); the last three are None unless sle_first is given."""
    n = check_data(data, windows)
    t, vdd = data[:, 0], data[:, 1]
    s, sb = data[:, 2:2 + n], data[:, 2 + n:2 + 2 * n]
    grid = np.arange(t[0], t[-1], GRID)
    vg = np.interp(grid, t, vdd)
    sg = np.column_stack([np.interp(grid, t, s[:, k]) for k in range(n)])
    sbg = np.column_stack([np.interp(grid, t, sb[:, k]) for k in range(n)])
    on = (sg > 0.1 * vg[:, None]) | (sbg < 0.9 * vg[:, None])
    full_on = (sg > 0.9 * vg[:, None]) & (sbg < 0.1 * vg[:, None])
    full_off = (sg < 0.1 * vg[:, None]) & (sbg > 0.9 * vg[:, None])

    errors = 0
    for start, end, code in windows:
        sel = (grid >= start) & (grid <= end)
        for k, want in enumerate(TABLE[code][:n]):
            ok = full_on[sel, k] if want else full_off[sel, k]
            if not ok.all():
                errors += 1
                bad = grid[sel][~ok][0]
                print(f"# {DRIVES[k]} wrong in the window of code {code:04b} from "
                      f"{bad * 1e6:.3f} us", file=sys.stderr)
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


# reset bench: vddl ramps from 10 us over RAMPS[case] (the deck writes the case in the line
# data, since no parameter reaches a post script); case 3 loads 1101 at 70.42 us and dips
# vddl from 80 us. The last 10 us are judged in normal mode, t1..t5 low.
RAMPS = {0: 1e-6, 1: 100e-6, 2: 1e-3, 3: 10e-6}
LINES = 5


def reset_windows(case):
    """Judged windows and the end of the reset bench's case, as the deck times them."""
    if case not in RAMPS:
        raise JudgeError(f"no reset case {case}")
    dip = 80e-6 if case == 3 else 10e-6 + RAMPS[case] + 10e-6
    end = dip + 70e-6
    windows = [(end - 10e-6, end, 0)]
    if case == 3:
        windows.insert(0, (72e-6, 79.5e-6, 0b1101))
    return windows


def judge_lines(lines, start, end):
    """Test lines t1..t5 (vddl domain) that leave 10 % of vddl in start..end; lines holds time,
    the case, vddl, t1..t5 and por_n."""
    t = check_table(lines, (LINES + 4,), "line data", str(LINES + 4))
    if t[0] > start or t[-1] < end - 1e-9:
        raise JudgeError(f"line data end at {t[-1] * 1e6:.3f} us, before {end * 1e6:.3f} us")
    sel = (t >= start) & (t <= end)
    if np.count_nonzero(sel) < MIN_SAMPLES:
        raise JudgeError(f"{np.count_nonzero(sel)} line samples in the last window")
    high = lines[sel, 3:3 + LINES] > 0.1 * lines[sel, 2:3]
    for k in np.nonzero(high.any(axis=0))[0]:
        print(f"# t{k + 1} high at the end", file=sys.stderr)
    return int(high.any(axis=0).sum())


def reset_case(lines):
    """The case number that the deck wrote in the line data's second column."""
    if lines.ndim != 2 or lines.shape[1] < 2 or lines.shape[0] < 2:
        raise JudgeError(f"line data of shape {lines.shape}")
    cases = np.unique(np.round(lines[:, 1], 3))
    if cases.size != 1 or cases[0] not in RAMPS:
        raise JudgeError(f"the line data name no one case: {cases[:4]}")
    return int(cases[0])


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


def main_reset():
    folder = run_folder()
    lines = load(folder / "tm_lines.dat")
    windows = reset_windows(reset_case(lines))
    errors, *_ = judge_drives(load(folder / "tm_drives.dat"), windows)
    start, end, _ = windows[-1]
    errors += judge_lines(lines, start, end)
    print(f"reset_errors = {errors}")


def main(bench):
    if bench == "reset":
        return main_reset()
    data = load(run_folder() / "tm_drives.dat")
    chain = bench == "chain"
    errors, overlap, gap, n = judge_drives(data, SCHEDULES[bench], SLE[0] if chain else None)
    print(f"switch_errors = {errors}")
    if chain:
        print(f"overlap_ns = {overlap:.3f}")
        print(f"bbm_gap_ns = {gap:.3f}")
        print(f"bbm_transitions = {n}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in list(SCHEDULES) + ["reset"]:
        sys.exit(f"usage: tm_post.py {{{','.join(SCHEDULES)},reset}}")
    try:
        main(sys.argv[1])
    except JudgeError as err:
        sys.exit(f"tm_post.py: {err}")
