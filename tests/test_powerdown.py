"""Tests of the powerdown bench's post script (benches/powerdown.py) on synthetic waveforms with
known answers, and on missing, short, garbled and unsettled data."""
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import hyddcc_meas as m  # noqa: E402
import powerdown  # noqa: E402

STEP = 10e-9
TAU = 2e-6
OUT_PD = 0.24
OUT_ON = 2.15


def waves(end=powerdown.T_STOP, tau=TAU):
    """Columns i(VDD), i(VDDL), i(VIREF), i(VCMREF), v(out), v(iref): 1 mA from VDD while
    awake and 0.5 uA in power-down, 0.2 uA from vddl, 10 uA of IREF, 24 uA from VCMREF, and OUT
    settling exponentially from 0.24 V to 2.15 V after the wake-up SLE."""
    t = np.arange(0.0, end + STEP / 2, STEP)
    asleep = (t > powerdown.SLE_PD + 1e-6) & (t < powerdown.SLE_WAKE)
    idd = np.where(asleep, -0.5e-6, -1e-3)
    iddl = np.full_like(t, -0.2e-6)
    iref = np.full_like(t, -10e-6)
    ivcmref = np.where(asleep, -24e-6, -10e-6)
    woken = np.clip(t - powerdown.SLE_WAKE, 0.0, None)
    vout = np.where(t < powerdown.SLE_WAKE, OUT_PD, OUT_ON - (OUT_ON - OUT_PD) * np.exp(-woken / tau))
    viref = np.full_like(t, 1.72)
    return t, [idd, iddl, iref, ivcmref, vout, viref]


def write_run(folder, t, vectors, t_end=None):
    columns = []
    for v in vectors:
        columns += [t, v]
    np.savetxt(folder / "pd_wave.txt", np.column_stack(columns))
    (folder / "run.log").write_text(f"pd_t_end: {t[-1] if t_end is None else t_end:g}\n")


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "powerdown.py")], env=env,
                          capture_output=True, text=True)


def test_known_answer():
    t, vectors = waves()
    got = powerdown.figures(t, *vectors)
    assert got["pd_idd_ua"] == pytest.approx(0.5, rel=1e-6)
    assert got["pd_iddl_ua"] == pytest.approx(0.2, rel=1e-6)
    assert got["pd_iref_ua"] == pytest.approx(10, rel=1e-6)
    assert got["pd_ivcmref_ua"] == pytest.approx(24, rel=1e-6)
    assert got["pd_out_v"] == pytest.approx(OUT_PD, rel=1e-6)
    # 1.91 V exp(-t/tau) falls to 1 mV at tau ln(1910), 15.1 us
    assert got["wake_us"] == pytest.approx(1e6 * TAU * np.log((OUT_ON - OUT_PD) / 1e-3), abs=0.02)
    assert got["wake_out_v"] == pytest.approx(OUT_ON, abs=1e-4)


def test_script_prints_figures(tmp_path):
    write_run(tmp_path, *waves())
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["pd_idd_ua"]) == pytest.approx(0.5, rel=1e-4)
    assert float(printed["wake_us"]) == pytest.approx(15.1, abs=0.05)


def test_missing_file(tmp_path):
    (tmp_path / "run.log").write_text(f"pd_t_end: {powerdown.T_STOP:g}\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_short_run(tmp_path):
    t, vectors = waves(end=100e-6)
    write_run(tmp_path, t, vectors)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_unfinished_log(tmp_path):
    t, vectors = waves()
    write_run(tmp_path, t, vectors, t_end=90e-6)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_garbled_file(tmp_path):
    write_run(tmp_path, *waves())
    text = (tmp_path / "pd_wave.txt").read_text().splitlines()
    text[500] = "garbled line"
    (tmp_path / "pd_wave.txt").write_text("\n".join(text) + "\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_not_settled():
    # tau 10 us: OUT still moves by more than 0.2 mV over the last 10 us
    t, vectors = waves(tau=10e-6)
    with pytest.raises(m.MeasureError):
        powerdown.figures(t, *vectors)


def test_not_powered_down():
    t, vectors = waves()
    vectors[4] = np.full_like(t, OUT_ON)
    with pytest.raises(m.MeasureError):
        powerdown.figures(t, *vectors)


def test_sign_of_supply_current():
    # a supply that absorbs current reads negative, never as its magnitude
    t, vectors = waves()
    vectors[0] = -vectors[0]
    assert powerdown.figures(t, *vectors)["pd_idd_ua"] == pytest.approx(-0.5, rel=1e-6)
