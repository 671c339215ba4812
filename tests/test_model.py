# Loop model fitting tests with known answers

import math

import numpy as np
import pytest

from pulley import model
from pulley.fit import FitError
from pulley.measure import MeasureError

US = 1e-6


# Wake-up error

def test_error_is_signed_against_the_core():
    assert model.wake_error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.wake_error_pct(1.8, 2.0) == pytest.approx(-10.0)


def test_error_is_taken_against_one_microsecond_below_it():
    # a core wake-up of 0.5 us is compared against 1 us, not against itself
    assert model.wake_error_pct(0.7, 0.5) == pytest.approx(20.0)
    assert model.wake_error_pct(0.3, 0.5) == pytest.approx(-20.0)


def test_error_of_a_model_twice_as_slow():
    assert model.wake_error_pct(4.0, 2.0) == pytest.approx(100.0)


# Detector curve

def test_detector_balance_and_falling_slope_return():
    pws = np.linspace(0.0, 0.45, 91)
    detect = 0.9 - 0.6 * (pws - 0.21)
    curve = model.detector_curve(pws, detect, 0.9)
    assert curve["pws_v"] == pytest.approx(0.21, abs=1e-6)
    assert curve["k_det"] == pytest.approx(-0.6, rel=1e-6)
    assert curve["det_000"] == pytest.approx(0.126, abs=1e-9)
    assert curve["det_450"] == pytest.approx(-0.144, abs=1e-9)


def test_detector_slope_keeps_a_rising_sign():
    pws = np.linspace(0.0, 0.45, 91)
    curve = model.detector_curve(pws, 0.9 + 0.3 * (pws - 0.1), 0.9)
    assert curve["k_det"] == pytest.approx(0.3, rel=1e-6)
    assert curve["pws_v"] == pytest.approx(0.1, abs=1e-6)


def test_railed_detector_has_its_table_but_no_balance():
    pws = np.linspace(0.0, 0.45, 91)
    curve = model.detector_curve(pws, 0.4 - 0.5 * pws, 0.9)
    assert "pws_v" not in curve and "k_det" not in curve
    assert curve["det_200"] == pytest.approx(-0.6, abs=1e-9)


def test_detector_sweep_short_of_the_table_fails():
    pws = np.linspace(0.0, 0.3, 61)
    with pytest.raises(model.ModelError):
        model.detector_curve(pws, 0.9 - pws, 0.9)


def test_detector_sweep_with_nan_fails():
    pws = np.linspace(0.0, 0.45, 91)
    detect = 0.9 - pws
    detect[10] = np.nan
    with pytest.raises(model.ModelError):
        model.detector_curve(pws, detect, 0.9)


# Output slope

def test_rate_of_a_known_ramp():
    time = np.linspace(0.0, 2 * US, 2001)
    out = 0.2 + 0.5e6 * np.clip(time - 0.5 * US, 0.0, None)
    assert model.rate(time, out, 0.21, 0.29) == pytest.approx(0.5e6, rel=1e-3)


def test_rate_needs_both_levels():
    time = np.linspace(0.0, 2 * US, 2001)
    out = 0.2 + 0.02e6 * time
    with pytest.raises(MeasureError):
        model.rate(time, out, 0.21, 0.29)


# First stage and clamp

def test_limit_is_linear_small_and_bounded_large():
    assert model.limit(0.01) == pytest.approx(0.01, rel=1e-6)
    assert model.limit(-0.01) == pytest.approx(-0.01, rel=1e-6)
    assert model.limit(100.0) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("value", [-0.9, -0.3, 0.2, 0.75])
def test_inverse_limit_undoes_the_limit(value):
    assert model.limit(model.inverse_limit(value)) == pytest.approx(value, rel=1e-9)


def test_inverse_limit_outside_the_range_fails():
    with pytest.raises(model.ModelError):
        model.inverse_limit(1.0)


# Output sink

def test_sink_plateau_and_knee_return():
    vout = np.linspace(0.0, 0.6, 601)
    current = 90e-6 * np.tanh(vout / 0.07)
    sink = model.sink_curve(vout, current)
    assert sink["isink"] == pytest.approx(90e-6, rel=1e-3)
    assert sink["vdsat"] == pytest.approx(0.07, rel=1e-2)


def test_sink_with_its_sign_reversed_fails():
    vout = np.linspace(0.0, 0.6, 601)
    with pytest.raises(model.ModelError):
        model.sink_curve(vout, -90e-6 * np.tanh(vout / 0.07))


# Parameters

def fits(r_out=800.0, pole=4e6, r_on=80.0, unity=0.36e6, a0=4000.0):
    sequence = {"t_bias": 0.15, "t_run": 0.86, "t_close": 0.88, "v_kick": 3e-3, "tau_det": 0.2e-6}
    detector = {"ref": 0.9} | {f"det_{step * 50:03d}": 0.1 - 0.01 * step for step in range(10)}
    gain = {"a0": a0, "unity_hz": unity, "offset_v": 1e-3}
    output = {"r_out": r_out, "well_pole_hz": pole}
    steps = {"itail": 9e-6, "vclamp": 0.38, "g_lim": 1e-3, "tau_lim": 20e-9}
    sink = {"isink": 90e-6, "vdsat": 0.065}
    hold = {"r_on": r_on, "i_hold": 1e-12, "v_hold": 0.05}
    preset = {"v_preset": 0.014, "k_preset": 0.03}
    return (sequence, detector, gain, output, steps, sink, hold, preset)


def test_output_transconductance_excludes_the_switch():
    values = model.parameters(fits(r_out=800.0, r_on=80.0), 1.8)
    assert values["gm6"] == pytest.approx(1 / 720.0)


def test_first_stage_transconductance_from_the_unity_gain_frequency():
    values = model.parameters(fits(unity=0.36e6), 1.8)
    assert values["gm1"] == pytest.approx(2 * math.pi * 0.36e6 * 10e-12)


def test_kick_charge_from_the_well_capacitance():
    # 800 Ohm and 4 MHz give 49.7 pF, and 3 mV of it at 1.8 V
    well = 1 / (2 * math.pi * 800.0 * 4e6)
    values = model.parameters(fits(), 1.8)
    assert values["c_kick"] == pytest.approx(3e-3 * well / 1.8)


def test_stage_resistances_give_back_the_gain():
    values = model.parameters(fits(a0=4000.0), 1.8)
    assert values["gm1"] * values["r1"] * values["gm6"] * values["r6"] == pytest.approx(4000.0)


def test_model_card_lists_every_parameter():
    card = model.model_card({"t_run": 0.86, "k_preset": -0.03})
    assert card == ".model pulley_bias_fit pulley_bias_va t_run=0.86 k_preset=-0.03"


# Hold leakage

def test_diode_leakage_returns_its_slope_and_scale():
    current = lambda v: 2e-12 * math.expm1(v / 0.04)
    leak = model.leakage_curve((0.2, current(0.2)), (0.35, current(0.35)))
    assert leak["v_hold"] == pytest.approx(0.04, rel=1e-4)
    assert leak["i_hold"] == pytest.approx(2e-12, rel=1e-3)


def test_linear_leakage_keeps_its_conductance():
    leak = model.leakage_curve((0.2, 2e-9), (0.35, 3.5e-9))
    assert leak["i_hold"] / leak["v_hold"] == pytest.approx(1e-8, rel=1e-9)


def test_leakage_out_of_the_well_in_either_order_fails():
    with pytest.raises(model.ModelError):
        model.leakage_curve((0.2, -1e-9), (0.35, -2e-9))
    with pytest.raises(model.ModelError):
        model.leakage_curve((0.2, 2e-9), (0.35, 1e-9))


# Bias check

class Trace:
    def __init__(self, kind, bias, supply=1.8):
        self.kind = kind
        self.waves = {"v(bias_ok)": np.asarray(bias, dtype=float),
                      "v(vdd)": np.full(len(bias), supply)}

    def trace(self, name):
        return self.waves[name]


def test_running_bias_passes_and_a_dead_one_fails():
    model.require_bias(Trace("op", [1.79]), "op")
    with pytest.raises(model.ModelError):
        model.require_bias(Trace("op", [0.2]), "op")


def test_sweep_needs_the_bias_at_every_point():
    with pytest.raises(model.ModelError):
        model.require_bias(Trace("dc", [1.8, 1.8, 0.3, 1.8]), "dc")


def test_transient_is_judged_at_its_end_not_its_start():
    model.require_bias(Trace("tran", [0.0, 0.5, 1.8]), "tran")
    with pytest.raises(model.ModelError):
        model.require_bias(Trace("tran", [1.8, 1.8, 0.0]), "tran")
