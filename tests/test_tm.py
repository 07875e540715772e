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


def drives(changes, end, step=1e-9):
    """wrdata columns (time, vdd, s1..s5, s1b..s5b) for ideal drives: changes is a list of
    (time, mode) in time order, the first at 0. A switch turns off at the change and on GAP
    after it."""
    t = np.arange(0.0, end + step / 2, step)
    table = np.array([tm_post.TABLE[m] for _, m in changes], dtype=float)
    times = [c for c, _ in changes]
    now = table[np.searchsorted(times, t, side="right") - 1]
    before = table[np.maximum(np.searchsorted(times, t - GAP, side="right") - 1, 0)]
    s = VDD * now * before
    return np.column_stack([t, np.full_like(t, VDD), s, VDD - s])


def chain_drives():
    return drives([(0.0, 0)] + [(t + 50e-9, m) for t, m in zip(tm_post.SLE, tm_post.CHAIN_MODES)],
                  tm_post.CHAIN_END)


def write_drives(folder, data):
    header = "time vdd " + " ".join(f"s{k}" for k in range(1, 6)) + " " + \
        " ".join(f"s{k}b" for k in range(1, 6))
    np.savetxt(folder / "tm_drives.dat", data, header=header, comments="")


def run_script(script, folder, *args):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *args], env=env,
                          cwd=folder or ROOT, capture_output=True, text=True)


def test_chain_clean():
    errors, overlap, gap, n = tm_post.judge_drives(chain_drives(), tm_post.SCHEDULES["chain"],
                                                   tm_post.SLE[0])
    assert errors == 0
    assert overlap == 0
    # GAP less the sample step that linear interpolation spends crossing both thresholds
    assert gap == pytest.approx(GAP * 1e9 - 0.8, abs=0.1)
    assert n == 4


def test_chain_wrong_drive_counts_once():
    data = chain_drives()
    sel = (data[:, 0] > 25.0e-6) & (data[:, 0] < 25.2e-6)
    data[sel, 6] = VDD  # S5 on inside the mode-1 window
    errors, *_ = tm_post.judge_drives(data, tm_post.SCHEDULES["chain"], tm_post.SLE[0])
    assert errors == 1


@pytest.mark.parametrize("late, load", [(3, 1), (4, 2)])
def test_chain_overlap_in_both_orders(late, load):
    # S3 late to turn off when mode 1 loads, or S4 when mode 2 loads: it stays on 14 ns, so
    # both of the pair conduct for 4 ns after the other turns on
    data = chain_drives()
    t_off = tm_post.SLE[load] + 50e-9
    sel = (data[:, 0] >= t_off) & (data[:, 0] < t_off + GAP + 4e-9)
    data[sel, 1 + late] = VDD
    data[sel, 6 + late] = 0.0
    errors, overlap, *_ = tm_post.judge_drives(data, tm_post.SCHEDULES["chain"],
                                               tm_post.SLE[0])
    assert errors == 0
    # within one 1 ns sample step, which interpolation adds or takes at the edges
    assert overlap == pytest.approx(4.0, abs=1.0)


def test_early_end_fails():
    # the review's case: a transient that stops at 5 us with every drive at mid-rail
    data = chain_drives()
    data = data[data[:, 0] <= 5e-6]
    data[:, 2:] = VDD / 2
    with pytest.raises(tm_post.JudgeError):
        tm_post.judge_drives(data, tm_post.SCHEDULES["chain"], tm_post.SLE[0])


def test_chain_stopping_inside_last_window_fails():
    data = chain_drives()
    data = data[data[:, 0] <= 31e-6]
    with pytest.raises(tm_post.JudgeError):
        tm_post.judge_drives(data, tm_post.SCHEDULES["chain"], tm_post.SLE[0])


def test_sparse_window_fails():
    # 50 ns steps give 40 samples in a 2 us window, fewer than the judge asks for
    data = drives([(0.0, 0)] + [(t + 50e-9, m) for t, m in zip(tm_post.SLE, tm_post.CHAIN_MODES)],
                  tm_post.CHAIN_END, step=50e-9)
    with pytest.raises(tm_post.JudgeError):
        tm_post.judge_drives(data, tm_post.SCHEDULES["chain"], tm_post.SLE[0])


def test_powerup_schedule(tmp_path):
    write_drives(tmp_path, drives([(0.0, 0)], 40e-6, step=5e-9))
    done = run_script("tm_post.py", tmp_path, "novddl")
    assert done.returncode == 0
    assert done.stdout.strip() == "switch_errors = 0"
    data = drives([(0.0, 0), (20e-6, 2)], 40e-6, step=5e-9)
    write_drives(tmp_path, data)
    done = run_script("tm_post.py", tmp_path, "novddl")
    assert done.stdout.strip() == "switch_errors = 2"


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
    """Analog and drive data of an ideal run: gain 100 in mode 0, y3 1.5 mV off VCMREF in
    mode 1, 0.2 % of the input left across Y1, Y2 in mode 2, TP 0.4 mV below Y3 in mode 3."""
    t = np.arange(0.0, end + step / 2, step)
    vin = 1e-3 * np.sin(2 * np.pi * testmode.F_SIG * t)
    out = 100 * vin
    vy3 = np.full_like(t, 1.5e-3)
    vid = 0.002 * vin
    vtp = np.full_like(t, -0.4e-3)
    analog = np.column_stack([t, out, vin, vy3, vid, vtp])
    changes = [(0.0, 0)] + [(s + 50e-9, m) for s, m in zip(testmode.SLE, testmode.MODES)]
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
    assert float(got["open_y3_mv"]) == pytest.approx(1.5, rel=1e-3)
    assert float(got["short_vid_pct"]) == pytest.approx(0.2, rel=1e-3)
    assert float(got["tp_err_mv"]) == pytest.approx(0.4, rel=1e-3)
    assert float(got["switch_errors"]) == 0
    assert float(got["overlap_ns"]) == 0


def test_testmode_mode_order():
    # mode 0 is loaded last, from mode 3
    assert testmode.MODES == [1, 2, 3, 0]
    assert testmode.DRIVES[-1][2] == 0 and testmode.DRIVES[-2][2] == 3


def test_testmode_early_end_fails(tmp_path):
    analog, drive = make_testmode_data()
    write_testmode(tmp_path, analog[analog[:, 0] <= 70e-6], drive[drive[:, 0] <= 70e-6])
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
