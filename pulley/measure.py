# Waveform measurements

import math
from collections import namedtuple

import numpy as np
from scipy.optimize import curve_fit


class MeasureError(Exception):
    pass


class NoCrossing(MeasureError):
    pass


Spread = namedtuple("Spread", "mean sigma low high worst count")


def _waveform(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError("axis and trace must be one-dimensional")
    if len(t) == 0 or len(v) == 0:
        raise MeasureError("empty input")
    if len(t) != len(v):
        raise MeasureError(f"axis has {len(t)} points, {name} has {len(v)}")
    if len(t) < 2:
        raise MeasureError("at least two points are needed")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("input holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("axis is not strictly increasing")
    return t, v


def _inside(t, instant, label):
    if not np.isfinite(instant) or instant < t[0] or instant > t[-1]:
        raise MeasureError(f"{label} = {instant:g} lies outside the data ({t[0]:g} to {t[-1]:g})")


def _window(t, v, t_from, t_to):
    _inside(t, t_from, "window start")
    _inside(t, t_to, "window end")
    if t_to <= t_from:
        raise MeasureError(f"window end {t_to:g} is not after its start {t_from:g}")
    keep = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[keep], [t_to]))
    values = np.concatenate(([np.interp(t_from, t, v)], v[keep], [np.interp(t_to, t, v)]))
    return times, values


def _tail(t, v, after):
    if after < t[-1]:
        return _window(t, v, after, t[-1])
    return t[-1:], v[-1:]


def _real(v):
    if np.iscomplexobj(v):
        raise MeasureError("trace is complex, a real waveform is needed")
    return np.asarray(v, dtype=float)


def value_at(t, v, t_at):
    t, v = _waveform(t, v)
    v = _real(v)
    _inside(t, t_at, "instant")
    return float(np.interp(t_at, t, v))


def peak_to_peak(t, v, t_from, t_to):
    t, v = _waveform(t, v)
    times, values = _window(t, _real(v), t_from, t_to)
    return float(values.max() - values.min())


def mean_over(t, v, t_from, t_to):
    t, v = _waveform(t, v)
    times, values = _window(t, _real(v), t_from, t_to)
    return float(np.trapezoid(values, times) / (t_to - t_from))


def crossing_time(t, v, level, direction="rise", after=None):
    t, v = _waveform(t, v)
    v = _real(v)
    if direction not in ("rise", "fall", "either"):
        raise MeasureError(f"direction must be 'rise', 'fall' or 'either', not {direction!r}")
    if after is not None:
        _inside(t, after, "after")
        t, v = _tail(t, v, after)

    below = v[:-1] < level
    above = v[:-1] > level
    rising = below & (v[1:] >= level)
    falling = above & (v[1:] <= level)
    if direction == "rise":
        hits = rising
    elif direction == "fall":
        hits = falling
    else:
        hits = rising | falling
    found = np.flatnonzero(hits)
    if len(found) == 0:
        raise NoCrossing(f"no {direction} crossing of {level:g}")

    i = found[0]
    fraction = (level - v[i]) / (v[i + 1] - v[i])
    return float(t[i] + fraction * (t[i + 1] - t[i]))


def last_time_below(t, v, level, after):
    t, v = _waveform(t, v)
    v = _real(v)
    _inside(t, after, "after")
    t, v = _tail(t, v, after)
    if v[-1] < level:
        raise MeasureError(f"trace is still below {level:g} at the end of the data")

    below = np.flatnonzero(v < level)
    if len(below) == 0:
        return float(t[0])

    # the last sample below is followed by one at or above the level
    i = below[-1]
    fraction = (level - v[i]) / (v[i + 1] - v[i])
    return float(t[i] + fraction * (t[i + 1] - t[i]))


def settle_time(t, v, t_start, band, final=None):
    t, v = _waveform(t, v)
    v = _real(v)
    if not band > 0:
        raise MeasureError(f"band must be positive, not {band:g}")
    _inside(t, t_start, "t_start")
    if final is None:
        final = float(v[-1])
    t, v = _tail(t, v, t_start)

    error = np.abs(v - final)
    outside = np.flatnonzero(error > band)
    if len(outside) == 0:
        return 0.0
    i = outside[-1]
    if i == len(v) - 1:
        raise MeasureError(f"trace has not settled within {band:g} of {final:g} by the end of the data")

    # interpolate where the segment enters the band, on the side it left from
    edge = final + band if v[i] > final else final - band
    fraction = (edge - v[i]) / (v[i + 1] - v[i])
    return float(t[i] + fraction * (t[i + 1] - t[i]) - t_start)


def time_constant(t, v, t_start):
    t, v = _waveform(t, v)
    v = _real(v)
    _inside(t, t_start, "t_start")
    times, values = _tail(t, v, t_start)
    if len(times) < 4:
        raise MeasureError("fewer than four points after t_start")
    elapsed = times - t_start

    # start from the 1/e point of the step
    v0, vf = values[0], values[-1]
    step = v0 - vf
    scale = float(np.max(np.abs(values - vf)))
    if scale == 0 or abs(step) < 1e-12 * max(1.0, abs(vf)):
        raise MeasureError("trace does not move after t_start")
    crossed = np.flatnonzero(np.abs(values - vf) <= abs(step) / math.e)
    guess = elapsed[crossed[0]] if len(crossed) and elapsed[crossed[0]] > 0 else elapsed[-1] / 5

    def model(x, final, initial, tau):
        return final + (initial - final) * np.exp(-x / tau)

    try:
        fitted, _ = curve_fit(model, elapsed, values, p0=(vf, v0, guess),
                              bounds=([-np.inf, -np.inf, elapsed[1] * 1e-3], [np.inf, np.inf, elapsed[-1] * 100]),
                              maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"exponential fit failed ({error})") from error
    tau = float(fitted[2])
    residual = values - model(elapsed, *fitted)
    if np.sqrt(np.mean(residual ** 2)) > 0.05 * scale:
        raise MeasureError("trace is not a single exponential after t_start")
    return tau


def phase_margin(freq, loop_gain):
    freq, gain = _waveform(freq, loop_gain, "loop gain")
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive")
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")

    # a stable negative-feedback loop starts near 0 degrees
    start = math.degrees(np.angle(gain[0]))
    if abs(start) >= 90:
        raise MeasureError(f"loop gain at {freq[0]:g} Hz has phase {start:.1f} deg, so its sign is inverted")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase += start - phase[0]

    # find the first fall through 0 dB
    above = magnitude >= 1
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if len(falls) == 0:
        state = "above" if above[0] else "below"
        raise NoCrossing(f"|T| stays {state} 0 dB from {freq[0]:g} to {freq[-1]:g} Hz")

    # interpolate in log frequency and log magnitude
    i = falls[0]
    x0, x1 = math.log(freq[i]), math.log(freq[i + 1])
    y0, y1 = math.log(magnitude[i]), math.log(magnitude[i + 1])
    fraction = (0 - y0) / (y1 - y0)
    crossover = math.exp(x0 + fraction * (x1 - x0))
    phase_at = phase[i] + fraction * (phase[i + 1] - phase[i])
    return float(180.0 + phase_at), float(crossover)


def worst(values, sense):
    if sense not in ("max", "min", "abs"):
        raise MeasureError(f"sense must be 'max', 'min' or 'abs', not {sense!r}")
    if hasattr(values, "items"):
        keys, numbers = zip(*values.items()) if values else ((), ())
    else:
        numbers = tuple(values)
        keys = tuple(range(len(numbers)))
    if len(numbers) == 0:
        raise MeasureError("no values to pick from")
    numbers = [float(number) for number in numbers]
    if not all(math.isfinite(number) for number in numbers):
        raise MeasureError("values hold NaN or inf")

    # rank on the value itself as a tie-break, so that +x wins over -x whatever the order
    if sense == "max":
        rank = [(number,) for number in numbers]
    elif sense == "min":
        rank = [(-number,) for number in numbers]
    else:
        rank = [(abs(number), number) for number in numbers]
    best = max(range(len(numbers)), key=lambda i: rank[i])
    return keys[best], numbers[best]


def sigma3(values):
    numbers = np.asarray(list(values), dtype=float)
    if numbers.ndim != 1 or len(numbers) < 2:
        raise MeasureError("at least two samples are needed")
    if not np.all(np.isfinite(numbers)):
        raise MeasureError("samples hold NaN or inf")
    mean = float(numbers.mean())
    sigma = float(numbers.std(ddof=1))
    low, high = mean - 3 * sigma, mean + 3 * sigma
    return Spread(mean, sigma, low, high, high if abs(high) >= abs(low) else low, len(numbers))
