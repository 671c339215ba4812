# Rational fits to AC responses

import math

import numpy as np
from scipy.optimize import least_squares


class FitError(Exception):
    pass


def _response(frequency, response, minimum):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.ndim != 1:
        raise FitError("frequency and response must be one-dimensional")
    if len(frequency) != len(response):
        raise FitError(f"frequency has {len(frequency)} points, response has {len(response)}")
    if len(frequency) < minimum:
        raise FitError(f"at least {minimum} points are needed, not {len(frequency)}")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise FitError("input holds NaN or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies must be positive and strictly increasing")
    if np.any(response == 0):
        raise FitError("response is zero at some frequency")
    return frequency, response


def _sign(response):
    # a pole only lags, so the lowest point's real part carries the sign of the DC gain
    return 1.0 if response[0].real >= 0 else -1.0


def _corner(frequency, response):
    # first fall of the magnitude through 3 dB below the lowest point, in log-log
    magnitude = np.log(np.abs(response))
    level = magnitude[0] - 0.5 * math.log(2)
    below = np.flatnonzero(magnitude < level)
    if len(below) == 0 or below[0] == 0:
        raise FitError("the magnitude never falls 3 dB inside the data, so the pole lies above its band")
    i = below[0] - 1
    fraction = (level - magnitude[i]) / (magnitude[i + 1] - magnitude[i])
    return math.exp(math.log(frequency[i]) + fraction * math.log(frequency[i + 1] / frequency[i]))


def _lag(frequency, response, sign, degrees):
    # first frequency where the lag behind the DC sign reaches the given angle
    lag = np.degrees(np.unwrap(np.angle(response * sign)))
    lag -= 360 * np.round(lag[0] / 360)
    past = np.flatnonzero(lag <= -degrees)
    if len(past) == 0:
        return None
    i = past[0]
    if i == 0:
        return float(frequency[0])
    fraction = (-degrees - lag[i - 1]) / (lag[i] - lag[i - 1])
    return math.exp(math.log(frequency[i - 1]) + fraction * math.log(frequency[i] / frequency[i - 1]))


def _model(frequency, sign, log_gain, log_poles):
    s = 1j * frequency
    value = sign * math.exp(log_gain) * np.ones_like(s)
    for log_pole in log_poles:
        value = value / (1 + s / math.exp(log_pole))
    return value


def _fit(frequency, response, sign, start):
    # least squares on log magnitude and phase, both in the complex log of the ratio
    def error(parameters):
        ratio = np.log(_model(frequency, sign, parameters[0], parameters[1:]) / response)
        return np.concatenate((ratio.real, ratio.imag))

    try:
        result = least_squares(error, np.log(start), method="lm", xtol=1e-12, ftol=1e-12, max_nfev=2000)
    except (ValueError, OverflowError, FloatingPointError) as failure:
        raise FitError(f"fit failed ({failure})") from failure
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"fit did not converge ({result.message})")
    return np.exp(result.x)


def _inside(frequency, pole, label):
    if not frequency[0] <= pole <= frequency[-1]:
        raise FitError(f"{label} at {pole:.4g} Hz lies outside the data ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")


def one_pole(frequency, response):
    frequency, response = _response(frequency, response, 3)
    sign = _sign(response)
    start = (abs(response[0]), _corner(frequency, response))
    gain, pole = _fit(frequency, response, sign, start)
    _inside(frequency, pole, "pole")
    return sign * float(gain), float(pole)


def two_pole(frequency, response):
    frequency, response = _response(frequency, response, 5)
    sign = _sign(response)

    # start from the 3 dB corner and the 135 degree lag
    first = _corner(frequency, response)
    second = _lag(frequency, response, sign, 135)
    if second is None or second <= first:
        second = max(10 * first, frequency[-1])
    gain, *poles = _fit(frequency, response, sign, (abs(response[0]), first, second))

    low, high = sorted(poles)
    _inside(frequency, low, "first pole")
    _inside(frequency, high, "second pole")
    return sign * float(gain), float(low), float(high)


def residual(frequency, response, gain, *poles):
    # rms of the log ratio of model to data, in dB and degrees
    frequency, response = _response(frequency, response, 1)
    sign = 1.0 if gain >= 0 else -1.0
    ratio = np.log(_model(frequency, sign, math.log(abs(gain)), np.log(poles)) / response)
    return (float(np.sqrt(np.mean(ratio.real ** 2)) * 20 / math.log(10)),
            float(np.degrees(np.sqrt(np.mean(ratio.imag ** 2)))))


def slope(x, y, at):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1 or len(x) != len(y):
        raise FitError("x and y must be one-dimensional and of one length")
    if len(x) < 3:
        raise FitError(f"at least 3 points are needed, not {len(x)}")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)) or not math.isfinite(at):
        raise FitError("input holds NaN or inf")
    if np.any(np.diff(x) <= 0):
        raise FitError("x must be strictly increasing")
    if not x[0] <= at <= x[-1]:
        raise FitError(f"x = {at:g} lies outside the data ({x[0]:g} to {x[-1]:g})")
    return float(np.interp(at, x, np.gradient(y, x)))
