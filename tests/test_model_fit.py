import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
import model_fit as fit  # noqa: E402

F = np.logspace(3, 7, 81)
S = 2j * np.pi * F


def test_single_pole_known():
    h0, tau = fit.single_pole(F, 2 / (1 + S * 1e-8), 3e6)
    assert h0 == pytest.approx(2, rel=1e-6)
    assert tau == pytest.approx(1e-8, rel=1e-3)


def test_single_pole_refuses_a_lead():
    with pytest.raises(fit.FitError):
        fit.single_pole(F, 2 * (1 + S * 1e-8), 3e6)


def test_lead_lag_known():
    h0, ta, tb = fit.lead_lag(F, 0.9 * (1 + S * 2e-9) / (1 + S * 5e-9), 1e7)
    assert h0 == pytest.approx(0.9, rel=1e-9)
    assert ta == pytest.approx(2e-9, rel=1e-2)
    assert tb == pytest.approx(5e-9, rel=1e-2)


@pytest.mark.parametrize("t1, t2", [(1e-5, 2e-9), (2e-9, 1e-5)])
def test_two_pole_known_in_either_order(t1, t2):
    f = np.logspace(3, 8, 101)
    s = 2j * np.pi * f
    gain, slow, fast = fit.two_pole(f, 1e4 / ((1 + s * t1) * (1 + s * t2)), 3e7)
    assert gain == pytest.approx(1e4, rel=1e-3)
    assert slow == pytest.approx(1e-5, rel=1e-3)
    assert fast == pytest.approx(2e-9, rel=1e-3)


def test_rational_recovers_a_third_order_error():
    b, a = [1.5e-5, -2e-5, 4e-5, 1e-5], [1.6, 0.55, 4e-4]
    e = fit.rational_eval(F, b, a, 1e-7)
    nb, na = fit.rational(F, e, 1e-7, nb=4, na=3)
    assert np.max(np.abs(fit.rational_eval(F, nb, na, 1e-7) / e - 1)) < 1e-3


def test_rational_is_never_unstable():
    p = S * 1e-7
    e = 1e-5 * (1 + p) / (1 - 0.5 * p + 0.2 * p * p)
    b, a = fit.rational(F, e, 1e-7, nb=2, na=2)
    assert np.all(np.roots([*reversed(a), 1]).real < 0)


def test_divider_refuses_a_right_half_plane_pole():
    with pytest.raises(fit.FitError):
        fit.divider(F, (1 + S * 3e-7) / (1 - S * 3.2e-7))


def test_divider_known():
    tz, tp = fit.divider(F, (1 + S * 3e-7) / (1 + S * 3.2e-7))
    assert tz == pytest.approx(3e-7, rel=1e-3)
    assert tp == pytest.approx(3.2e-7, rel=1e-3)


@pytest.mark.parametrize("freq, resp", [
    (F[:10], np.ones(9)),
    (F[:3], np.ones(3)),
    (F[::-1], np.ones(len(F))),
    (F, np.where(F > 1e5, np.nan, 1.0)),
])
def test_garbled_input_fails(freq, resp):
    with pytest.raises(fit.FitError):
        fit.single_pole(freq, resp, 3e6)


@pytest.mark.parametrize("line, bad", [
    ("Warning: singular matrix:  check node xc.xdm_na", False),
    ("Note: Dynamic gmin stepping completed", False),
    ("Warning: Dynamic gmin stepping failed", True),
    ("Note: Transient op started", True),
    ("Error: no such vector i(vsp)", True),
    ("doAnalyses: TRAN:  Timestep too small", True),
])
def test_log_lines(line, bad):
    assert bool(model.BAD.search(line)) == bad


def test_missing_block_file_fails(tmp_path):
    with pytest.raises(model.m.MeasureError):
        model.blocks(tmp_path)


def test_card_holds_every_parameter():
    text = model.card({"alpha_m": 0.99, "r1": 1000.5, "dhi": 0.25}, 1.3)
    assert text.startswith(".model hyddcc_fit hyddcc ")
    assert "alpha_m=0.99 " in text and "r1=1000.5 " in text and "dhi=0.25 " in text and text.rstrip().endswith("vcm0=1.3")


ROFB = {"b3_r": 1.0, "tx_r": 0.0, "rx_r": 10.0, "r1r": 990.0, "cx_r": 0.0, "alpha_r": 0.98,
        "tz_r": 0.0, "roz_r": 1e12, "cz_r": 0.0, "rf": 36e3, "rc": 0.0, "cc": 1e-18,
        "ar0": 1e9, "tr1": 0.0, "tr2": 0.0, "rin": 60e3}


def test_rofb_loop_flat_gain_known():
    # alpha Rf/(R1r + r_x) with an ideal amplifier and no capacitance
    t = fit.rofb_loop(np.array([1e3]), ROFB)
    assert t[0].real == pytest.approx(0.98 * 36e3 / 1000, rel=1e-6)
    assert abs(t[0].imag) < 1e-6


def test_rofb_loop_counts_roz():
    p = dict(ROFB, roz_r=240e3)
    t = fit.rofb_loop(np.array([1e3]), p)
    assert t[0].real == pytest.approx(0.98 * 36 * 240e3 / 300e3, rel=1e-6)


def test_rofb_loop_crossover_from_ccomp():
    # above Rf Ccomp's corner the loop falls as alpha/(s R1r Ccomp): 3.25 MHz for 48 pF
    p = dict(ROFB, cc=48e-12)
    f = np.logspace(2, 9, 701)
    t = fit.rofb_loop(f, p)
    assert model.m.crossover(f, t) == pytest.approx(0.98 / (2 * np.pi * 1000 * 48e-12), rel=0.02)


def test_rofb_loop_sign_follows_b3():
    # a Y3 gain of the wrong sign turns the loop positive
    t = fit.rofb_loop(np.array([1e3]), dict(ROFB, b3_r=-1.0))
    assert t[0].real < 0
