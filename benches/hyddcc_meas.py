"""Measurement code shared by the benches' post scripts.

Every function works on plain numpy arrays (frequency in Hz, complex responses), so that
tests/test_meas.py can feed it responses whose answers are known. A loop gain T carries the
sign of negative feedback: the closed loop is 1/(1 + T) and T is positive and real at low
frequency. Frequencies are interpolated on a log axis, magnitudes in dB, phases linearly.
"""
import math
import os
import pathlib
import warnings

import numpy as np


class MeasureError(RuntimeError):
    """A figure could not be measured (no crossing, malformed or short data)."""


def run_dir():
    """The run's folder from SIGNOFF_DIR; never the current folder."""
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(path)
    if not folder.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {path} is not a folder")
    return folder


def db(x):
    return 20.0 * np.log10(np.abs(x))


def value_at(freq, resp, f0):
    """Complex response at f0: magnitude in dB and phase interpolated on a log-frequency axis."""
    freq = np.asarray(freq, dtype=float)
    resp = np.asarray(resp, dtype=complex)
    if not (freq[0] <= f0 <= freq[-1]):
        raise MeasureError(f"{f0:g} Hz lies outside the swept {freq[0]:g} to {freq[-1]:g} Hz")
    lf = np.log10(freq)
    mag = np.interp(math.log10(f0), lf, db(resp))
    ph = np.interp(math.log10(f0), lf, np.unwrap(np.angle(resp)))
    return 10.0 ** (mag / 20.0) * np.exp(1j * ph)


def _crossings(freq, y, level):
    """Every crossing of y through level: (log-interpolated frequency, index after, falling)."""
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=float)
    above = y >= level
    hits = []
    for i in np.nonzero(above[1:] != above[:-1])[0] + 1:
        x0, x1 = math.log10(freq[i - 1]), math.log10(freq[i])
        y0, y1 = y[i - 1], y[i]
        f = 10.0 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0))
        hits.append((f, i, bool(above[i - 1])))
    return hits


def _first_down_crossing(freq, y, level):
    if y[0] < level:
        raise MeasureError("the response starts below the crossing level")
    down = [(f, i) for f, i, falling in _crossings(freq, y, level) if falling]
    if not down:
        raise MeasureError("the response never falls through the crossing level")
    return down[0]


def _phase_at(freq, phase, f, i):
    x0, x1 = math.log10(freq[i - 1]), math.log10(freq[i])
    t = (math.log10(f) - x0) / (x1 - x0)
    return phase[i - 1] + t * (phase[i] - phase[i - 1])


def f_3db(freq, resp, f_ref=None):
    """-3 dB frequency: first fall of |resp| 3.01 dB below its value at f_ref (default: the
    first point)."""
    mag = db(resp)
    ref = mag[0] if f_ref is None else db(value_at(freq, resp, f_ref))
    f, _ = _first_down_crossing(freq, mag, ref - 20.0 * math.log10(math.sqrt(2.0)))
    return f


def _loop_phase(freq, loop):
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if np.real(loop[0]) <= 0:
        raise MeasureError("T is not positive at the lowest frequency: not negative feedback")
    return freq, loop, np.degrees(np.unwrap(np.angle(loop)))


def crossover(freq, loop):
    """First frequency where |T| falls through 1."""
    freq, loop, _ = _loop_phase(freq, loop)
    f, _ = _first_down_crossing(freq, db(loop), 0.0)
    return f


def phase_margin(freq, loop):
    """Worst phase margin over every crossing of |T| = 1, and the crossing that gives it. Each
    margin is folded into -180 to 180 deg, as the gain margin folds the phase, so that a phase
    that unwrapped past +180 deg (a step of nearly 360 deg between two points) reads as the
    negative margin it is."""
    freq, loop, phase = _loop_phase(freq, loop)
    mag = db(loop)
    if mag[0] < 0:
        raise MeasureError("|T| starts below 1")
    hits = _crossings(freq, mag, 0.0)
    if not hits:
        raise MeasureError("|T| never crosses 1")
    margins = [(float(np.mod(360.0 + _phase_at(freq, phase, f, i), 360.0) - 180.0), f)
               for f, i, _ in hits]
    pm, fc = min(margins)
    return fc, pm


def gain_margin(freq, loop):
    """Worst gain margin in dB, -20 log |T|, over every crossing of the phase through
    -180 deg (mod 360), and the crossing that gives it."""
    freq, loop, phase = _loop_phase(freq, loop)
    mag = db(loop)
    # phase + 180 folded so that each odd multiple of 180 deg becomes a zero
    folded = np.mod(phase + 180.0 + 180.0, 360.0) - 180.0
    margins = []
    for i in range(1, len(freq)):
        a, b = folded[i - 1], folded[i]
        if (a < 0) != (b < 0) and abs(b - a) < 180.0:
            x0, x1 = math.log10(freq[i - 1]), math.log10(freq[i])
            x = x0 + (0.0 - a) * (x1 - x0) / (b - a)
            m = mag[i - 1] + (x - x0) / (x1 - x0) * (mag[i] - mag[i - 1])
            margins.append((-m, 10.0 ** x))
    if not margins:
        raise MeasureError("the phase of T never reaches -180 deg in the sweep")
    gm, f = min(margins)
    return f, gm


def peaking_db(loop):
    """Peak of |1/(1 + T)| in dB over the sweep."""
    loop = np.asarray(loop, dtype=complex)
    return float(np.max(db(1.0 / (1.0 + loop))))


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
    return float(db(np.asarray(a_diff) / np.asarray(a_cm)))


def input_referred_mv(v_out, v_ref, gain):
    """Output error referred to the input, in mV, keeping its sign."""
    if not (np.isfinite(gain) and gain > 0):
        raise MeasureError(f"gain {gain} is not a positive number")
    return 1e3 * (v_out - v_ref) / gain


def offset_figures(v_out, v_ref, gain, prefix="offset"):
    """Input-referred offset as two figures: PREFIX_mv, its magnitude (what a row judges), and
    PREFIX_signed_mv."""
    signed = input_referred_mv(v_out, v_ref, gain)
    return {f"{prefix}_mv": abs(signed), f"{prefix}_signed_mv": signed}


def _load(path, ncols_per_vector, nvec):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise MeasureError(f"{path} is not numeric: {err}") from err
    if data.shape[1] != ncols_per_vector * nvec or data.shape[0] < 2:
        raise MeasureError(f"{path}: {data.shape} is not {nvec} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    x = data[:, 0]
    for k in range(1, nvec):
        if not np.array_equal(data[:, ncols_per_vector * k], x):
            raise MeasureError(f"{path}: the vectors' sweep columns differ")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{path}: the sweep does not rise monotonically")
    return data


def _reaches(path, x, start, stop):
    for name, want, got in (("start", start, x[0]), ("end", stop, x[-1])):
        if want is not None and not math.isclose(got, want, rel_tol=1e-6, abs_tol=1e-15):
            raise MeasureError(f"{path}: the sweep's {name} is {got:g}, not {want:g}")


def read_wrdata(path, ncols, f_start=None, f_stop=None, points_per_decade=None):
    """Read an ngspice wrdata file of ncols complex vectors (columns f, re, im for each).

    With f_start and f_stop the sweep must span exactly that range (an aborted analysis ends
    early); with points_per_decade it must hold at least that density.
    """
    data = _load(path, 3, ncols)
    freq = data[:, 0]
    if freq[0] <= 0:
        raise MeasureError(f"{path}: the frequency is not positive")
    _reaches(path, freq, f_start, f_stop)
    if points_per_decade is not None:
        need = points_per_decade * math.log10(freq[-1] / freq[0])
        if len(freq) < need:
            raise MeasureError(f"{path}: {len(freq)} points, the sweep asks {need:.0f}")
    vecs = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(ncols)]
    return freq, vecs


def read_wrdata_real(path, nvec, t_stop=None):
    """Read an ngspice wrdata file of nvec real transient vectors (columns t, value for each);
    with t_stop the run must have reached it."""
    data = _load(path, 2, nvec)
    time = data[:, 0]
    _reaches(path, time, None, t_stop)
    return time, [data[:, 2 * k + 1] for k in range(nvec)]


def window(time, t0, t1, max_step):
    """Index mask of the samples in [t0, t1]; the data must cover the window with no step
    longer than max_step, so with at least (t1 - t0)/max_step samples."""
    time = np.asarray(time, dtype=float)
    if time[0] > t0 or time[-1] < t1 * (1 - 1e-9):
        raise MeasureError(f"the data span {time[0]:g} to {time[-1]:g} s, not {t0:g} to {t1:g} s")
    inside = (time >= t0) & (time <= t1)
    span = time[inside]
    edges = np.concatenate(([t0], span, [t1]))
    step = float(np.max(np.diff(edges)))
    if step > max_step * (1 + 1e-6):
        raise MeasureError(f"a step of {step:g} s in the window, at most {max_step:g} s allowed")
    return inside


def mean_over(time, values, t0, t1):
    """Time average of values over [t0, t1] by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time >= t0) & (time <= t1)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {t0:g} and {t1:g} s")
    t, v = time[inside], values[inside]
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2.0 / (t[-1] - t[0]))


def log_values(text, names):
    """Values echoed into the run's log as 'name: value', each exactly once."""
    found = {}
    for name in names:
        hits = [line.split(":", 1)[1].strip() for line in text.splitlines()
                if line.startswith(name + ":")]
        if len(hits) != 1:
            raise MeasureError(f"{name} appears {len(hits)} times in the log, not once")
        try:
            found[name] = float(hits[0])
        except ValueError as err:
            raise MeasureError(f"{name}: {hits[0]!r} is not a number") from err
        if not math.isfinite(found[name]):
            raise MeasureError(f"{name} is not finite")
    return found


def emit(figures, fmt="{:.6g}"):
    """Print figures as signoff reads them, 'name = value', only once every one is finite."""
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"{name} is not a finite number: {value}")
    for name, value in figures.items():
        print(f"{name} = " + fmt.format(value))
