import math
import numbers
from dataclasses import dataclass

import numpy as np

LSB = 1.0 / 32
CODES = 32
MID = 16
FINE = 15


def _vector(name, values, size=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if size is not None and array.size != size:
        raise ValueError(f"{name} has {array.size} values, expected {size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def _scalar(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def crossing(x, y, level):
    """Return the x at which the sampled curve y(x) crosses level.

    x must be strictly increasing and the curve must cross level exactly
    once. A sample lying exactly on level is the crossing when the curve
    changes side there. A curve that only touches level does not cross it.
    """
    x = _vector("x", x)
    y = _vector("y", y, x.size)
    level = _scalar("level", level)
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise ValueError("x must have two or more strictly increasing samples")
    side = np.sign(y - level)
    off = np.flatnonzero(side)
    changes = np.flatnonzero(side[off[:-1]] != side[off[1:]])
    if changes.size == 0:
        raise ValueError("y does not cross level")
    if changes.size > 1:
        raise ValueError(f"y crosses level {changes.size} times")
    left, right = off[changes[0]], off[changes[0] + 1]
    if right - left == 2:
        return float(x[left + 1])
    if right - left > 2:
        raise ValueError("y runs along level, the crossing is not defined")
    fraction = (level - y[left]) / (y[right] - y[left])
    return float(x[left] + fraction * (x[right] - x[left]))


def _thresholds(mu, theta):
    mu = _scalar("mu", mu)
    theta = _vector("theta", theta, FINE)
    return mu, theta


def transfer(mu, theta, vd):
    """Return the codes for differential inputs vd.

    mu is the MSB comparator's threshold and theta[k - 1] fine comparator
    k's, in volts single-ended relative to vcm at the converter input.
    """
    mu, theta = _thresholds(mu, theta)
    half = _vector("vd", np.atleast_1d(vd)) / 2
    msb = half > mu
    above = np.sum(half[:, None] > theta[None, :], axis=1)
    below = np.sum(-half[:, None] > theta[None, :], axis=1)
    return np.where(msb, MID + above, MID - 1 - below)


def transitions(mu, theta):
    """Return the 31 transition levels T[c - 1] for c = 1..31 and the missing codes.

    T[c - 1] is the lowest differential input at which the code is c or
    higher. Codes 1 to 15 come from the mirrored fine thresholds and can be
    overtaken by the MSB, code 16 is the MSB alone, and codes 17 to 31 come
    from the direct fine thresholds and cannot start below the MSB. A
    missing code is one of zero width, so transfer() never gives it over
    an interval.
    """
    mu, theta = _thresholds(mu, theta)
    negative = np.minimum(np.sort(-2 * theta), 2 * mu)
    positive = np.maximum(np.sort(2 * theta), 2 * mu)
    levels = np.concatenate([negative, [2 * mu], positive])
    missing = [c for c in range(1, CODES - 1) if levels[c] <= levels[c - 1]]
    return levels, missing


def ideal_code(vd, lsb=LSB):
    vd = _vector("vd", np.atleast_1d(vd))
    return np.clip(np.floor(vd / lsb).astype(int) + MID, 0, CODES - 1)


@dataclass
class Linearity:
    inl: np.ndarray
    dnl: np.ndarray
    inl_max_abs: float
    dnl_max_abs: float
    offset_lsb: float
    gain_error: float


def endpoint_linearity(levels, lsb=LSB):
    """Return endpoint INL and DNL in steps, offset in LSB and gain error.

    levels are the 31 transitions T1..T31. inl[c - 1] is the INL of
    transition c for c = 1..31, and dnl[c - 1] the DNL of code c for
    c = 1..30.
    """
    levels = _vector("levels", levels, CODES - 1)
    lsb = _scalar("lsb", lsb)
    if lsb <= 0:
        raise ValueError("lsb must be positive")
    first, last = levels[0], levels[-1]
    if last <= first:
        raise ValueError("last transition is not above the first")
    step = (last - first) / (CODES - 2)
    inl = (levels - (first + np.arange(CODES - 1) * step)) / step
    dnl = np.diff(levels) / step - 1
    return Linearity(
        inl=inl,
        dnl=dnl,
        inl_max_abs=float(np.max(np.abs(inl))),
        dnl_max_abs=float(np.max(np.abs(dnl))),
        offset_lsb=float((first - (1 - MID) * lsb) / lsb),
        gain_error=float(step / lsb - 1),
    )


def sndr_db(codes, cycles):
    """Return the SNDR of a coherent record in dB, without a window.

    The signal is bin `cycles`. Noise and distortion are every other bin
    from 1 to N/2, with the Nyquist bin of an even record at half weight
    as the one-sided spectrum requires.
    """
    codes = _vector("codes", codes)
    count = codes.size
    if count < 8:
        raise ValueError("record shorter than 8 samples")
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral):
        raise ValueError("cycles must be an integer")
    if not 1 <= cycles < count / 2:
        raise ValueError(f"cycles {cycles} outside 1..N/2-1 for N = {count}")
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    signal = power[cycles]
    rest = np.sum(power[1:]) - signal
    if rest <= 0:
        raise ValueError("no noise or distortion in the record")
    return float(10 * np.log10(signal / rest))


def code_error_max(codes, vd, lsb=LSB):
    codes = _vector("codes", codes)
    ideal = ideal_code(_vector("vd", vd, codes.size), lsb)
    return float(np.max(np.abs(codes - ideal)))


def window_mean(t, values, start, stop):
    """Return the mean of a waveform over [start, stop].

    The waveform is interpolated linearly at the window ends and integrated by
    trapezoids on the simulator's uneven time steps.
    """
    t = _vector("t", t)
    values = _vector("values", values, t.size)
    start, stop = _scalar("start", start), _scalar("stop", stop)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("t must have two or more strictly increasing samples")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start}..{stop} outside the data {t[0]}..{t[-1]}")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    points = np.concatenate([np.interp([start], t, values), values[inside], np.interp([stop], t, values)])
    return float(np.sum(np.diff(times) * (points[:-1] + points[1:]) / 2) / (stop - start))


def average_power(t, current, volts, start, stop):
    """Return the mean of volts * current over [start, stop].

    volts may be a scalar supply or a waveform on the same time grid.
    """
    t = _vector("t", t)
    current = _vector("current", current, t.size)
    volts = _vector("volts", np.broadcast_to(np.asarray(volts, dtype=float), t.shape), t.size)
    return window_mean(t, volts * current, start, stop)


def sar_search(threshold_of_code, target):
    """Return the code a hardware SAR search ends on.

    A higher code gives a lower threshold. A trial bit is kept while the
    threshold is still at or above target, so the search ends on the highest
    code whose threshold is not below target, or 0 if none is.
    """
    target = _scalar("target", target)
    code = 0
    for bit in (4, 3, 2, 1, 0):
        trial = code | (1 << bit)
        threshold = _scalar(f"threshold at code {trial}", threshold_of_code(trial))
        if threshold >= target:
            code = trial
    return code
