# Fit tests on responses with known poles

import numpy as np
import pytest

from pulley.fit import FitError, one_pole, residual, slope, two_pole

FREQ = np.logspace(0, 8, 321)


def rational(freq, gain, *poles):
    s = 1j * freq
    value = gain * np.ones_like(s)
    for pole in poles:
        value = value / (1 + s / pole)
    return value


# one pole

def test_one_pole_returns_gain_and_pole_within_1_percent():
    gain, pole = one_pole(FREQ, rational(FREQ, 250.0, 3.2e3))
    print(f"one pole: gain {gain:.5g}, pole {pole:.5g} Hz")
    assert gain == pytest.approx(250.0, rel=0.01)
    assert pole == pytest.approx(3.2e3, rel=0.01)


def test_one_pole_keeps_a_negative_gain():
    gain, pole = one_pole(FREQ, rational(FREQ, -40.0, 1.1e5))
    assert gain == pytest.approx(-40.0, rel=0.01)
    assert pole == pytest.approx(1.1e5, rel=0.01)


def test_one_pole_above_the_band_fails():
    low = FREQ < 1e3
    with pytest.raises(FitError):
        one_pole(FREQ[low], rational(FREQ[low], 10.0, 1e6))


# two poles

@pytest.mark.parametrize("gain, first, second", [
    (3e3, 200.0, 1.5e6),
    (5e3, 95.0, 2.5e6),
    (150.0, 1.8e3, 9e3),
])
def test_two_pole_returns_both_poles_within_2_percent(gain, first, second):
    found = two_pole(FREQ, rational(FREQ, gain, first, second))
    print(f"two poles: gain {found[0]:.5g}, poles {found[1]:.5g} and {found[2]:.5g} Hz")
    assert found[0] == pytest.approx(gain, rel=0.02)
    assert found[1] == pytest.approx(first, rel=0.02)
    assert found[2] == pytest.approx(second, rel=0.02)


def test_two_pole_keeps_a_negative_gain():
    gain, first, second = two_pole(FREQ, rational(FREQ, -800.0, 400.0, 4e5))
    assert gain == pytest.approx(-800.0, rel=0.02)
    assert (first, second) == (pytest.approx(400.0, rel=0.02), pytest.approx(4e5, rel=0.02))


def test_two_pole_tolerates_a_little_noise():
    generator = np.random.default_rng(11)
    response = rational(FREQ, 3e3, 200.0, 1.5e6) * (1 + 0.01 * generator.standard_normal(len(FREQ)))
    gain, first, second = two_pole(FREQ, response)
    assert second == pytest.approx(1.5e6, rel=0.02)
    magnitude_db, phase_deg = residual(FREQ, response, gain, first, second)
    print(f"noisy fit residual {magnitude_db:.3f} dB, {phase_deg:.3f} deg")
    assert magnitude_db < 0.2 and phase_deg < 1.0


def test_two_pole_with_the_second_pole_above_the_band_fails():
    low = FREQ < 1e5
    with pytest.raises(FitError):
        two_pole(FREQ[low], rational(FREQ[low], 3e3, 200.0, 1e7))


def test_residual_of_an_exact_model_is_zero_and_of_a_wrong_pole_is_not():
    response = rational(FREQ, 3e3, 200.0, 1.5e6)
    assert residual(FREQ, response, 3e3, 200.0, 1.5e6) == pytest.approx((0.0, 0.0), abs=1e-9)
    magnitude_db, phase_deg = residual(FREQ, response, 3e3, 200.0, 3e6)
    assert magnitude_db > 0.5 and phase_deg > 5


# slope

def test_slope_keeps_its_sign():
    x = np.linspace(0.0, 0.45, 91)
    assert slope(x, 0.9 - 1.25 * x, 0.2) == pytest.approx(-1.25, rel=1e-9)
    assert slope(x, 0.9 + 1.25 * x, 0.2) == pytest.approx(1.25, rel=1e-9)


def test_slope_of_a_curve_is_local():
    x = np.linspace(0.0, 1.0, 1001)
    assert slope(x, x ** 2, 0.3) == pytest.approx(0.6, rel=1e-3)
    assert slope(x, x ** 2, 0.8) == pytest.approx(1.6, rel=1e-3)


def test_slope_outside_the_data_fails():
    x = np.linspace(0.0, 1.0, 11)
    with pytest.raises(FitError):
        slope(x, x, 1.5)


# garbage

GARBAGE = [
    (np.array([]), np.array([])),
    (FREQ[:2], rational(FREQ[:2], 10.0, 100.0)),
    (FREQ, np.where(FREQ > 1e4, np.nan, 1.0) * rational(FREQ, 10.0, 100.0)),
    (FREQ, rational(FREQ, 10.0, 100.0)[:-1]),
    (FREQ[::-1], rational(FREQ[::-1], 10.0, 100.0)),
]


@pytest.mark.parametrize("frequency, response", GARBAGE)
def test_one_pole_rejects_garbage(frequency, response):
    with pytest.raises(FitError):
        one_pole(frequency, response)


@pytest.mark.parametrize("frequency, response", GARBAGE)
def test_two_pole_rejects_garbage(frequency, response):
    with pytest.raises(FitError):
        two_pole(frequency, response)


@pytest.mark.parametrize("x, y", [
    (np.array([]), np.array([])),
    (np.array([0.0, 1.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 0.5, 1.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 1.0, 0.5]), np.array([0.0, 1.0, 0.5])),
])
def test_slope_rejects_garbage(x, y):
    with pytest.raises(FitError):
        slope(x, y, 0.5)


def test_a_fit_error_is_an_exception_callers_can_catch():
    assert issubclass(FitError, Exception)
