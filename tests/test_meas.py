"""Tests of the measurement code on cases whose answers are known in closed form
(tests/cases/). A case that fails stays in, listed in KNOWN_MISSES as an xfail."""
import math
import os
import pathlib
import subprocess
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import hyddcc_meas as m  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQ = np.logspace(0, 9, 1801)  # 1 Hz to 1 GHz, 200 points a decade, as the benches sweep

# Cases that fail and stay in (name: reason). Empty while every case passes.
KNOWN_MISSES = {}


def load(name):
    with open(CASES / name, "rb") as fh:
        return tomllib.load(fh)


def mark(name):
    if name in KNOWN_MISSES:
        return pytest.param(name, marks=pytest.mark.xfail(reason=KNOWN_MISSES[name], strict=False))
    return name


def cases(file, table):
    rows = {c["name"]: c for c in load(file)[table]}
    return rows, [mark(n) for n in rows]


TWO_POLE, TWO_POLE_IDS = cases("loops.toml", "two_pole")
LAG_LEAD, LAG_LEAD_IDS = cases("loops.toml", "lag_lead")
FIRST, FIRST_IDS = cases("filters.toml", "first_order")
SECOND, SECOND_IDS = cases("filters.toml", "second_order")
PROBE, PROBE_IDS = cases("probes.toml", "probe")
CMRR, CMRR_IDS = cases("probes.toml", "cmrr")
OFFSET, OFFSET_IDS = cases("probes.toml", "offset")
PM_CROSS, PM_CROSS_IDS = cases("crossings.toml", "phase_margin")
GM_CROSS, GM_CROSS_IDS = cases("crossings.toml", "gain_margin")
PEAK, PEAK_IDS = cases("crossings.toml", "peaking")


@pytest.mark.parametrize("name", TWO_POLE_IDS)
def test_two_pole_crossover_and_margin(name):
    c = TWO_POLE[name]
    w1, w2 = 2 * math.pi * c["f1_hz"], 2 * math.pi * c["f2_hz"]
    s = 2j * math.pi * FREQ
    loop = c["t0"] / ((1 + s / w1) * (1 + s / w2))
    fc, pm = m.phase_margin(FREQ, loop)
    assert m.crossover(FREQ, loop) == pytest.approx(fc)
    # Closed form: |T| = 1 gives x = w^2 from (1 + x/w1^2)(1 + x/w2^2) = t0^2.
    a = 1 / (w1 ** 2 * w2 ** 2)
    b = 1 / w1 ** 2 + 1 / w2 ** 2
    x = (-b + math.sqrt(b * b - 4 * a * (1 - c["t0"] ** 2))) / (2 * a)
    wc = math.sqrt(x)
    pm_exact = 180 - math.degrees(math.atan(wc / w1) + math.atan(wc / w2))
    assert fc == pytest.approx(wc / (2 * math.pi), rel=2e-3)
    assert pm == pytest.approx(pm_exact, abs=0.2)


@pytest.mark.parametrize("name", LAG_LEAD_IDS)
def test_lag_lead_crossover(name):
    c = LAG_LEAD[name]
    wp, wz, w2 = (2 * math.pi * c[k] for k in ("fp_hz", "fz_hz", "f2_hz"))
    s = 2j * math.pi * FREQ
    loop = c["t0"] * (1 + s / wz) / ((1 + s / wp) * (1 + s / w2))
    fc, pm = m.phase_margin(FREQ, loop)
    # Closed form: t0^2 (1 + x/wz^2) = (1 + x/wp^2)(1 + x/w2^2), a quadratic in x = w^2.
    qa = 1 / (wp ** 2 * w2 ** 2)
    qb = 1 / wp ** 2 + 1 / w2 ** 2 - c["t0"] ** 2 / wz ** 2
    qc = 1 - c["t0"] ** 2
    roots = sorted(r.real for r in np.roots([qa, qb, qc]) if abs(r.imag) < 1e-9 and r.real > 0)
    wc = math.sqrt(roots[0])
    pm_exact = 180 + math.degrees(math.atan(wc / wz) - math.atan(wc / wp) - math.atan(wc / w2))
    assert fc == pytest.approx(wc / (2 * math.pi), rel=2e-3)
    assert pm == pytest.approx(pm_exact, abs=0.2)


@pytest.mark.parametrize("name", FIRST_IDS)
def test_first_order_3db(name):
    c = FIRST[name]
    h = c["dc_gain"] / (1 + 1j * FREQ / c["fc_hz"])
    assert m.f_3db(FREQ, h) == pytest.approx(c["fc_hz"], rel=2e-3)


@pytest.mark.parametrize("name", SECOND_IDS)
def test_second_order_3db(name):
    c = SECOND[name]
    f0, q = c["f0_hz"], c["q"]
    s = 1j * FREQ / f0
    h = c["dc_gain"] / (1 + s / q + s * s)
    k = 1 - 1 / (2 * q * q)
    f3 = f0 * math.sqrt(k + math.sqrt(k * k + 1))
    assert m.f_3db(FREQ, h, f_ref=10.0) == pytest.approx(f3, rel=2e-3)


def zpar(r, c, s):
    """r parallel c (r = 0 means no resistor, c = 0 means no capacitor)."""
    y = (1 / r if r else 0) + s * c
    return 1 / y


@pytest.mark.parametrize("name", PROBE_IDS)
def test_tian_combination(name):
    """Solve the two probe runs of a loaded, unilateral loop by hand and recover a zi/(zi+zo)."""
    c = PROBE[name]
    s = 2j * math.pi * FREQ
    a = c["a0"] / (1 + s / (2 * math.pi * c["fa_hz"]))
    zi = zpar(c["zi_r"], c["zi_c"], s)
    zo = zpar(c["zo_r"], c["zo_c"], s)
    # Run 1, 1 V in series, + on the forward side: vf = zi/((a+1) zi + zo), vr = vf - 1.
    vf1 = zi / ((a + 1) * zi + zo)
    vr1 = vf1 - 1
    # Run 2, 1 A into the forward node: vf = zi zo/((a+1) zi + zo); the current arriving from
    # the return side is -(a+1) vf/zo.
    vf2 = zi * zo / ((a + 1) * zi + zo)
    ir2 = -(a + 1) * vf2 / zo
    loop = m.tian_loop_gain(vr1, vf1, ir2)
    exact = a * zi / (zi + zo)
    assert np.allclose(loop, exact, rtol=1e-9, atol=0)


@pytest.mark.parametrize("name", CMRR_IDS)
def test_cmrr(name):
    c = CMRR[name]
    ad = c["a_diff"] if "a_diff" in c else complex(c["a_diff_re"], c["a_diff_im"])
    acm = c["a_cm"] if "a_cm" in c else complex(c["a_cm_re"], c["a_cm_im"])
    assert m.cmrr_db(ad, acm) == pytest.approx(c["cmrr_db"], abs=1e-9)


@pytest.mark.parametrize("name", OFFSET_IDS)
def test_input_referred(name):
    c = OFFSET[name]
    assert m.input_referred_mv(c["v_out"], c["v_ref"], c["gain"]) == pytest.approx(c["offset_mv"])


def test_value_at_interpolates():
    h = 10 / (1 + 1j * FREQ / 1e5)
    v = m.value_at(FREQ, h, 1e5)
    assert abs(v) == pytest.approx(10 / math.sqrt(2), rel=1e-3)
    assert math.degrees(np.angle(v)) == pytest.approx(-45, abs=0.2)


def test_no_crossing_is_an_error():
    with pytest.raises(m.MeasureError):
        m.phase_margin(FREQ, 0.5 / (1 + 1j * FREQ / 1e3))
    with pytest.raises(m.MeasureError):
        m.crossover(FREQ, 0.5 / (1 + 1j * FREQ / 1e3))
    with pytest.raises(m.MeasureError):
        m.f_3db(FREQ, np.ones_like(FREQ))
    with pytest.raises(m.MeasureError):
        m.emit({"x": float("nan")})


def piecewise(case):
    """A loop that is a straight line in dB and degrees between nodes at 1 kHz to 10 MHz."""
    nodes = np.log10([1e3, 1e4, 1e5, 1e6, 1e7])
    freq = np.logspace(3, 7, 801)
    mag = np.interp(np.log10(freq), nodes, case["mag_db"])
    phase = np.interp(np.log10(freq), nodes, case["phase_deg"])
    return freq, 10 ** (mag / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("name", PM_CROSS_IDS)
def test_phase_margin_is_the_worst_crossing(name):
    c = PM_CROSS[name]
    fc, pm = m.phase_margin(*piecewise(c))
    assert pm == pytest.approx(c["pm_deg"], abs=1e-6)
    assert fc == pytest.approx(c["fc_hz"], rel=1e-9)


def test_crossover_is_the_first_fall():
    freq, loop = piecewise(PM_CROSS["worst_last"])
    assert m.crossover(freq, loop) == pytest.approx(10 ** 3.5, rel=1e-9)


@pytest.mark.parametrize("name", GM_CROSS_IDS)
def test_gain_margin_is_the_worst_crossing(name):
    c = GM_CROSS[name]
    f, gm = m.gain_margin(*piecewise(c))
    assert gm == pytest.approx(c["gm_db"], abs=1e-6)
    assert f == pytest.approx(c["f_hz"], rel=1e-6)


def test_gain_margin_needs_a_phase_crossing():
    s = 1j * FREQ / 1e5
    with pytest.raises(m.MeasureError):
        m.gain_margin(FREQ, 3 / (1 + s) ** 2)


@pytest.mark.parametrize("name", PEAK_IDS)
def test_peaking(name):
    c = PEAK[name]
    if "tau_s" in c:
        loop = c["t0"] * np.exp(-2j * math.pi * FREQ * c["tau_s"])
    else:
        loop = c["t0"] / (1 + 1j * FREQ / c["f0_hz"]) ** 2
    assert m.peaking_db(loop) == pytest.approx(c["peaking_db"], abs=1e-3)


def test_peaking_catches_a_sign_swap():
    c = PEAK["double_pole_t0_3"]
    loop = c["t0"] / (1 + 1j * FREQ / c["f0_hz"]) ** 2
    assert m.peaking_db(-loop) != pytest.approx(c["peaking_db"], abs=0.1)


def test_loop_not_positive_at_low_frequency_fails():
    loop = 30 / (1 + 1j * FREQ / 1e4)
    for bad in (-loop, 0 * loop):
        with pytest.raises(m.MeasureError):
            m.phase_margin(FREQ, bad)
        with pytest.raises(m.MeasureError):
            m.gain_margin(FREQ, bad)


def test_value_at_outside_the_sweep_fails():
    h = 10 / (1 + 1j * FREQ / 1e5)
    for f0 in (0.5, 2e9):
        with pytest.raises(m.MeasureError):
            m.value_at(FREQ, h, f0)


# wrdata files

def write_ac(path, freq, vectors, swap=False):
    cols = []
    for v in vectors:
        re, im = (v.imag, v.real) if swap else (v.real, v.imag)
        cols += [freq, re, im]
    np.savetxt(path, np.column_stack(cols))


def test_wrdata_known_phase(tmp_path):
    freq = np.logspace(2, 9, 281)
    h = 10 / (1 + 1j * freq / 1e5)
    write_ac(tmp_path / "ok.txt", freq, [h])
    f, (v,) = m.read_wrdata(tmp_path / "ok.txt", 1, 100.0, 1e9, 40)
    assert math.degrees(np.angle(m.value_at(f, v, 1e5))) == pytest.approx(-45, abs=0.2)


def test_wrdata_swapped_parts_read_wrong(tmp_path):
    freq = np.logspace(2, 9, 281)
    h = 10 / (1 + 1j * freq / 1e5)
    write_ac(tmp_path / "swapped.txt", freq, [h], swap=True)
    f, (v,) = m.read_wrdata(tmp_path / "swapped.txt", 1)
    assert math.degrees(np.angle(m.value_at(f, v, 1e5))) != pytest.approx(-45, abs=10)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "absent.txt", 1)


# garbled wrdata files, each with the number of vectors it claims to hold
GARBLED = {"empty": 1, "text": 1, "one_row": 1, "extra_column": 1, "nan": 1, "falling": 1,
           "sweeps_differ": 2, "ragged": 1}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_wrdata_garbled_fails(name):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(CASES / "wrdata" / f"{name}.txt", GARBLED[name])


def test_wrdata_ending_early_fails(tmp_path):
    freq = np.logspace(2, 7, 201)
    write_ac(tmp_path / "early.txt", freq, [np.ones_like(freq, dtype=complex)])
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "early.txt", 1, 100.0, 1e9)
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "early.txt", 1, points_per_decade=80)


# transient windows

def test_window_accepts_a_fine_grid():
    time = np.concatenate((np.arange(0, 80e-6, 20e-9), np.arange(80e-6, 100e-6 + 1e-13, 0.5e-9)))
    inside = m.window(time, 80e-6, 100e-6, 0.5e-9)
    assert np.count_nonzero(inside) >= 40000


@pytest.mark.parametrize("kind", ["coarse", "ends_early", "starts_late", "gap", "dense_with_gap"])
def test_window_rejects_short_data(kind):
    fine = np.arange(80e-6, 100e-6 + 1e-13, 0.5e-9)
    finer = np.arange(80e-6, 100e-6 + 1e-13, 0.25e-9)
    time = {
        "coarse": np.arange(0, 100e-6 + 1e-12, 1e-9),
        "dense_with_gap": finer[(finer < 90e-6) | (finer > 90.005e-6)],
        "ends_early": fine[fine <= 99e-6],
        "starts_late": fine[fine >= 81e-6],
        "gap": np.concatenate((fine[fine < 90e-6], fine[fine > 90.01e-6])),
    }[kind]
    with pytest.raises(m.MeasureError):
        m.window(time, 80e-6, 100e-6, 0.5e-9)


def test_mean_over_is_time_weighted():
    time = np.array([0.0, 1.0, 1.1, 3.0])
    values = np.array([1.0, 1.0, 3.0, 3.0])
    # trapezoids: 1.0 + 0.2 + 5.7 over 3 s
    assert m.mean_over(time, values, 0.0, 3.0) == pytest.approx(6.9 / 3.0)
    with pytest.raises(m.MeasureError):
        m.mean_over(time, values, 1.5, 2.5)


# offsets and logs

def test_negative_offset_keeps_its_sign():
    fig = m.offset_figures(1.60, 1.65, 100.0)
    assert fig["offset_signed_mv"] == pytest.approx(-0.5)
    assert fig["offset_mv"] == pytest.approx(0.5)
    fig = m.offset_figures(1.70, 1.65, 100.0)
    assert fig["offset_signed_mv"] == pytest.approx(0.5)


@pytest.mark.parametrize("gain", [0.0, -100.0, float("nan")])
def test_offset_needs_a_positive_gain(gain):
    with pytest.raises(m.MeasureError):
        m.input_referred_mv(1.7, 1.65, gain)


def test_log_values():
    text = "op_a: 1.5\nnoise\nop_b: -2e-3\n"
    assert m.log_values(text, ("op_a", "op_b")) == {"op_a": 1.5, "op_b": -2e-3}
    for bad in ("op_a: 1.5\n", "op_a: 1\nop_a: 2\nop_b: 0\n", "op_a: x\nop_b: 0\n",
                "op_a: nan\nop_b: 0\n"):
        with pytest.raises(m.MeasureError):
            m.log_values(bad, ("op_a", "op_b"))


def test_emit_prints_nothing_when_one_figure_is_bad(capsys):
    with pytest.raises(m.MeasureError):
        m.emit({"good": 1.0, "bad": float("inf")})
    assert capsys.readouterr().out == ""


def test_run_dir(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(m.MeasureError):
        m.run_dir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(m.MeasureError):
        m.run_dir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.run_dir() == tmp_path


# post scripts as signoff runs them

POSTS = [["ac.py"], ["ac.py", "alpha"], ["cmrr.py"], ["mismatch.py"], ["loop_rofb.py"],
         ["loop_out.py"], ["powerup.py"]]


def run_post(args, folder):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / args[0]), *args[1:]],
                          cwd=folder or ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("args", POSTS, ids=[" ".join(a) for a in POSTS])
def test_post_without_run_dir_fails(args, tmp_path):
    # an ac_out.txt in the current folder must not be picked up instead
    write_ac(tmp_path / "ac_out.txt", np.logspace(3, 9, 241), [np.ones(241, dtype=complex)])
    done = subprocess.run([sys.executable, str(ROOT / "benches" / args[0]), *args[1:]],
                          cwd=tmp_path, capture_output=True, text=True,
                          env={k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"})
    assert done.returncode != 0
    assert " = " not in done.stdout


@pytest.mark.parametrize("args", POSTS, ids=[" ".join(a) for a in POSTS])
def test_post_on_an_empty_run_fails(args, tmp_path):
    done = run_post(args, tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_loop_out_post_known_loop(tmp_path):
    """Probe files solved by hand for a loaded loop (as in test_tian_combination) give the
    phase margin of the true loop gain."""
    freq = np.logspace(2, 9, 281)
    s = 2j * math.pi * freq
    a = 1000 / (1 + s / (2 * math.pi * 1e4)) / (1 + s / (2 * math.pi * 20e6))
    zi, zo = zpar(20e3, 1e-12, s), zpar(2e3, 0, s)
    vf1 = zi / ((a + 1) * zi + zo)
    vf2 = zi * zo / ((a + 1) * zi + zo)
    ir2 = -(a + 1) * vf2 / zo
    # i(VPF) flows from the forward pin through the source, the negative of ir2
    write_ac(tmp_path / "lo_v.txt", freq, [vf1 - 1, vf1])
    write_ac(tmp_path / "lo_i.txt", freq, [-ir2])
    done = run_post(["loop_out.py"], tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    _, pm = m.phase_margin(freq, a * zi / (zi + zo))
    assert float(printed["pm_deg"]) == pytest.approx(pm, abs=0.01)
    assert 30 < pm < 90


def test_powerup_figures_known_waveform():
    sys.path.insert(0, str(ROOT / "benches"))
    import powerup
    time = np.concatenate((np.arange(0, 80e-6, 10e-9), np.arange(80e-6, 100e-6 + 1e-13, 0.5e-9)))
    vref = np.full_like(time, 1.65)
    vdiff = np.where((time > 50e-6) & (time < 60e-6), 2e-3, 0.0)
    # gain 98, offset -0.2 mV at the input, 1 mV peak to peak of ripple in the window
    vout = 1.65 - 98 * 0.2e-3 + 98 * vdiff + np.where(
        time >= 80e-6, 0.5e-3 * np.sin(2 * math.pi * 1e6 * time), 0.0)
    fig = powerup.figures(time, vout, vref, vdiff)
    assert fig["gain_step"] == pytest.approx(98, rel=1e-3)
    assert fig["offset_signed_mv"] == pytest.approx(-0.2, abs=1e-3)
    assert fig["offset_mv"] == pytest.approx(0.2, abs=1e-3)
    assert fig["osc_pp_mv"] == pytest.approx(1.0, rel=1e-3)


def test_phase_margin_folds_a_phase_that_unwrapped_upwards():
    # the true phase drops from -10 to -200 deg between two points, which unwrap reads as +160
    freq = np.array([1e3, 1e4, 1e5, 1e6])
    mag = np.array([100.0, 10.0, 2.0, 0.5])
    phase = np.radians([0.0, -5.0, -10.0, -200.0])
    fc, pm = m.phase_margin(freq, mag * np.exp(1j * phase))
    assert 1e5 < fc < 1e6
    assert -180.0 < pm < 0.0
