"""Tests of the project's measurement code on analytic cases (tests/cases/) whose answers are
known in closed form. A case that fails stays in, listed in KNOWN_MISSES as an xfail."""
import math
import pathlib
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


@pytest.mark.parametrize("name", TWO_POLE_IDS)
def test_two_pole_crossover_and_margin(name):
    c = TWO_POLE[name]
    w1, w2 = 2 * math.pi * c["f1_hz"], 2 * math.pi * c["f2_hz"]
    s = 2j * math.pi * FREQ
    loop = c["t0"] / ((1 + s / w1) * (1 + s / w2))
    fc, pm = m.crossover_pm(FREQ, loop)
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
    fc, pm = m.crossover_pm(FREQ, loop)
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
        m.crossover_pm(FREQ, 0.5 / (1 + 1j * FREQ / 1e3))
    with pytest.raises(m.MeasureError):
        m.f_3db(FREQ, np.ones_like(FREQ))
    with pytest.raises(m.MeasureError):
        m.emit("x", float("nan"))
