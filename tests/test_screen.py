"""Known answers for the screen bench's post script (benches/screen.py) on run folders written
here, and its failures on missing, short or garbled data."""
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
FREQ = np.logspace(2, 5, 31)  # the bench's sweep, 100 Hz to 100 kHz, 10 points a decade
S = 2j * math.pi * FREQ

# loop: T = 35 / (1 + s/w) seen through a probe between zi and zo
T0, F_LOOP = 35.0, 3e5
ZI, ZO = 1e6, 2e3
GAIN = 0.7            # |OUT/Vtp|
NOISE = 14.5e-6       # V/rtHz at OUT
LEAK = 1e-8           # |OUT/Vtp| with S6 off
LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
op_out_mv: {out}
op_ns_mv: {ns}
"""


def write_ac(path, vectors, freq=FREQ):
    cols = []
    for v in vectors:
        v = np.broadcast_to(np.asarray(v, dtype=complex), freq.shape)
        cols += [freq, v.real, v.imag]
    np.savetxt(path, np.column_stack(cols))


def make_run(folder, out="-123.5", ns="1.25", log=LOG, freq=FREQ):
    s = 2j * math.pi * freq
    a = T0 / (1 + s / (2 * math.pi * F_LOOP))
    vf1 = ZI / ((a + 1) * ZI + ZO)
    vf2 = ZI * ZO / ((a + 1) * ZI + ZO)
    ir2 = -(a + 1) * vf2 / ZO
    # a tone that falls with a pole at 100 kHz, inverted as in the amplifier
    tone = -GAIN * (1 + 1e3 / 1e5 * 1j) / (1 + 1j * freq / 1e5)
    write_ac(folder / "sc_tone.txt", [tone * 0.999, 0.999], freq)
    write_ac(folder / "sc_lr_v.txt", [vf1 - 1, vf1], freq)
    write_ac(folder / "sc_lr_i.txt", [-ir2], freq)
    write_ac(folder / "sc_off.txt", [LEAK, 1.0], freq)
    np.savetxt(folder / "sc_noise.txt", np.column_stack([freq, np.full(freq.shape, NOISE)]))
    (folder / "run.log").write_text(log.format(out=out, ns=ns))


def run_post(folder):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "screen.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def printed(done):
    assert done.returncode == 0, done.stderr
    return {k: float(v) for k, v in (line.split(" = ") for line in done.stdout.splitlines())}


def failed(done):
    return done.returncode != 0 and " = " not in done.stdout


def test_known_run(tmp_path):
    make_run(tmp_path)
    fig = printed(run_post(tmp_path))
    assert fig["screen_gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=1e-3)
    assert fig["screen_out_dc_mv"] == -123.5
    assert fig["rofb_vos_mv"] == 1.25
    t_1k = T0 / abs(1 + 1e3j / F_LOOP) * ZI / (ZI + ZO)
    assert fig["t_1khz"] == pytest.approx(t_1k, rel=1e-4)
    assert fig["t_1khz_phase_deg"] == pytest.approx(-math.degrees(math.atan(1e3 / F_LOOP)),
                                                    abs=0.01)
    assert fig["out_noise_1khz_uv"] == pytest.approx(14.5, rel=1e-6)
    snr = 20 * math.log10(GAIN * 6e-3 / math.sqrt(2) / (NOISE * math.sqrt(10)))
    assert fig["screen_snr_db"] == pytest.approx(snr, abs=1e-3)
    assert fig["screen_off_db"] == pytest.approx(-160, abs=1e-6)
    assert fig["op_fallbacks"] == 0


def test_fallbacks_counted(tmp_path):
    log = LOG + "Warning: source stepping failed\nNote: Transient op started\n"
    make_run(tmp_path, log=log)
    # a failed source stepping that never completed, and the transient operating point
    assert printed(run_post(tmp_path))["op_fallbacks"] == 2


def test_failed_operating_point_fails(tmp_path):
    make_run(tmp_path, log=LOG + "Error: operating point could not be simulated\n")
    assert failed(run_post(tmp_path))


@pytest.mark.parametrize("name", ["sc_tone.txt", "sc_lr_v.txt", "sc_lr_i.txt", "sc_noise.txt",
                                  "sc_off.txt", "run.log"])
def test_missing_file_fails(tmp_path, name):
    make_run(tmp_path)
    (tmp_path / name).unlink()
    assert failed(run_post(tmp_path))


def test_short_sweep_fails(tmp_path):
    make_run(tmp_path, freq=FREQ[:21])
    assert failed(run_post(tmp_path))


@pytest.mark.parametrize("out", ["nan", "garbled", "1.0e"])
def test_garbled_log_fails(tmp_path, out):
    make_run(tmp_path, out=out)
    assert failed(run_post(tmp_path))


def test_figure_twice_in_log_fails(tmp_path):
    make_run(tmp_path, log=LOG + "op_out_mv: 5\n")
    assert failed(run_post(tmp_path))


def test_garbled_data_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "sc_tone.txt").write_text("1e2 0.5 x\n")
    assert failed(run_post(tmp_path))


def test_no_run_dir_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "screen.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True)
    assert failed(done)
