# Long record tests on waveforms with known answers

import math

import numpy as np
import pytest

from pulley import records
from pulley.measure import MeasureError

VDD = 1.98
US = 1e-6
STEP = 5e-9
SETTLED = 0.2
DIP_V = 4e-3
DIP_S = 0.5 * US
TAU = 0.2 * US


def timeline(stop_s):
    return np.arange(0.0, stop_s + STEP / 2, STEP)


def enable(time, edges):
    en = np.zeros_like(time)
    for at, high in edges:
        ramp = np.clip((time - at) / 1e-9, 0.0, 1.0)
        en = np.where(time >= at, VDD * ramp if high else VDD * (1.0 - ramp), en)
    return en


def duty_wave(holds_us, rates_mv_per_us, refresh_us=5.0):
    """EN and a well that droops linearly in each hold, dips DIP_V after EN rises, then recovers."""
    edges = [(1 * US, True), (11 * US, False)]
    at = 11 * US
    for hold in holds_us:
        at += hold * US
        edges.append((at, True))
        at += refresh_us * US
        edges.append((at, False))
    time = timeline(at + 2 * US)
    vpw = np.clip((time - 1 * US) / US, 0.0, 1.0) * SETTLED
    for (fall, _), (rise, _), (end, _), rate in zip(edges[1::2], edges[2::2], edges[3::2], rates_mv_per_us):
        before = SETTLED - rate * 1e-3 * (rise - fall) / US
        low = before - DIP_V
        hold = (time > fall) & (time <= rise)
        vpw[hold] = SETTLED - rate * 1e-3 * (time[hold] - fall) / US
        dip = (time > rise) & (time <= rise + DIP_S)
        vpw[dip] = before - DIP_V * (time[dip] - rise) / DIP_S
        back = (time > rise + DIP_S) & (time <= end)
        vpw[back] = SETTLED - (SETTLED - low) * np.exp(-(time[back] - rise - DIP_S) / TAU)
    return time, vpw, enable(time, edges), VDD


def recovery_us(rate, hold_us):
    # from EN to within 5 mV of the settled well, through the dip and the exponential
    error = rate * 1e-3 * hold_us + DIP_V
    return (DIP_S + TAU * math.log(error / 5e-3)) / US


# EN waveform

def test_enable_wave_puts_a_1ns_edge_at_each_change():
    points = records.enable_wave([(1e-6, True), (11e-6, False)])
    assert points == ["0 0", "1e-06 0", "1.001e-06 {vdd}", "1.1e-05 {vdd}", "1.1001e-05 0"]


def test_duty_edges_double_only_the_chosen_hold():
    edges = records.duty_edges(2e-6, 1, 3)
    times = [at for at, _ in edges]
    highs = [high for _, high in edges]
    assert highs == [True, False] * 4
    holds = [rise - fall for fall, rise in zip(times[1::2], times[2::2])]
    assert holds == pytest.approx([2e-6, 4e-6, 2e-6])
    refreshes = [fall - rise for rise, fall in zip(times[2::2], times[3::2])]
    assert refreshes == pytest.approx([records.REFRESH_S] * 3)
    with pytest.raises(records.RecordError):
        records.duty_edges(2e-6, 3, 3)


def test_cycle_count_fills_the_record():
    hold = 16.4e-6
    cycles = records.cycle_count(hold)
    used = records.WAKE_START_S + records.WAKE_LENGTH_S + cycles * (hold + records.REFRESH_S) + hold
    assert used <= records.DUTY_LENGTH_S < used + 2 * (hold + records.REFRESH_S)
    with pytest.raises(records.RecordError):
        records.cycle_count(400e-6)


def test_duty_hold_is_a_fraction_of_the_longest_hold_on_the_grid():
    assert records.duty_hold(20.61) == pytest.approx(16.4e-6)
    assert records.duty_hold(0.26) == pytest.approx(0.2e-6)
    for bad in (0.0, -5.0, float("nan"), 0.1):
        with pytest.raises(records.RecordError):
            records.duty_hold(bad)


# Longest hold

def hold_wave(rate_mv_per_us, stop_us=40.0):
    time = timeline(stop_us * US)
    en = enable(time, [(1 * US, True), (11 * US, False)])
    vpw = np.where(time > 11 * US, SETTLED + rate_mv_per_us * 1e-3 * (time - 11 * US) / US, SETTLED)
    return time, vpw, en, VDD


@pytest.mark.parametrize("rate", [-2.0, 2.0])
def test_longest_hold_runs_from_the_falling_edge_to_20mv_either_way(rate):
    hold_us, reached = records.longest_hold(*hold_wave(rate))
    assert reached
    assert hold_us == pytest.approx(10.0, abs=0.01)


def test_longest_hold_beyond_the_run_gives_the_run_length():
    hold_us, reached = records.longest_hold(*hold_wave(-0.5))
    assert not reached
    assert hold_us == pytest.approx(29.0, abs=0.01)


def test_longest_hold_needs_a_falling_edge():
    time, vpw, en, vdd = hold_wave(-2.0)
    with pytest.raises(MeasureError):
        records.longest_hold(time, vpw, np.full_like(time, VDD), vdd)


# Duty cycle

def test_cycle_figures_give_each_hold_and_refresh():
    holds = [6.0, 12.0, 6.0]
    rates = [1.0, 1.0, 2.0]
    settled, cycles = records.cycle_figures(*duty_wave(holds, rates))
    assert settled == pytest.approx(SETTLED, abs=1e-6)
    assert [cycle["cycle"] for cycle in cycles] == [1, 2, 3]
    for cycle, hold, rate in zip(cycles, holds, rates):
        droop = rate * 1e-3 * (hold - records.LEAD_S / US)
        assert cycle["hold_us"] == pytest.approx(hold, abs=1e-3)
        assert cycle["before_v"] == pytest.approx(SETTLED - droop, abs=1e-5)
        assert cycle["droop_mv"] == pytest.approx(droop * 1e3, abs=0.02)
        assert cycle["dip_mv"] == pytest.approx(DIP_V * 1e3 + rate * 1e-2, abs=0.05)
        assert cycle["refresh_us"] == pytest.approx(recovery_us(rate, hold), abs=0.02)
        assert cycle["excursion_mv"] == pytest.approx(rate * hold + DIP_V * 1e3, abs=0.05)


def test_cycle_figures_need_en_to_rise_again():
    time, vpw, en, vdd = hold_wave(-1.0)
    with pytest.raises(records.RecordError):
        records.cycle_figures(time, vpw, en, vdd)


def test_cycle_figures_refuse_garbled_traces():
    time, vpw, en, vdd = duty_wave([6.0], [1.0])
    broken = vpw.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        records.cycle_figures(time, broken, en, vdd)
    with pytest.raises(MeasureError):
        records.cycle_figures(time, vpw[:-3], en, vdd)


@pytest.mark.parametrize("rates", [[1.0, 3.0, 2.0, 1.0], [2.0, 1.0, 3.0, 1.0]])
def test_summary_takes_the_worst_regular_cycle_and_sets_the_long_one_apart(rates):
    holds = [6.0, 6.0, 6.0, 12.0]
    _, cycles = records.cycle_figures(*duty_wave(holds, rates))
    worst, regular, long = records.summary(cycles, 6e-6)
    assert [cycle["cycle"] for cycle in regular] == [1, 2, 3]
    assert [cycle["cycle"] for cycle in long] == [4]
    assert worst["droop_mv"] == pytest.approx(3.0 * (6.0 - 0.01), abs=0.02)
    assert worst["excursion_mv"] == pytest.approx(18.0 + DIP_V * 1e3, abs=0.05)
    assert worst["lowest_v"] == pytest.approx(SETTLED - 3e-3 * 5.99, abs=1e-5)
    assert worst["highest_v"] == pytest.approx(SETTLED - 1e-3 * 5.99, abs=1e-5)
    assert worst["refresh_us"] == pytest.approx(recovery_us(3.0, 6.0), abs=0.02)


def test_summary_needs_a_regular_cycle():
    _, cycles = records.cycle_figures(*duty_wave([12.0], [1.0]))
    with pytest.raises(records.RecordError):
        records.summary(cycles, 6e-6)


# Tables and fits

def test_hold_cell_bounds_a_hold_beyond_the_run():
    assert records.hold_cell(20.614, True) == "20.6"
    assert records.hold_cell(999.9995, False) == "more than 1000"


def test_fit_names_and_cards(tmp_path):
    condition = records.Condition("fs", 1.98, 85)
    assert records.fit_name(condition) == "fit_fs_1.98V_85C"
    folder = tmp_path / records.fit_name(condition)
    with pytest.raises(records.RecordError):
        records.card_folder(folder)
    card = folder / "spec" / "model" / "fs_temp_85.0_vdd_1.98"
    card.mkdir(parents=True)
    (card / "pulley_bias_fit.spice").write_text(".model pulley_bias_fit pulley_bias_va\n")
    assert records.card_folder(folder) == card


@pytest.mark.parametrize("rate, up", [(2.0, True), (-2.0, False)])
def test_rises_reads_the_direction_at_the_end_of_the_hold(rate, up):
    time, vpw, en, vdd = hold_wave(rate)
    assert records.rises(time, vpw, 11 * US, 10.0, SETTLED) is up


def test_rises_needs_the_hold_inside_the_data():
    time, vpw, en, vdd = hold_wave(2.0)
    with pytest.raises(MeasureError):
        records.rises(time, vpw, 11 * US, 100.0, SETTLED)
