"""Fits of the model's parameters to complex responses from the block simulations.

Each function takes frequency in Hz and a complex response, and returns plain floats, so that
tests/test_model_fit.py can feed it responses whose answers are known.
"""
import numpy as np
from scipy import optimize


class FitError(RuntimeError):
    """A response could not be fitted (short, malformed or out of form)."""


def _check(freq, resp, least=4):
    freq = np.asarray(freq, dtype=float)
    resp = np.asarray(resp, dtype=complex)
    if freq.ndim != 1 or freq.shape != resp.shape or len(freq) < least:
        raise FitError(f"need at least {least} points of frequency and response")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(resp)) or np.any(np.diff(freq) <= 0):
        raise FitError("frequency must rise and every value must be finite")
    return freq, resp


def low_frequency(freq, resp):
    """Real part of the response at its lowest frequency, where every pole is far off."""
    freq, resp = _check(freq, resp, 1)
    return float(resp[0].real)


def single_pole(freq, resp, f_max):
    """h0/(1 + s tau) fitted below f_max: h0 from the lowest point, tau from the phase of h0/h."""
    freq, resp = _check(freq, resp)
    h0 = low_frequency(freq, resp)
    if h0 == 0:
        raise FitError("the response is zero at low frequency")
    use = freq <= f_max
    if use.sum() < 3:
        raise FitError(f"fewer than 3 points below {f_max:g} Hz")
    w = 2 * np.pi * freq[use]
    y = np.imag(h0 / resp[use])
    tau = float(np.sum(w * y) / np.sum(w * w))
    if tau < 0:
        raise FitError("the response leads in phase, so it has no pole to fit")
    return h0, tau


def lead_lag(freq, resp, f_max):
    """h0 (1 + s ta)/(1 + s tb), ta and tb not negative, fitted below f_max: (h0, ta, tb)."""
    freq, resp = _check(freq, resp)
    use = freq <= f_max
    if use.sum() < 3:
        raise FitError(f"fewer than 3 points below {f_max:g} Hz")
    s, h = 2j * np.pi * freq[use], resp[use]
    h0 = low_frequency(freq, resp)
    if h0 == 0:
        raise FitError("the response is zero at low frequency")
    scale = 1 / (2 * np.pi * freq[use][-1])

    def residual(t):
        r = (h0 * (1 + s * t[0]) / (1 + s * t[1]) - h) / abs(h0)
        return np.concatenate([r.real, r.imag])

    fit = optimize.least_squares(residual, [scale * 0.1, scale * 0.1], bounds=([0, 0], [np.inf, np.inf]),
                                 x_scale=[scale, scale])
    if not fit.success:
        raise FitError("the lead-lag fit did not converge")
    return h0, float(fit.x[0]), float(fit.x[1])


def two_pole(freq, resp, f_max):
    """A0/((1 + s t1)(1 + s t2)), t1 >= t2, fitted in log magnitude and phase below f_max."""
    freq, resp = _check(freq, resp)
    use = freq <= f_max
    f, a = freq[use], resp[use]
    a0 = float(abs(a[0]))
    mag = np.abs(a)
    below = np.nonzero(mag < a0 / np.sqrt(2))[0]
    if not len(below):
        raise FitError("the response never falls 3 dB below its low-frequency gain")
    t1 = 1 / (2 * np.pi * f[below[0]])
    unity = np.nonzero(mag < 1)[0]
    t2 = 1 / (2 * np.pi * f[unity[0]]) / 3 if len(unity) else t1 / 1e4
    s = 2j * np.pi * f
    target = np.log(a)

    def residual(p):
        model = p[0] - np.log1p(s * np.exp(p[1])) - np.log1p(s * np.exp(p[2]))
        d = model - target
        d = d.real + 1j * ((d.imag + np.pi) % (2 * np.pi) - np.pi)
        return np.concatenate([d.real, d.imag])

    fit = optimize.least_squares(residual, [np.log(a0), np.log(t1), np.log(t2)], method="lm")
    if not fit.success:
        raise FitError("the two-pole fit did not converge")
    gain, t1, t2 = np.exp(fit.x)
    return float(gain), float(max(t1, t2)), float(min(t1, t2))


def rational(freq, resp, tau0, nb=3, na=2, iterations=20):
    """(b0 + b1 p + ... )/(1 + a1 p + ...), p = s tau0, fitted for the least relative error.

    Sanathanan-Koerner iteration from Levy's linear fit, then a nonlinear polish. A root of the
    denominator in the right half plane is mirrored into the left one and the numerator fitted
    again, as vector fitting does, so the result is always stable; the polish is kept only if
    it stays stable and fits better.
    """
    freq, resp = _check(freq, resp, nb + na + 1)
    p = 2j * np.pi * freq * tau0
    weight = 1 / np.abs(resp)
    den = np.ones_like(p)
    coeffs = None
    for _ in range(iterations):
        cols = [p ** k for k in range(nb)] + [-resp * p ** k for k in range(1, na + 1)]
        m = np.array(cols).T * (weight / np.abs(den))[:, None]
        rhs = resp * weight / np.abs(den)
        coeffs, *_ = np.linalg.lstsq(np.vstack([m.real, m.imag]), np.concatenate([rhs.real, rhs.imag]), rcond=None)
        den = 1 + sum(coeffs[nb + k - 1] * p ** k for k in range(1, na + 1))

    a = coeffs[nb:]
    if na and np.any(np.roots([*reversed(a), 1]).real >= 0):
        a = _mirrored(a)
        coeffs = np.concatenate([_numerator(p, resp, weight, a, nb), a])

    def residual(c):
        num = sum(c[k] * p ** k for k in range(nb))
        d = 1 + sum(c[nb + k - 1] * p ** k for k in range(1, na + 1))
        r = (num / d - resp) * weight
        return np.concatenate([r.real, r.imag])

    polished = optimize.least_squares(residual, coeffs, method="lm", x_scale="jac")
    if polished.success and np.sum(residual(polished.x) ** 2) <= np.sum(residual(coeffs) ** 2) and _stable(polished.x[nb:]):
        coeffs = polished.x
    if not _stable(coeffs[nb:]):
        raise FitError("the fitted denominator has a root in the right half plane")
    return [float(x) for x in coeffs[:nb]], [float(x) for x in coeffs[nb:]]


def _stable(a):
    return not len(a) or bool(np.all(np.roots([*reversed(a), 1]).real < 0))


def _mirrored(a):
    """The denominator 1 + a1 p + ... with every root moved into the left half plane."""
    roots = np.roots([*reversed(a), 1])
    roots = np.where(roots.real > 0, -roots.conj(), roots)
    roots = np.where(roots.real == 0, roots - 1e-3 * abs(roots), roots)
    poly = np.real(np.poly(roots))
    poly = poly / poly[-1]
    return np.array(list(reversed(poly[:-1])))


def _numerator(p, resp, weight, a, nb):
    den = 1 + sum(a[k - 1] * p ** k for k in range(1, len(a) + 1))
    m = np.array([p ** k / den for k in range(nb)]).T * weight[:, None]
    rhs = resp * weight
    b, *_ = np.linalg.lstsq(np.vstack([m.real, m.imag]), np.concatenate([rhs.real, rhs.imag]), rcond=None)
    return b


def rational_eval(freq, b, a, tau0):
    p = 2j * np.pi * np.asarray(freq, dtype=float) * tau0
    num = sum(c * p ** k for k, c in enumerate(b))
    den = 1 + sum(c * p ** (k + 1) for k, c in enumerate(a))
    return num / den


def divider(freq, k):
    """VMID's transfer (1 + s tz)/(1 + s tp) from the inputs' common mode: (tz, tp).

    k (1 + s tp) = 1 + s tz is linear in tz and tp, so it is solved by least squares."""
    freq, k = _check(freq, k)
    s = 2j * np.pi * freq
    m = np.array([s, -s * k]).T
    rhs = k - 1
    (tz, tp), *_ = np.linalg.lstsq(np.vstack([m.real, m.imag]), np.concatenate([rhs.real, rhs.imag]), rcond=None)
    if not (tz > 0 and tp > 0):
        raise FitError("the divider's zero and pole must both lie in the left half plane")
    return float(tz), float(tp)


def rofb_loop(freq, p):
    """The model's ROFB loop gain, cut where the ROFB amplifier's output meets both DDCCs' Y3.

    The model's own equations with its card p: Y3 through b3 and the X pole to the redundant's
    X, r_x into R1r and Cx, the Z copy's pole into Z (r_oz, Cz), Rin into ns, and the ROFB
    amplifier with Rf and Rcomp-Ccomp around it, whose own loop stays closed. Positive at low
    frequency for negative feedback."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    x = p["b3_r"] / (1 + s * p["tx_r"])
    ix = x / (p["rx_r"] + 1 / (1 / p["r1r"] + s * p["cx_r"]))
    iz = p["alpha_r"] * ix / (1 + s * p["tz_r"])
    yz = 1 / p["roz_r"] + s * p["cz_r"]
    yf = 1 / p["rf"] + 1 / (p["rc"] + 1 / (s * p["cc"]))
    amp = p["ar0"] / ((1 + s * p["tr1"]) * (1 + s * p["tr2"]))
    rin = p["rin"]
    vns = iz / ((1 + rin * (1 + amp) * yf) * (yz + 1 / rin) - 1 / rin)
    return amp * vns
