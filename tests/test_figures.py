# Bench figure tests on waveforms with known answers

import math

import numpy as np
import pytest

from pulley import figures
from pulley.measure import MeasureError
from tests.test_measure import two_pole, analytic_margin

VDD = 1.8
US = 1e-6
STEP = 5e-9


def timeline(stop_us):
    return np.arange(0.0, stop_us * US + STEP / 2, STEP)


def edge(time, at_us, high=VDD, rising=True, width_s=1e-9):
    # a 1 ns edge between 0 and high
    ramp = np.clip((time - at_us * US) / width_s, 0.0, 1.0)
    return high * (ramp if rising else 1.0 - ramp)


def pulse(time, rise_us, fall_us):
    return edge(time, rise_us) * edge(time, fall_us, rising=False, high=1.0)


# rail_ok

@pytest.mark.parametrize("vpw, detect, expected", [
    (0.20, 0.50, 1), (0.20, 1.30, 1),
    (0.39, 0.95, 1), (0.39, 0.85, 0),
    (0.01, 0.85, 1), (0.01, 0.95, 0),
    (0.41, 0.95, 0), (0.41, 0.85, 0),
])
def test_rail_ok_accepts_only_the_rail_that_reduces_skew(vpw, detect, expected):
    assert figures.rail_ok(vpw, detect, VDD) == expected


# wake

TAU = 0.5 * US
WELL = 0.2


def wake_waves(final=WELL, detect_error=2e-3, bias_high=True):
    time = timeline(25)
    en = edge(time, 1.0)
    moving = time >= 1.5 * US
    vpw = np.where(moving, final * (1 - np.exp(-(time - 1.5 * US) / TAU)), 0.0)
    detect = np.full_like(time, VDD / 2 + detect_error)
    bias_ok = edge(time, 1.2) if bias_high else np.zeros_like(time)
    return time, vpw, en, detect, bias_ok


def test_wake_time_runs_from_the_en_midpoint_to_the_5mv_band():
    found = figures.wake_figures(*wake_waves(), VDD)
    expected = 0.5 + TAU / US * math.log(WELL / 5e-3) - 0.5e-3
    print(f"wake_us {found['wake_us']:.4f}, expected {expected:.4f}")
    assert found["wake_us"] == pytest.approx(expected, abs=0.01)
    assert found["vpw_v"] == pytest.approx(WELL, abs=1e-6)
    assert found["vpw_peak_v"] == pytest.approx(WELL, abs=1e-6)
    assert found["detect_error_mv"] == pytest.approx(2.0, abs=1e-6)
    assert found["rail_ok"] == 1 and found["in_control"] == 1


def test_wake_out_of_regulation_is_not_in_control():
    found = figures.wake_figures(*wake_waves(detect_error=30e-3), VDD)
    assert found["rail_ok"] == 1 and found["in_control"] == 0
    assert "wake_us" not in found


def test_wake_of_a_well_that_never_left_the_rail_prints_no_time():
    # the switch never closed, so the well stays at the detector's kick with DETECT high
    found = figures.wake_figures(*wake_waves(final=3.8e-3, detect_error=100e-3), VDD)
    assert found["rail_ok"] == 0 and found["in_control"] == 0
    assert "wake_us" not in found


def overshoot_waves():
    # the well rises to 0.23 V at 2.5 us and falls back to 0.2 V at 3 us
    time, _, en, detect, bias_ok = wake_waves()
    vpw = np.interp(time, [0, 1.5 * US, 2.5 * US, 3.0 * US, time[-1]], [0, 0, 0.23, WELL, WELL])
    return time, vpw, en, detect, bias_ok


def test_wake_peak_is_the_overshoot_not_the_final_well():
    found = figures.wake_figures(*overshoot_waves(), VDD)
    print(f"vpw_peak_v {found['vpw_peak_v']:.4f}, vpw_v {found['vpw_v']:.4f}")
    assert found["vpw_peak_v"] == pytest.approx(0.23, abs=1e-6)
    assert found["vpw_v"] == pytest.approx(WELL, abs=1e-6)


def test_wake_time_ends_where_the_overshoot_reenters_the_band():
    # the falling edge reaches 0.205 V at 2.5 + 0.5 x 25 / 30 us; EN's 1 ns edge lies between two
    # 5 ns samples, so its midpoint reads 1.0025 us
    found = figures.wake_figures(*overshoot_waves(), VDD)
    expected = 2.5 + 0.5 * 25 / 30 - 1.0025
    assert found["wake_us"] == pytest.approx(expected, abs=1e-4)


def rippled_waves(ripple_v, end_us=0.0):
    # a square ripple of the given peak to peak that stops end_us before the run ends
    time, vpw, en, detect, bias_ok = wake_waves()
    square = 0.5 * ripple_v * np.sign(np.sin(2 * math.pi * time / (0.2 * US)))
    late = time >= 15 * US
    if end_us:
        late &= time <= time[-1] - end_us * US
    return time, np.where(late, vpw + square, vpw), en, detect, bias_ok


@pytest.mark.parametrize("ripple_mv, expected", [(0.8, 1), (1.2, 0), (3.0, 0)])
def test_in_control_needs_ripple_under_1mv(ripple_mv, expected):
    found = figures.wake_figures(*rippled_waves(ripple_mv * 1e-3), VDD)
    print(f"ripple {found['ripple_mv']:.3f} mV, in_control {found['in_control']}")
    assert found["ripple_mv"] == pytest.approx(ripple_mv, rel=1e-3)
    assert found["in_control"] == expected


def test_ripple_is_taken_over_the_last_2us_only():
    # 3 mV of ripple that ends 2.5 us before the end is outside the window, and 1.5 us before it is inside
    early = figures.wake_figures(*rippled_waves(3e-3, end_us=2.5), VDD)
    assert early["in_control"] == 1 and early["ripple_mv"] < 0.1
    late = figures.wake_figures(*rippled_waves(3e-3, end_us=1.5), VDD)
    assert late["in_control"] == 0


def test_wake_railed_high_with_detect_above_is_in_control():
    found = figures.wake_figures(*wake_waves(final=0.39, detect_error=80e-3), VDD)
    assert found["rail_ok"] == 1 and found["in_control"] == 1
    low = figures.wake_figures(*wake_waves(final=0.39, detect_error=-80e-3), VDD)
    assert low["rail_ok"] == 0 and low["in_control"] == 0


def test_wake_with_a_dead_bias_prints_no_loop_figure():
    found = figures.wake_figures(*wake_waves(bias_high=False), VDD)
    assert set(found) == {"bias_ok_v"}


# balance

def balance_waves(slope=-1.25, point=0.21, bias=VDD):
    pws = np.linspace(0.0, 0.45, 91)
    detect = VDD / 2 + slope * (pws - point)
    ref = np.full_like(pws, VDD / 2)
    vlim = np.full_like(pws, 0.39)
    bias_ok = np.full_like(pws, bias)
    return pws, detect, ref, vlim, bias_ok


def test_balance_point_and_slope_keep_their_sign():
    found = figures.balance_figures(*balance_waves(), VDD)
    assert found["pws_v"] == pytest.approx(0.21, abs=1e-6)
    assert found["k_det"] == pytest.approx(-1.25, rel=1e-6)
    assert found["vlim_v"] == pytest.approx(0.39)


def test_balance_without_a_crossing_gives_the_nominal_slope_only():
    found = figures.balance_figures(*balance_waves(point=0.8), VDD)
    assert "pws_v" not in found
    assert found["k_det"] == pytest.approx(-1.25, rel=1e-6)
    assert found["detect_at_nominal_v"] == pytest.approx(VDD / 2 + 1.25 * 0.6, rel=1e-6)


def test_balance_with_a_dead_bias_prints_no_balance():
    found = figures.balance_figures(*balance_waves(bias=0.0), VDD)
    assert "pws_v" not in found and "k_det" not in found


# loop and limit loop

FREQ = np.logspace(0, 8, 321)
GAIN, POLE1, POLE2 = 3e3, 200.0, 1.5e6


def test_loop_margin_is_printed_at_the_target_only():
    gain = two_pole(FREQ, GAIN, POLE1, POLE2)
    expected, crossover = analytic_margin(GAIN, [POLE1, POLE2])
    found = figures.loop_figures(FREQ, gain, 0.2004, 0.2, VDD, VDD)
    assert found["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert found["fc_khz"] == pytest.approx(crossover / 1e3, rel=0.02)
    assert found["dc_gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.1)
    assert "pm_deg" not in figures.loop_figures(FREQ, gain, 0.2015, 0.2, VDD, VDD)
    assert "pm_deg" not in figures.loop_figures(FREQ, gain, 0.1985, 0.2, VDD, VDD)
    assert "pm_deg" not in figures.loop_figures(FREQ, gain, 0.2, 0.2, 0.0, VDD)


def test_loop_well_pole_is_the_higher_pole_of_the_loop_gain():
    gain = two_pole(FREQ, GAIN, POLE1, POLE2)
    found = figures.loop_figures(FREQ, gain, 0.2, 0.2, VDD, VDD)
    print(f"well pole {found['well_pole_khz']:.1f} kHz, expected {POLE2 / 1e3:.1f} kHz")
    assert found["well_pole_khz"] == pytest.approx(POLE2 / 1e3, rel=0.01)
    slow = figures.loop_figures(FREQ, two_pole(FREQ, GAIN, POLE1, POLE2 / 2), 0.2, 0.2, VDD, VDD)
    assert slow["well_pole_khz"] == pytest.approx(POLE2 / 2e3, rel=0.01)


def test_loop_well_pole_fit_stops_where_higher_poles_take_over():
    # a third pole a decade above the well pole moves the fitted pole by a few percent only
    gain = two_pole(FREQ, GAIN, POLE1, POLE2, p3=10 * POLE2)
    found = figures.loop_figures(FREQ, gain, 0.2, 0.2, VDD, VDD)
    assert found["well_pole_khz"] == pytest.approx(POLE2 / 1e3, rel=0.15)


def test_loop_well_pole_is_printed_with_the_margin_only():
    gain = two_pole(FREQ, GAIN, POLE1, POLE2)
    assert "well_pole_khz" not in figures.loop_figures(FREQ, gain, 0.2015, 0.2, VDD, VDD)
    assert "well_pole_khz" not in figures.loop_figures(FREQ, gain, 0.2, 0.2, 0.0, VDD)


def test_loop_with_inverted_gain_fails():
    gain = two_pole(FREQ, GAIN, POLE1, POLE2, sign=-1.0)
    with pytest.raises(MeasureError):
        figures.loop_figures(FREQ, gain, 0.2, 0.2, VDD, VDD)


def test_limit_loop_margin_needs_the_clamp_engaged():
    gain = two_pole(FREQ, GAIN, POLE1, POLE2)
    expected, _ = analytic_margin(GAIN, [POLE1, POLE2])
    found = figures.limloop_figures(FREQ, gain, 0.392, 0.39, VDD, VDD)
    assert found["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert "pm_deg" not in figures.limloop_figures(FREQ, gain, 0.30, 0.39, VDD, VDD)
    assert "pm_deg" not in figures.limloop_figures(FREQ, gain, 0.39, 0.39, 0.2, VDD)


# start-up

def startup_waves(supply=1.8, final=10e-6, late_us=10.5, ready_us=9.0):
    time = timeline(24)
    vdd = np.interp(time, [0, 1 * US, 11 * US, 24 * US], [0, 0, supply, supply])
    current = final * np.clip((time - late_us * US) / US, 0.0, 1.0)
    vpw = np.full_like(time, 0.2)
    bias_ok = vdd * (time >= ready_us * US)
    return time, vdd, current, vpw, bias_ok


def test_startup_t90_counts_from_the_ramp_crossing_1v62():
    found = figures.startup_figures(*startup_waves())
    # VDD crosses 1.62 V at 10 us and the current reaches 90% at 11.4 us
    assert found["t90_us"] == pytest.approx(1.4, abs=0.01)
    assert found["final_ua"] == pytest.approx(10.0, rel=1e-3)


def test_startup_at_the_low_supply_crosses_at_the_end_of_the_ramp():
    found = figures.startup_figures(*startup_waves(supply=1.62, late_us=11.5))
    assert found["t90_us"] == pytest.approx(1.4, abs=0.01)


def test_startup_current_that_arrives_before_the_crossing_gives_zero():
    found = figures.startup_figures(*startup_waves(late_us=5.0))
    assert found["t90_us"] == 0.0


def test_startup_peak_is_the_overshoot_not_the_final_well():
    time, vdd, current, _, bias_ok = startup_waves()
    vpw = np.interp(time, [0, 8 * US, 11 * US, 13 * US, time[-1]], [0, 0, 0.42, 0.39, 0.39])
    found = figures.startup_figures(time, vdd, current, vpw, bias_ok)
    assert found["vpw_peak_v"] == pytest.approx(0.42, abs=1e-6)


def test_startup_reads_the_supply_at_the_first_rise_of_bias_ok():
    time, vdd, current, vpw, bias_ok = startup_waves()
    # a bump below half the supply at 0.54 V, a first rise at 1.44 V, a drop and a second rise
    bias_ok = np.where((time > 4 * US) & (time < 4.5 * US), 0.4, bias_ok)
    bias_ok = np.where((time > 9.5 * US) & (time < 9.6 * US), 0.0, bias_ok)
    found = figures.startup_figures(time, vdd, current, vpw, bias_ok)
    print(f"vdd_ok_v {found['vdd_ok_v']:.4f}, expected 1.44")
    assert found["vdd_ok_v"] == pytest.approx(1.44, abs=2e-3)


def test_startup_at_the_low_supply_reads_the_ramp_not_the_final_level():
    found = figures.startup_figures(*startup_waves(supply=1.62, late_us=11.5, ready_us=10.5))
    # VDD reaches 1.539 V at 10.5 us on the way to 1.62 V
    assert found["vdd_ok_v"] == pytest.approx(1.539, abs=2e-3)


def test_startup_without_bias_ok_prints_no_supply_figure():
    found = figures.startup_figures(*startup_waves(ready_us=30.0))
    assert "vdd_ok_v" not in found and "t90_us" in found


def test_startup_with_a_weak_or_reversed_current_prints_no_t90():
    weak = figures.startup_figures(*startup_waves(final=4e-6))
    reversed_current = figures.startup_figures(*startup_waves(final=-10e-6))
    assert "t90_us" not in weak and "t90_us" not in reversed_current
    assert reversed_current["final_ua"] == pytest.approx(-10.0, rel=1e-3)


# hold

def hold_waves(rate_v_per_us=-1.5e-3, bias_high=True):
    time = timeline(40)
    en = pulse(time, 1.0, 15.0)
    after = np.clip(time - 15 * US, 0.0, None) / US
    vpw = 0.2 + rate_v_per_us * after
    bias_ok = pulse(time, 1.2, 15.05) if bias_high else np.zeros_like(time)
    return time, vpw, en, bias_ok


def test_hold_droop_and_longest_hold_start_at_the_falling_edge():
    found = figures.hold_figures(*hold_waves(), VDD)
    assert found["vpw_v"] == pytest.approx(0.2, abs=1e-9)
    assert found["droop_mv"] == pytest.approx(15.0, rel=1e-3)
    assert found["hold_us"] == pytest.approx(20 / 1.5, rel=1e-3)


def test_hold_droop_counts_a_rising_well_too():
    found = figures.hold_figures(*hold_waves(rate_v_per_us=1.5e-3), VDD)
    assert found["droop_mv"] == pytest.approx(15.0, rel=1e-3)


def test_hold_that_never_reaches_20mv_gives_a_lower_bound():
    found = figures.hold_figures(*hold_waves(rate_v_per_us=-0.5e-3), VDD)
    assert "hold_us" not in found
    assert found["hold_beyond_us"] == pytest.approx(25.0, rel=1e-3)


def test_hold_with_a_dead_bias_prints_no_droop():
    assert set(figures.hold_figures(*hold_waves(bias_high=False), VDD)) == {"bias_ok_v"}


# refresh

SETTLED = 0.2
DISTURB = 40e-3
RECOVER_TAU = 0.3 * US


def refresh_waves(dip=10e-3, final=SETTLED, detect_error=2e-3, bias_high=True, overshoot=0.0):
    # wake to 0.2 V, 40 mV drawn out of the held well from 13.5 to 14.5 us, refresh from 17 us
    time = timeline(27)
    en = pulse(time, 1.0, 12.0) + edge(time, 17.0)
    vpw = np.where(time >= 1.5 * US, SETTLED * (1 - np.exp(-(time - 1.5 * US) / TAU)), 0.0)
    vpw -= DISTURB * np.clip((time - 13.5 * US) / US, 0.0, 1.0)
    held = SETTLED - DISTURB
    low = held - dip
    falling = (time >= 17 * US) & (time < 17.2 * US)
    vpw[falling] = held - dip * (time[falling] - 17 * US) / (0.2 * US)
    recover = time >= 17.2 * US
    elapsed = time[recover] - 17.2 * US
    vpw[recover] = final - (final - low) * np.exp(-elapsed / RECOVER_TAU)
    vpw[recover] += overshoot * elapsed / RECOVER_TAU * np.exp(1 - elapsed / RECOVER_TAU)
    detect = np.full_like(time, VDD / 2 + detect_error)
    bias_ok = pulse(time, 1.2, 12.05) + edge(time, 17.1) if bias_high else np.zeros_like(time)
    return time, vpw, en, detect, bias_ok


def test_refresh_dip_and_time_follow_the_second_rising_edge():
    found = figures.refresh_figures(*refresh_waves(), VDD)
    low = SETTLED - DISTURB - 10e-3
    expected = 0.2 + RECOVER_TAU / US * math.log((SETTLED - low) / 5e-3) - 0.0005
    print(f"refresh_us {found['refresh_us']:.4f}, expected {expected:.4f}")
    assert found["held_v"] == pytest.approx(SETTLED - DISTURB, abs=1e-6)
    assert found["dip_mv"] == pytest.approx(10.0, rel=1e-3)
    assert found["refresh_us"] == pytest.approx(expected, abs=0.01)


def test_refresh_disturbance_runs_from_before_the_hold_to_before_the_refresh():
    found = figures.refresh_figures(*refresh_waves(), VDD)
    assert found["settled_v"] == pytest.approx(SETTLED, abs=1e-6)
    assert found["disturb_mv"] == pytest.approx(40.0, abs=1e-3)


def test_refresh_without_a_dip_gives_zero():
    found = figures.refresh_figures(*refresh_waves(dip=-1e-3), VDD)
    assert found["dip_mv"] == 0.0


def test_refresh_peak_is_the_overshoot_not_the_final_well():
    # the overshoot term peaks at 15 mV one time constant into the recovery
    found = figures.refresh_figures(*refresh_waves(dip=0.0, overshoot=0.1), VDD)
    elapsed = np.linspace(0, 10, 100001)
    peak = np.max(SETTLED - DISTURB * np.exp(-elapsed) + 0.1 * elapsed * np.exp(1 - elapsed))
    print(f"vpw_peak_v {found['vpw_peak_v']:.5f}, expected {peak:.5f}")
    assert peak > SETTLED + 0.05
    assert found["vpw_peak_v"] == pytest.approx(peak, abs=1e-4)
    assert found["vpw_v"] == pytest.approx(SETTLED, abs=1e-6)


def test_refresh_that_never_restores_the_well_prints_no_time():
    # the switch stays open, so the well stays where the disturbance left it
    found = figures.refresh_figures(*refresh_waves(dip=0.0, final=SETTLED - DISTURB), VDD)
    assert found["in_control"] == 1
    assert "refresh_us" not in found


@pytest.mark.parametrize("offset_mv, printed", [(4.0, True), (-4.0, True), (6.0, False), (-6.0, False)])
def test_refresh_time_needs_the_well_within_5mv_of_where_it_settled(offset_mv, printed):
    found = figures.refresh_figures(*refresh_waves(final=SETTLED + offset_mv * 1e-3), VDD)
    assert ("refresh_us" in found) == printed


def test_refresh_time_needs_the_loop_in_control():
    found = figures.refresh_figures(*refresh_waves(detect_error=30e-3), VDD)
    assert found["in_control"] == 0
    assert "refresh_us" not in found


def test_refresh_with_a_dead_bias_prints_nothing_of_the_loop():
    assert set(figures.refresh_figures(*refresh_waves(bias_high=False), VDD)) == {"bias_ok_v"}


# supply

def supply_waves(active=150e-6, idle=4e-9, bias_stops=True):
    time = timeline(21)
    en = pulse(time, 1.0, 9.0)
    current = np.where(time < 9.1 * US, active, idle)
    bias_ok = pulse(time, 1.2, 9.05) if bias_stops else edge(time, 1.2)
    return time, current, en, bias_ok


def test_supply_currents_keep_their_sign_and_window():
    found = figures.supply_figures(*supply_waves(), VDD)
    assert found["active_ua"] == pytest.approx(150.0, rel=1e-6)
    assert found["pd_ua"] == pytest.approx(0.004, rel=1e-3)
    reversed_current = figures.supply_figures(*supply_waves(active=-150e-6, idle=-4e-9), VDD)
    assert reversed_current["active_ua"] == pytest.approx(-150.0, rel=1e-6)
    assert reversed_current["pd_ua"] == pytest.approx(-0.004, rel=1e-3)


def windowed_supply_waves():
    # EN rises at 1 us and falls at 9 us, and only the two windows carry the answers
    time = timeline(21)
    en = pulse(time, 1.0, 9.0)
    current = np.select(
        [time < 1 * US, time < 6.9 * US, time < 9.1 * US, time < 18.9 * US, time < 20.1 * US],
        [0.0, 300e-6, 150e-6, 40e-9, 4e-9], 400e-9)
    bias_ok = pulse(time, 1.2, 9.05)
    return time, current, en, bias_ok


def test_supply_windows_sit_before_the_falling_edge_and_10us_after_it():
    found = figures.supply_figures(*windowed_supply_waves(), VDD)
    print(f"active {found['active_ua']:.3f} uA, power-down {found['pd_ua']:.5f} uA")
    assert found["active_ua"] == pytest.approx(150.0, rel=1e-3)
    assert found["pd_ua"] == pytest.approx(0.004, rel=1e-2)


def test_supply_idle_current_needs_the_bias_stopped():
    found = figures.supply_figures(*supply_waves(bias_stops=False), VDD)
    assert "pd_ua" not in found and "active_ua" in found


def test_supply_run_too_short_for_power_down_fails():
    time, current, en, bias_ok = supply_waves()
    short = time < 15 * US
    with pytest.raises(figures.FigureError):
        figures.supply_figures(time[short], current[short], en[short], bias_ok[short], VDD)


# supply step

STEP_DROP = 0.18
DIP_AT, RECOVERY_AT = 12.2, 14.3


def step_supply(time, stop_us=14.01):
    # 0.18 V down from 12 us with 10 ns edges, back from stop_us
    times = [0, 12 * US, 12.01 * US, stop_us * US, (stop_us + 0.01) * US, time[-1]]
    return np.interp(time, times, [VDD, VDD, VDD - STEP_DROP, VDD - STEP_DROP, VDD, VDD])


def bump(time, at_us, height_v, half_width_us=0.2):
    return height_v * np.clip(1 - np.abs(time - at_us * US) / (half_width_us * US), 0.0, None)


def step_waves(bumps=((DIP_AT, -12e-3), (RECOVERY_AT, 7e-3)), stop_us=18.5, detect_error=2e-3,
               bias_high=True, after_v=0.0):
    # wake from 0 V at 1.5 us, settled long before the step, then the bumps and a final shift
    time = timeline(stop_us)
    vpw = np.where(time >= 1.5 * US, WELL * (1 - np.exp(-(time - 1.5 * US) / TAU)), 0.0)
    for at_us, height_v in bumps:
        vpw += bump(time, at_us, height_v)
    vpw += after_v * np.clip((time - 15 * US) / US, 0.0, 1.0)
    supply = step_supply(time)
    detect = np.full_like(time, VDD / 2 + detect_error)
    bias_ok = edge(time, 1.2) if bias_high else np.zeros_like(time)
    return time, vpw, supply, detect, bias_ok


def test_supply_step_prints_the_larger_excursion_with_its_sign():
    # the wake-up from 0 V lies before the step and does not count
    found = figures.supply_step_figures(*step_waves())
    print(f"vpw_step_mv {found['vpw_step_mv']:.4f}, high {found['vpw_step_high_mv']:.4f}, "
          f"low {found['vpw_step_low_mv']:.4f}")
    assert found["in_control"] == 1
    assert found["vpw_v"] == pytest.approx(WELL, abs=1e-8)
    assert found["vpw_step_mv"] == pytest.approx(-12.0, abs=1e-4)
    assert found["vpw_step_high_mv"] == pytest.approx(7.0, abs=1e-4)
    assert found["vpw_step_low_mv"] == pytest.approx(-12.0, abs=1e-4)


def test_supply_step_larger_rise_wins_over_a_smaller_fall():
    found = figures.supply_step_figures(*step_waves(bumps=((DIP_AT, -5e-3), (RECOVERY_AT, 15e-3))))
    assert found["vpw_step_mv"] == pytest.approx(15.0, abs=1e-4)
    assert found["vpw_step_high_mv"] == pytest.approx(15.0, abs=1e-4)
    assert found["vpw_step_low_mv"] == pytest.approx(-5.0, abs=1e-4)


def test_supply_step_keeps_a_fall_only_event_negative():
    found = figures.supply_step_figures(*step_waves(bumps=((DIP_AT, -9e-3),)))
    assert found["vpw_step_mv"] == pytest.approx(-9.0, abs=1e-4)
    assert found["vpw_step_high_mv"] == pytest.approx(0.0, abs=1e-4)


def test_supply_step_keeps_a_rise_that_stays_below_the_reference_negative():
    # the well sits 0.4 mV below its mean at the step and stays at least 1 mV below it afterwards
    time, _, supply, detect, bias_ok = step_waves()
    square = 0.4e-3 * np.sign(np.sin(2 * math.pi * time / (0.2 * US)))
    vpw = np.where(time < 12 * US, WELL + np.where(time >= 8 * US, square, 0.0),
                   WELL - 1e-3 - bump(time, DIP_AT, 9e-3))
    found = figures.supply_step_figures(time, vpw, supply, detect, bias_ok)
    print(f"high {found['vpw_step_high_mv']:.4f} mV, low {found['vpw_step_low_mv']:.4f} mV")
    assert found["vpw_step_high_mv"] == pytest.approx(-0.4, abs=0.02)
    assert found["vpw_step_low_mv"] == pytest.approx(-10.0, abs=0.02)
    assert found["vpw_step_mv"] == pytest.approx(-10.0, abs=0.02)


def test_supply_step_counts_an_excursion_after_the_recovery_edge():
    # the supply is back at 14.015 us and the well peaks 2.5 us later
    found = figures.supply_step_figures(*step_waves(bumps=((DIP_AT, -5e-3), (16.5, 9e-3))))
    assert found["vpw_step_mv"] == pytest.approx(9.0, abs=1e-4)


def test_supply_step_reference_is_the_well_before_the_step():
    # the well ends 3 mV low, which a reference taken after the step would hide
    found = figures.supply_step_figures(*step_waves(after_v=-3e-3))
    assert found["vpw_v"] == pytest.approx(WELL, abs=1e-8)
    assert found["vpw_step_low_mv"] == pytest.approx(-12.0, abs=1e-4)
    assert found["vpw_step_high_mv"] == pytest.approx(7.0, abs=1e-4)


def test_supply_step_reference_is_the_mean_not_the_last_sample():
    # 0.8 mV of square ripple up to the step, so the last sample before it sits 0.4 mV above the mean
    time, vpw, supply, detect, bias_ok = step_waves()
    early = (time >= 8 * US) & (time < 12 * US)
    square = 0.4e-3 * np.sign(np.sin(2 * math.pi * (time + 0.05 * US) / (0.2 * US)))
    vpw = np.where(early, vpw + square, vpw)
    found = figures.supply_step_figures(time, vpw, supply, detect, bias_ok)
    print(f"vpw_v {found['vpw_v']:.6f}, ripple {found['ripple_mv']:.3f} mV")
    assert found["in_control"] == 1
    assert found["vpw_v"] == pytest.approx(WELL, abs=20e-6)
    assert found["vpw_step_low_mv"] == pytest.approx(-12.0, abs=0.02)


def test_supply_step_ignores_a_disturbance_long_before_the_step():
    found = figures.supply_step_figures(*step_waves(bumps=((6.0, -30e-3), (DIP_AT, -12e-3))))
    assert found["vpw_step_mv"] == pytest.approx(-12.0, abs=1e-4)


def test_supply_step_edges_come_from_the_supply_trace():
    # the supply is 1 mV down 10 ns x 1 / 180 after the edge begins
    time, _, supply, _, _ = step_waves()
    before, start, rise = figures.supply_edges(time, supply)
    print(f"start {start / US:.6f} us, recovery {rise / US:.6f} us")
    assert before == pytest.approx(VDD)
    assert start == pytest.approx(12 * US + 10e-9 / 180, abs=1e-13)
    assert rise == pytest.approx(14.015 * US, abs=1e-12)


def test_supply_step_with_a_dead_bias_prints_no_excursion():
    found = figures.supply_step_figures(*step_waves(bias_high=False))
    assert set(found) == {"bias_ok_v"}


def test_supply_step_of_a_dead_generator_prints_no_excursion():
    # the well never leaves 0 V and DETECT idles at VDD/2, which alone would read as regulating
    time, _, supply, _, _ = step_waves()
    dead = figures.supply_step_figures(time, np.zeros_like(time), supply, supply / 2, np.zeros_like(time))
    print(f"dead generator: {dead}")
    assert set(dead) == {"bias_ok_v"}
    assert dead["bias_ok_v"] == pytest.approx(0.0)


def test_supply_step_out_of_control_prints_no_excursion():
    found = figures.supply_step_figures(*step_waves(detect_error=30e-3))
    assert found["in_control"] == 0
    assert not any(name.startswith("vpw_step") for name in found)


def test_supply_step_still_settling_before_the_step_prints_no_excursion():
    # a disturbance inside the 2 us before the step leaves the well out of control
    found = figures.supply_step_figures(*step_waves(bumps=((11.0, -5e-3), (DIP_AT, -12e-3))))
    assert found["in_control"] == 0
    assert "vpw_step_mv" not in found


def test_supply_step_run_too_short_after_recovery_fails():
    with pytest.raises(figures.FigureError):
        figures.supply_step_figures(*step_waves(stop_us=17.5))


def test_supply_step_without_a_step_fails():
    time, vpw, _, detect, bias_ok = step_waves()
    with pytest.raises(figures.FigureError):
        figures.supply_step_figures(time, vpw, np.full_like(time, VDD), detect, bias_ok)
