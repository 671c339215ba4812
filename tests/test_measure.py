# Measurement tests

import math

import numpy as np
import pytest

from pulley.measure import (MeasureError, NoCrossing, crossing_time, last_time_below, mean_over,
                            peak_to_peak, phase_margin, settle_time, sigma3, time_constant, value_at,
                            worst)

TAU = 1.3e-6
T_STEP = 2e-6
V_START = 0.0
V_FINAL = 0.2


def exponential_step(seed=7, count=4000, stop=40e-6):
    # sample irregularly, with the step instant itself among the samples
    generator = np.random.default_rng(seed)
    t = np.sort(np.concatenate(([0.0, T_STEP, stop], generator.uniform(0.0, stop, count))))
    v = np.where(t < T_STEP, V_START, V_FINAL + (V_START - V_FINAL) * np.exp(-(t - T_STEP) / TAU))
    return t, v


def two_pole(freq, gain, p1, p2, p3=None, sign=1.0):
    s = 2j * np.pi * freq
    loop = sign * gain / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))
    if p3 is not None:
        loop = loop / (1 + s / (2 * np.pi * p3))
    return loop


def analytic_margin(gain, poles):
    # solve |T| = 1 on a log scale, then add up the pole phases
    def magnitude(f):
        return gain / math.prod(math.hypot(1, f / p) for p in poles)

    low, high = 1e-3, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    fc = math.sqrt(low * high)
    return 180 - sum(math.degrees(math.atan(fc / p)) for p in poles), fc


FREQ = np.logspace(0, 9, 901)


def test_time_constant_of_irregular_exponential_within_2_percent():
    t, v = exponential_step()
    tau = time_constant(t, v, T_STEP)
    print(f"tau = {tau:.4g} s, expected {TAU:.4g} s")
    assert tau == pytest.approx(TAU, rel=0.02)


def test_settle_time_to_5mv_band_matches_tau_ln_step_over_band():
    t, v = exponential_step()
    expected = TAU * math.log(abs(V_FINAL - V_START) / 5e-3)
    measured = settle_time(t, v, T_STEP, 5e-3)
    print(f"settle = {measured:.4g} s, expected {expected:.4g} s")
    assert measured == pytest.approx(expected, rel=0.02)


def test_settle_time_with_given_final_counts_from_t_start():
    t, v = exponential_step()
    later = settle_time(t, v, T_STEP + 1e-6, 5e-3, final=V_FINAL)
    assert later == pytest.approx(TAU * math.log(40) - 1e-6, rel=0.02)


def test_settle_time_of_falling_step_matches_rising():
    t, v = exponential_step()
    assert settle_time(t, -v, T_STEP, 5e-3) == pytest.approx(settle_time(t, v, T_STEP, 5e-3), rel=1e-9)


def test_flat_trace_settles_in_exactly_zero():
    t = np.linspace(0, 10e-6, 101)
    v = np.full_like(t, 0.2)
    assert settle_time(t, v, 1e-6, 5e-3) == 0.0


def test_trace_that_never_settles_raises():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        settle_time(t, t * 1e5, 1e-6, 5e-3, final=0.0)


def test_rising_and_falling_crossings_are_told_apart():
    t = np.linspace(0, 10e-6, 1001)
    v = np.interp(t, [0, 2e-6, 3e-6, 6e-6, 7e-6, 10e-6], [0, 0, 1.8, 1.8, 0, 0])
    rise = crossing_time(t, v, 0.9, "rise")
    fall = crossing_time(t, v, 0.9, "fall")
    print(f"rise {rise:.4g} s, fall {fall:.4g} s")
    assert rise == pytest.approx(2.5e-6, rel=1e-6)
    assert fall == pytest.approx(6.5e-6, rel=1e-6)
    assert crossing_time(t, v, 0.9, "either", after=4e-6) == pytest.approx(6.5e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        crossing_time(t, v, 0.9, "rise", after=4e-6)


def test_last_time_below_finds_the_final_rise_through_90_percent():
    t = np.linspace(0, 10e-6, 1001)
    v = np.interp(t, [0, 1e-6, 2e-6, 3e-6, 4e-6, 10e-6], [0, 1, 0.5, 0.5, 1, 1])
    assert last_time_below(t, v, 0.9, after=0.5e-6) == pytest.approx(3.8e-6, rel=1e-6)
    assert last_time_below(t, v, 0.9, after=5e-6) == 5e-6
    with pytest.raises(MeasureError):
        last_time_below(t, 1 - v, 0.9, after=0.5e-6)


def test_window_helpers_interpolate_their_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 2.0, 2.0, -2.0])
    assert value_at(t, v, 0.25) == pytest.approx(0.5)
    assert peak_to_peak(t, v, 0.5, 2.5) == pytest.approx(2.0)
    assert mean_over(t, v, 1.0, 2.0) == pytest.approx(2.0)
    assert mean_over(t, v, 0.0, 1.0) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        value_at(t, v, 3.5)
    with pytest.raises(MeasureError):
        peak_to_peak(t, v, -1.0, 2.0)


def test_bad_input_raises():
    with pytest.raises(MeasureError):
        settle_time([], [], 0.0, 1e-3)
    with pytest.raises(MeasureError):
        value_at([0, 1, 2], [0, 1], 1.0)
    with pytest.raises(MeasureError):
        value_at([0, 2, 1], [0, 1, 2], 1.0)
    with pytest.raises(MeasureError):
        value_at([0, 1, 2], [0, np.nan, 2], 1.0)


def test_two_pole_phase_margin_and_crossover_match_analytic():
    gain, p1, p2 = 1e4, 100.0, 2e6
    expected_pm, expected_fc = analytic_margin(gain, [p1, p2])
    pm, fc = phase_margin(FREQ, two_pole(FREQ, gain, p1, p2))
    print(f"pm {pm:.2f} deg at {fc:.4g} Hz, expected {expected_pm:.2f} deg at {expected_fc:.4g} Hz")
    assert pm == pytest.approx(expected_pm, abs=0.5)
    assert fc == pytest.approx(expected_fc, rel=0.02)


@pytest.mark.parametrize("poles", [[100.0, 3e5, 1e6], [100.0, 1e5, 3e5]])
def test_three_pole_phase_margin_matches_analytic_even_below_zero(poles):
    gain = 1e4
    expected_pm, expected_fc = analytic_margin(gain, poles)
    pm, fc = phase_margin(FREQ, two_pole(FREQ, gain, *poles))
    print(f"pm {pm:.2f} deg at {fc:.4g} Hz, expected {expected_pm:.2f} deg")
    assert pm == pytest.approx(expected_pm, abs=0.5)
    assert fc == pytest.approx(expected_fc, rel=0.02)


def test_inverted_loop_gain_sign_raises():
    with pytest.raises(MeasureError):
        phase_margin(FREQ, two_pole(FREQ, 1e4, 100.0, 2e6, sign=-1.0))


def test_gain_always_below_0db_raises_no_crossing():
    with pytest.raises(NoCrossing):
        phase_margin(FREQ, two_pole(FREQ, 0.5, 100.0, 2e6))


def test_gain_always_above_0db_raises_no_crossing():
    with pytest.raises(NoCrossing):
        phase_margin(FREQ[:300], two_pole(FREQ[:300], 1e6, 1e4, 1e5))


@pytest.mark.parametrize("sense, expected", [("max", 4.0), ("min", -7.0), ("abs", -7.0)])
def test_worst_pick_is_independent_of_order(sense, expected):
    values = [1.0, -7.0, 4.0, 2.5]
    index, value = worst(values, sense)
    reverse_index, reverse_value = worst(values[::-1], sense)
    assert value == expected and reverse_value == expected
    assert values[index] == expected and values[::-1][reverse_index] == expected


def test_worst_magnitude_tie_always_picks_the_positive_value():
    assert worst([-3.0, 3.0], "abs") == (1, 3.0)
    assert worst([3.0, -3.0], "abs") == (0, 3.0)


def test_worst_of_named_corners_returns_the_corner():
    corners = {"tt": 58.0, "ss_cold": 52.5, "ff_hot": 61.0}
    assert worst(corners, "min") == ("ss_cold", 52.5)
    assert worst(dict(reversed(list(corners.items()))), "min") == ("ss_cold", 52.5)
    with pytest.raises(MeasureError):
        worst([], "max")
    with pytest.raises(MeasureError):
        worst([1.0], "largest")


def test_sigma3_bounds_of_known_samples():
    spread = sigma3([1.0, 2.0, 3.0, 4.0, 5.0])
    assert spread.mean == pytest.approx(3.0)
    assert spread.sigma == pytest.approx(math.sqrt(2.5))
    assert spread.high == pytest.approx(3.0 + 3 * math.sqrt(2.5))
    assert spread.worst == spread.high
    with pytest.raises(MeasureError):
        sigma3([1.0])
