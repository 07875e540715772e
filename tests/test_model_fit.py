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


def wrdata(path, freq, *vectors):
    columns = []
    for v in vectors:
        v = np.broadcast_to(np.asarray(v, dtype=complex), freq.shape)
        columns += [freq, v.real, v.imag]
    np.savetxt(path, np.column_stack(columns))


def test_blocks_recover_both_errors_with_b3_off_unity(tmp_path, monkeypatch):
    # ideal DDCCs written as the block files: Vx = r1/(r1 + rx) (Vd + b3 Vy3 + e Vcm)
    r1, rx, b3, r2, roz = 1000.0, 10.0, 1.05, 17e3, 3e6
    rin, rf, rc, cc, r3, r4 = 60e3, 36e3, 750.0, 48e-12, 10e3, 50e3
    e_main = fit.rational_eval(F, [1.5e-5, -2e-5, 4e-5, 1e-5], [1.6, 0.55, 4e-4], 1e-7)
    e_red = 0.9 * e_main
    k = (1 + S * 3e-7) / (1 + S * 3.2e-7)
    gx = r1 / (r1 + rx)
    wrdata(tmp_path / "blk_cm.txt", F, 1, 1, k, gx * e_main, gx * e_red * k, gx / r1 * e_main,
           gx / r1 * e_red * k)
    wrdata(tmp_path / "blk_dm.txt", F, 0.5, -0.5, gx, gx / r1, 0, -1 / 700e3)
    wrdata(tmp_path / "blk_y3.txt", F, b3 * gx, b3 * gx, b3 * gx / r1, b3 * gx / r1, 0)
    wrdata(tmp_path / "blk_z.txt", F, -(1 / r2 + 1 / roz), -1 / roz)

    two = np.array([1e3, 1e6])
    s2 = 2j * np.pi * two
    wrdata(tmp_path / "blk_res1.txt", two, -1 / r1, -1 / r2, -1 / r1, 1 / rin, 1 / r4, 1 / rin)
    wrdata(tmp_path / "blk_res2.txt", two, 1 / rf + 1 / (rc + 1 / (s2 * cc)), -(1 / r3 + 1 / r4))

    fa = np.logspace(3, 8, 101)
    sa = 2j * np.pi * fa
    gain = 4e3 / ((1 + sa * 2.4e-5) * (1 + sa * 1.6e-9))
    wrdata(tmp_path / "blk_amp.txt", fa, -gain, 1, -gain, 1)
    sweep = np.linspace(1.2, 2.1, 91)
    np.savetxt(tmp_path / "blk_swing.txt", np.column_stack([sweep, np.linspace(0.01, 2.95, 91)]))
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")

    p, f, _ = model.blocks(tmp_path)
    assert p["b3_r"] == pytest.approx(b3, rel=1e-9)
    assert p["rx_r"] == pytest.approx(rx, rel=1e-6)
    for name, e in (("em", e_main), ("er", e_red)):
        b = [p[f"{name}_b{n}"] for n in range(4)]
        a = [p[f"{name}_a{n}"] for n in range(1, 4)]
        assert np.max(np.abs(fit.rational_eval(f, b, a, model.TAU0) / e - 1)) < 1e-3
