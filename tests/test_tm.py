"""Tests of the test-mode judges (benches/tm_post.py, benches/testmode.py) on synthetic
waveforms with known answers: ideal drives for a schedule of modes, faults put in by hand."""
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import testmode  # noqa: E402
import tm_post  # noqa: E402

VDD = 3.3


GAP = 10e-9


def drives(changes, end, step=1e-9, n=7):
    """wrdata columns (time, vdd, n drives, their complements) for ideal drives: changes is a
    list of (time, code) in time order, the first at 0. A switch turns off at the change and on
    GAP after it. n = 7 gives S1..S6 and pd, n = 5 the whole amplifier's S1..S5."""
    t = np.arange(0.0, end + step / 2, step)
    table = np.array([tm_post.TABLE[c][:n] for _, c in changes], dtype=float)
    times = [c for c, _ in changes]
    now = table[np.searchsorted(times, t, side="right") - 1]
    before = table[np.maximum(np.searchsorted(times, t - GAP, side="right") - 1, 0)]
    s = VDD * now * before
    return np.column_stack([t, np.full_like(t, VDD), s, VDD - s])


def chain_drives(step=1e-9):
    return drives([(0.0, 0)] + [(t + 50e-9, c) for t, c in zip(tm_post.SLE, tm_post.CHAIN_CODES)],
                  tm_post.CHAIN_END, step=step)


def write_drives(folder, data):
    n = (data.shape[1] - 2) // 2
    names = [d.lower() for d in tm_post.DRIVES[:n]]
    header = "time vdd " + " ".join(names) + " " + " ".join(f"{d}b" for d in names)
    np.savetxt(folder / "tm_drives.dat", data, header=header, comments="")


def run_script(script, folder, *args):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *args], env=env,
                          cwd=folder or ROOT, capture_output=True, text=True)


def judge_chain(data):
    return tm_post.judge_drives(data, tm_post.SCHEDULES["chain"], tm_post.SLE[0])


@pytest.mark.parametrize("code, want", [
    (0b0000, (1, 0, 1, 0, 0, 0, 0)), (0b0100, (1, 0, 1, 0, 0, 0, 0)),
    (0b1000, (1, 0, 1, 0, 0, 0, 0)), (0b1100, (1, 0, 1, 0, 0, 1, 0)),
    (0b0001, (1, 0, 0, 1, 0, 0, 0)), (0b1001, (1, 0, 0, 1, 0, 0, 0)),
    (0b1101, (1, 0, 1, 0, 0, 0, 1)), (0b0110, (0, 1, 1, 0, 0, 0, 0)),
    (0b1110, (0, 1, 1, 0, 0, 0, 0)), (0b0011, (1, 0, 1, 0, 1, 0, 0)),
    (0b1111, (1, 0, 1, 0, 1, 0, 0)),
])
def test_mode_table(code, want):
    assert tm_post.TABLE[code] == want


def test_chain_loads_every_code():
    assert sorted(tm_post.CHAIN_CODES) == list(range(16))
    assert tm_post.CHAIN_CODES[-1] == 0
    assert len(tm_post.SCHEDULES["chain"]) == 17


def test_chain_clean():
    errors, overlap, gap, n = judge_chain(chain_drives())
    assert errors == 0
    assert overlap == 0
    # GAP less the sample step that linear interpolation spends crossing both thresholds
    assert gap == pytest.approx(GAP * 1e9 - 0.8, abs=0.1)
    # S2 turns on or off 8 times over codes 1 to 15 and back to 0, S4 6 times
    assert n == 14


def window_of(code, after=0.7e-6, length=0.2e-6):
    k = tm_post.CHAIN_CODES.index(code)
    return tm_post.SLE[k] + after, tm_post.SLE[k] + after + length


@pytest.mark.parametrize("code, drive, level", [
    (0b0010, 4, VDD),     # S5 on in the window of 0010
    (0b1100, 5, 0.0),     # S6 off in the loop screen
    (0b1101, 6, 0.0),     # pd low in power-down
    (0b1101, 3, VDD),     # S4 on in power-down, as if it were 1101 read as mode 1
    (0b1110, 6, VDD),     # pd high in mode 2
])
def test_chain_wrong_drive_counts_once(code, drive, level):
    data = chain_drives()
    start, end = window_of(code)
    sel = (data[:, 0] > start) & (data[:, 0] < end)
    data[sel, 2 + drive] = level
    data[sel, 9 + drive] = VDD - level
    errors, *_ = judge_chain(data)
    assert errors == 1


@pytest.mark.parametrize("late, load", [(3, 0), (4, 1)])
def test_chain_overlap_in_both_orders(late, load):
    # S3 late to turn off when 0001 loads, or S4 when 0010 loads: it stays on 14 ns, so both
    # of the pair conduct for 4 ns after the other turns on
    data = chain_drives()
    t_off = tm_post.SLE[load] + 50e-9
    sel = (data[:, 0] >= t_off) & (data[:, 0] < t_off + GAP + 4e-9)
    data[sel, 1 + late] = VDD
    data[sel, 8 + late] = 0.0
    errors, overlap, *_ = judge_chain(data)
    assert errors == 0
    # within one 1 ns sample step, which interpolation adds or takes at the edges
    assert overlap == pytest.approx(4.0, abs=1.0)


def test_five_drive_file_judged_on_s1_to_s5():
    data = drives([(0.0, 0), (10e-6, 3)], 20e-6, step=5e-9, n=5)
    windows = [(1e-6, 10e-6, 0), (11e-6, 20e-6, 3)]
    assert tm_post.judge_drives(data, windows)[0] == 0
    data[:, 2 + 4] = 0.0  # S5 never on
    data[:, 7 + 4] = VDD
    assert tm_post.judge_drives(data, windows)[0] == 1


def test_early_end_fails():
    # the review's case: a transient that stops at 5 us with every drive at mid-rail
    data = chain_drives()
    data = data[data[:, 0] <= 5e-6]
    data[:, 2:] = VDD / 2
    with pytest.raises(tm_post.JudgeError):
        judge_chain(data)


def test_chain_stopping_inside_last_window_fails():
    data = chain_drives()
    data = data[data[:, 0] <= tm_post.CHAIN_END - 0.25e-6]
    with pytest.raises(tm_post.JudgeError):
        judge_chain(data)


def test_sparse_window_fails():
    # 50 ns steps give 10 samples in a 0.5 us window, fewer than the judge asks for
    with pytest.raises(tm_post.JudgeError):
        judge_chain(chain_drives(step=50e-9))


@pytest.mark.parametrize("columns", [11, 14, 15])
def test_wrong_column_count_fails(columns):
    data = chain_drives()
    with pytest.raises(tm_post.JudgeError):
        judge_chain(data[:, :columns])


@pytest.mark.parametrize("code, wrong", [(0, 0), (2, 2), (12, 1), (13, 1), (1, 2)])
def test_powerup_schedule(tmp_path, code, wrong):
    # normal mode throughout, but for code from 20 us on
    write_drives(tmp_path, drives([(0.0, 0), (20e-6, code)], 40e-6, step=5e-9))
    done = run_script("tm_post.py", tmp_path, "novddl")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == f"switch_errors = {wrong}"


def test_tm_post_chain_prints_figures(tmp_path):
    write_drives(tmp_path, chain_drives())
    done = run_script("tm_post.py", tmp_path, "chain")
    assert done.returncode == 0, done.stderr
    got = dict(line.split(" = ") for line in done.stdout.strip().splitlines())
    assert got["switch_errors"] == "0"
    assert float(got["overlap_ns"]) == 0
    assert float(got["bbm_gap_ns"]) == pytest.approx(9.2, abs=0.1)


def test_tm_post_garbled_file_fails(tmp_path):
    (tmp_path / "tm_drives.dat").write_text("time vdd s1\n0 3.3 oops\n")
    done = run_script("tm_post.py", tmp_path, "chain")
    assert done.returncode != 0
    assert done.stdout == ""


def test_tm_post_short_file_fails(tmp_path):
    data = chain_drives()
    write_drives(tmp_path, data[data[:, 0] <= 30e-6])
    done = run_script("tm_post.py", tmp_path, "chain")
    assert done.returncode != 0
    assert done.stdout == ""


def test_tm_post_missing_signoff_dir(tmp_path):
    write_drives(tmp_path, chain_drives())
    done = run_script("tm_post.py", None, "chain")
    assert done.returncode != 0
    assert "switch_errors" not in done.stdout


def test_tm_post_missing_file(tmp_path):
    done = run_script("tm_post.py", tmp_path, "chain")
    assert done.returncode != 0
    assert done.stdout == ""


# ---- testmode.py

def make_testmode_data(end=testmode.END, step=10e-9):
    """Analog and drive data of an ideal run: gain 100 in mode 0 and 50 after the wake-up, y3
    1.5 mV off VCMREF in mode 1 with a 0.5 mV, 4 MHz ripple on top, 0.2 % of the input left
    across Y1, Y2 in mode 2, TP 0.4 mV below Y3 in mode 3."""
    t = np.arange(0.0, end + step / 2, step)
    vin = 1e-3 * np.sin(2 * np.pi * testmode.F_SIG * t)
    out = np.where(t < testmode.SLE[4], 100, 50) * vin
    vy3 = 1.5e-3 + 0.5e-3 * np.sin(2 * np.pi * 4e6 * t)
    vid = 0.002 * vin
    vtp = np.full_like(t, -0.4e-3)
    analog = np.column_stack([t, out, vin, vy3, vid, vtp])
    changes = [(0.0, 0)] + [(s + 50e-9, c) for s, c in zip(testmode.SLE, testmode.CODES)]
    return analog, drives(changes, end, step=2e-9)


def write_testmode(folder, analog, drive):
    np.savetxt(folder / "tm_analog.dat", analog, header="time out vin vy3 vid vtp", comments="")
    write_drives(folder, drive)


def test_testmode_known_answers(tmp_path):
    write_testmode(tmp_path, *make_testmode_data())
    done = run_script("testmode.py", tmp_path)
    assert done.returncode == 0, done.stderr
    got = dict(line.split(" = ") for line in done.stdout.strip().splitlines())
    assert float(got["normal_gain_db"]) == pytest.approx(40.0, abs=0.01)
    # the largest excursion, ripple included: a mean would hide a ripple that averages out
    assert float(got["open_y3_mv"]) == pytest.approx(2.0, rel=2e-3)
    assert float(got["short_vid_pct"]) == pytest.approx(0.2, rel=1e-3)
    assert float(got["tp_err_mv"]) == pytest.approx(0.4, rel=1e-3)
    assert float(got["woken_gain_db"]) == pytest.approx(20 * np.log10(50), abs=0.01)
    assert float(got["switch_errors"]) == 0
    assert float(got["overlap_ns"]) == 0


def test_testmode_mode_order():
    # mode 0 is loaded from mode 3, then power-down and the wake-up into normal mode
    assert testmode.CODES == [0b0001, 0b1010, 0b0011, 0b0100, 0b1101, 0b0000]
    assert [w[2] for w in testmode.DRIVES[-3:]] == [0b0100, 0b1101, 0b0000]


def test_testmode_power_down_left_on_fails(tmp_path):
    # pd still high after the wake-up word is a wrong drive
    analog, _ = make_testmode_data()
    changes = [(0.0, 0)] + [(s + 50e-9, c) for s, c in zip(testmode.SLE[:5], testmode.CODES[:5])]
    write_testmode(tmp_path, analog, drives(changes, testmode.END, step=2e-9))
    done = run_script("testmode.py", tmp_path)
    assert done.returncode == 0, done.stderr
    got = dict(line.split(" = ") for line in done.stdout.strip().splitlines())
    assert float(got["switch_errors"]) >= 1


def test_testmode_early_end_fails(tmp_path):
    analog, drive = make_testmode_data()
    write_testmode(tmp_path, analog[analog[:, 0] <= 110e-6], drive[drive[:, 0] <= 110e-6])
    done = run_script("testmode.py", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_testmode_sparse_window_fails(tmp_path):
    analog, drive = make_testmode_data()
    # keep one sample in 100 between 25 and 30 us: 5 samples in the mode-1 window
    t = analog[:, 0]
    keep = ~((t >= 24.5e-6) & (t <= 30.5e-6)) | (np.arange(t.size) % 100 == 0)
    write_testmode(tmp_path, analog[keep], drive)
    done = run_script("testmode.py", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_testmode_missing_signoff_dir(tmp_path):
    write_testmode(tmp_path, *make_testmode_data())
    done = run_script("testmode.py", None)
    assert done.returncode != 0
    assert done.stdout == ""


def test_testmode_garbled_file_fails(tmp_path):
    analog, drive = make_testmode_data()
    write_testmode(tmp_path, analog, drive)
    (tmp_path / "tm_analog.dat").write_text("time out vin\n1 2\n")
    done = run_script("testmode.py", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


# ---- tm_post.py reset

def reset_data(case, step=20e-9, end_code=0, line_high=None):
    """Drive and line data of an ideal reset run: normal mode throughout, but 1101 from the
    serial load at 70.47 us to the dip at 80 us in case 3, then end_code from 10 us before the
    end; line_high (0 to 4) puts that test line high over the last 10 us."""
    windows = tm_post.reset_windows(case)
    end = windows[-1][1]
    changes = [(0.0, 0)]
    if case == 3:
        changes += [(70.47e-6, 0b1101), (80.2e-6, 0)]
    changes.append((end - 10e-6 - 0.5e-6, end_code))
    drive = drives(changes, end, step=step)
    t = drive[:, 0]
    vddl = np.full_like(t, 1.2)
    lines = np.column_stack([t, np.full_like(t, case), vddl, np.zeros((t.size, 5)), vddl])
    if line_high is not None:
        lines[t >= end - 10.5e-6, 3 + line_high] = 1.2
    return drive, lines


def write_reset(folder, drive, lines):
    write_drives(folder, drive)
    np.savetxt(folder / "tm_lines.dat", lines, header="time case vddl t1 t2 t3 t4 t5 por_n",
               comments="")


def reset_errors(folder):
    done = run_script("tm_post.py", folder, "reset")
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "reset_errors"
    return int(value)


@pytest.mark.parametrize("case", [0, 1, 3])
def test_reset_clean(tmp_path, case):
    write_reset(tmp_path, *reset_data(case))
    assert reset_errors(tmp_path) == 0


def test_reset_windows():
    assert tm_post.reset_windows(0)[-1][1] == pytest.approx(91e-6)
    assert tm_post.reset_windows(2)[-1][1] == pytest.approx(1.09e-3)
    load, last = tm_post.reset_windows(3)
    assert load == (72e-6, 79.5e-6, 13)
    assert last == pytest.approx((140e-6, 150e-6, 0))


def test_reset_left_in_power_down(tmp_path):
    # the register keeps 1101 after the dip: pd wrong and t5 high
    write_reset(tmp_path, *reset_data(3, end_code=0b1101, line_high=4))
    assert reset_errors(tmp_path) == 2


def test_reset_line_high_counts(tmp_path):
    write_reset(tmp_path, *reset_data(0, line_high=0))
    assert reset_errors(tmp_path) == 1


def test_reset_load_not_seen(tmp_path):
    # 1101 never reached the drives before the dip: S1..S6 hold normal, pd stays low
    drive, lines = reset_data(3)
    normal, _ = reset_data(0)
    t = drive[:, 0]
    sel = (t >= 70e-6) & (t <= 81e-6)
    drive[sel, 2:] = normal[0, 2:]
    write_reset(tmp_path, drive, lines)
    assert reset_errors(tmp_path) == 1


@pytest.mark.parametrize("fault", ["short", "case", "columns", "garbled"])
def test_reset_bad_data_fails(tmp_path, fault):
    drive, lines = reset_data(3)
    if fault == "short":
        keep = lines[:, 0] <= 145e-6
        drive, lines = drive[keep], lines[keep]
    elif fault == "case":
        lines[lines[:, 0] > 100e-6, 1] = 2
    elif fault == "columns":
        lines = lines[:, :7]
    write_reset(tmp_path, drive, lines)
    if fault == "garbled":
        (tmp_path / "tm_lines.dat").write_text("time case vddl\n0 3 1.2\nx y z\n")
    done = run_script("tm_post.py", tmp_path, "reset")
    assert done.returncode != 0
    assert done.stdout == ""
