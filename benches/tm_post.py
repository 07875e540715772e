#!/usr/bin/env python3
"""Judge the ten switch drives of a test-mode transient against architecture section 3.

Usage (signoff post): python3 benches/tm_post.py BENCH, where BENCH names the schedule below.
Reads $SIGNOFF_DIR/tm_drives.dat (wrdata: time, vdd, s1..s5, s1b..s5b) and prints
  switch_errors = N   drives wrong somewhere in a mode window, counted once per drive and
                      window (the waveforms resampled on a 50 ps grid)
  overlap_ns = X      total time both S1 and S2, or both S3 and S4, conduct (chain bench only)
  bbm_gap_ns = X      least time from one switch of a pair fully off to the other turning on
A switch counts as conducting as soon as either gate leaves its off rail by 10 % of VDD
(NMOS gate above 0.1 VDD or PMOS gate below 0.9 VDD): stricter than any real Vth.
A drive is right when within 10 % of VDD of its expected rail.
"""
import os
import sys

import numpy as np

# expected (S1..S5) on/off for each mode, architecture section 3
TABLE = {0: (1, 0, 1, 0, 0), 1: (1, 0, 0, 1, 0), 2: (0, 1, 1, 0, 0), 3: (1, 0, 1, 0, 1)}

# chain bench: SLE rising edges (s) and the mode each loads; windows start 1 us after an SLE
SLE = [20.42e-6, 23.42e-6, 26.42e-6, 29.42e-6]
CHAIN_MODES = [0, 1, 2, 3]
SCHEDULES = {
    # (start, end, mode): reset state after POR release, then the four loads
    "chain": [(15e-6, SLE[0], 0)]
    + [(t + 1e-6, (SLE + [32e-6])[i + 1], m) for i, (t, m) in enumerate(zip(SLE, CHAIN_MODES))],
    # power-up benches: normal mode from VDD up (11 us) to the end
    "novddl": [(11e-6, 40e-6, 0)],
    "late": [(11e-6, 90e-6, 0)],
    "rsthigh": [(11e-6, 40e-6, 0)],
}


def judge_drives(data, windows, sle_first=None):
    """Judge drives (wrdata columns: time, vdd, s1..s5, s1b..s5b) in (start, end, mode)
    windows. Returns (switch_errors, overlap_ns, bbm_gap_ns, transitions); the last three are
    None unless sle_first (the first SLE edge) is given."""
    t, vdd = data[:, 0], data[:, 1]
    s, sb = data[:, 2:7], data[:, 7:12]
    grid = np.arange(t[0], t[-1], 50e-12)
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
    dt = grid[1] - grid[0]
    both = (on[:, 0] & on[:, 1]) | (on[:, 2] & on[:, 3])
    after = grid >= sle_first - 0.1e-6
    overlap = both[after].sum() * dt * 1e9
    # break-before-make gap: each turn-on of a pair member vs the other's last conduction
    gaps = []
    for a, b in ((0, 1), (1, 0), (2, 3), (3, 2)):
        rise = np.nonzero(on[1:, a] & ~on[:-1, a])[0] + 1
        for i in rise:
            if grid[i] < sle_first - 0.1e-6:
                continue
            prev = np.nonzero(on[:i, b])[0]
            if prev.size and grid[i] - grid[prev[-1]] < 2e-6:
                gaps.append(grid[i] - grid[prev[-1]])
    return errors, overlap, (min(gaps) * 1e9 if gaps else float("nan")), len(gaps)


def main(bench):
    data = np.loadtxt(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tm_drives.dat"),
                      skiprows=1)
    errors, overlap, gap, n = judge_drives(data, SCHEDULES[bench],
                                           SLE[0] if bench == "chain" else None)
    print(f"switch_errors = {errors}")
    if bench == "chain":
        print(f"overlap_ns = {overlap:.3f}")
        print(f"bbm_gap_ns = {gap:.3f}")
        print(f"bbm_transitions = {n}")


if __name__ == "__main__":
    main(sys.argv[1])
