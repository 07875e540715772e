"""hyddcc measurement code: the arithmetic that the benches' post scripts share.

Every function works on plain numpy arrays (frequency in Hz, complex responses) so that the
tests in tests/ can feed it analytic responses whose answers are known in closed form.
Conventions:
- A loop gain T is returned with the sign of negative feedback: the closed loop is 1/(1 + T),
  T is positive and real at low frequency for a stable loop, and the phase margin is
  180 deg + arg(T) at the first crossing of |T| = 1, with arg(T) unwrapped from low frequency.
- Frequencies are interpolated on a log axis, magnitudes in dB, phases linearly.
"""
import math

import numpy as np


class MeasureError(RuntimeError):
    """A figure could not be measured (no crossing, malformed data): never a silent value."""


def db(x):
    """20 log10 |x|."""
    return 20.0 * np.log10(np.abs(x))


def value_at(freq, resp, f0):
    """Complex response at f0, interpolated: magnitude in dB and phase on a log-frequency axis."""
    freq = np.asarray(freq, dtype=float)
    resp = np.asarray(resp, dtype=complex)
    if not (freq[0] <= f0 <= freq[-1]):
        raise MeasureError(f"{f0:g} Hz lies outside the swept {freq[0]:g} to {freq[-1]:g} Hz")
    lf = np.log10(freq)
    mag = np.interp(math.log10(f0), lf, db(resp))
    ph = np.interp(math.log10(f0), lf, np.unwrap(np.angle(resp)))
    return 10.0 ** (mag / 20.0) * np.exp(1j * ph)


def _first_down_crossing(freq, y, level):
    """First frequency where y falls through level (y above level before it), log interpolated."""
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=float)
    above = y >= level
    if not above[0]:
        raise MeasureError("the response starts below the crossing level")
    idx = np.nonzero(~above)[0]
    if idx.size == 0:
        raise MeasureError("the response never falls through the crossing level")
    i = idx[0]
    x0, x1 = math.log10(freq[i - 1]), math.log10(freq[i])
    y0, y1 = y[i - 1], y[i]
    return 10.0 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0)), i


def f_3db(freq, resp, f_ref=None):
    """-3 dB frequency: first fall of |resp| 3.0103 dB below its value at f_ref (default: the
    first point)."""
    mag = db(resp)
    ref = mag[0] if f_ref is None else db(value_at(freq, resp, f_ref))
    f, _ = _first_down_crossing(freq, mag, ref - 20.0 * math.log10(math.sqrt(2.0)))
    return f


def crossover_pm(freq, loop):
    """Crossover frequency (first |T| = 1) and phase margin in degrees of a loop gain T."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if np.real(loop[0]) <= 0:
        raise MeasureError("T is not positive at the lowest frequency: not negative feedback")
    fc, i = _first_down_crossing(freq, db(loop), 0.0)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    x0, x1 = math.log10(freq[i - 1]), math.log10(freq[i])
    t = (math.log10(fc) - x0) / (x1 - x0)
    ph = phase[i - 1] + t * (phase[i] - phase[i - 1])
    return fc, 180.0 + ph


def tian_loop_gain(v_ret, v_fwd, i_ret, i_inj=1.0):
    """Loop gain from Tian's two probe runs (general feedback theorem, both directions counted).

    Run 1, voltage injection: an AC source in series at the break, its + side on the loop's
    forward (input) side; v_fwd and v_ret are the node voltages on its forward and return sides.
    Run 2, current injection: i_inj into the forward-side node with the series source at zero;
    i_ret is the current arriving through the series source from the return side.
    Tv = -v_ret/v_fwd, Ti = -i_ret/(i_ret + i_inj), T = (Tv Ti - 1)/(Tv + Ti + 2).
    """
    v_ret = np.asarray(v_ret, dtype=complex)
    v_fwd = np.asarray(v_fwd, dtype=complex)
    i_ret = np.asarray(i_ret, dtype=complex)
    tv = -v_ret / v_fwd
    ti = -i_ret / (i_ret + i_inj)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def cmrr_db(a_diff, a_cm):
    """CMRR in dB from the differential and the common-mode gain (any common units)."""
    return float(db(np.asarray(a_diff) / np.asarray(a_cm)))


def input_referred_mv(v_out, v_ref, gain):
    """Output error referred to the input, in mV: (v_out - v_ref)/gain."""
    return 1e3 * (v_out - v_ref) / gain


def read_wrdata(path, ncols):
    """Read an ngspice wrdata file of ncols complex vectors (columns: f, re, im per vector).

    Returns the frequency and a list of complex arrays. Raises MeasureError on a short file.
    """
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 3 * ncols or data.shape[0] < 2:
        raise MeasureError(f"{path}: {data.shape} is not {ncols} complex vectors")
    freq = data[:, 0]
    vecs = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(ncols)]
    return freq, vecs


def emit(name, value, fmt="{:.6g}"):
    """Print a figure as signoff reads it: 'name = value'."""
    if value is None or not np.isfinite(value):
        raise MeasureError(f"{name} is not a finite number: {value}")
    print(f"{name} = " + fmt.format(value))
