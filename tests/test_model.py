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


# Output source

def source_sweep():
    # a 52 uA plateau that sags by 10 uA per volt of OUT and falls off towards VDD
    vout = np.linspace(0.0, 0.6, 121)
    return vout, (52e-6 - 10e-6 * (vout - 0.2)) * (1 - np.exp(-(1.8 - vout) / 0.1))


def test_source_plateau_is_taken_at_the_nominal_well():
    found = model.source_curve(*source_sweep())
    assert found["i_max"] == pytest.approx(52e-6, rel=1e-4)


def test_source_follows_a_halved_plateau():
    vout, current = source_sweep()
    assert model.source_curve(vout, current / 2)["i_max"] == pytest.approx(26e-6, rel=1e-4)


def test_source_with_its_sign_reversed_fails():
    vout, current = source_sweep()
    with pytest.raises(model.ModelError):
        model.source_curve(vout, -current)


def test_source_sweep_that_stops_short_of_the_well_fails():
    # interpolation would return the end point of the sweep as the plateau
    vout = np.linspace(0.0, 0.15, 31)
    with pytest.raises(model.ModelError):
        model.source_curve(vout, np.full_like(vout, 52e-6))
    vout = np.linspace(0.25, 0.6, 71)
    with pytest.raises(model.ModelError):
        model.source_curve(vout, np.full_like(vout, 52e-6))


# Parameters

def fits(r_out=800.0, pole=4e6, r_on=80.0, unity=0.36e6, a0=4000.0):
    sequence = {"t_bias": 0.15, "t_run": 0.86, "t_close": 0.88, "v_kick": 3e-3, "tau_det": 0.2e-6}
    detector = {"ref": 0.9} | {f"det_{step * 50:03d}": 0.1 - 0.01 * step for step in range(10)}
    gain = {"a0": a0, "unity_hz": unity, "offset_v": 1e-3}
    output = {"r_out": r_out, "well_pole_hz": pole}
    steps = {"itail": 9e-6, "vclamp": 0.38, "g_lim": 1e-3, "tau_lim": 20e-9}
    source = {"i_max": 52e-6}
    hold = {"r_on": r_on, "i_hold": 1e-12, "v_hold": 0.05}
    preset = {"v_preset": 0.014, "k_preset": 0.03}
    return (sequence, detector, gain, output, steps, source, hold, preset)


def test_output_transconductance_excludes_the_switch():
    values = model.parameters(fits(r_out=800.0, r_on=80.0), 1.8)
    assert values["gm6"] == pytest.approx(1 / 720.0)


def test_first_stage_transconductance_from_the_unity_gain_frequency():
    values = model.parameters(fits(unity=0.36e6), 1.8)
    assert values["gm1"] == pytest.approx(2 * math.pi * 0.36e6 * model.MILLER_F)


def test_kick_charge_from_the_well_capacitance():
    # 800 Ohm and 4 MHz give 49.7 pF, and 3 mV of it at 1.8 V
    well = 1 / (2 * math.pi * 800.0 * 4e6)
    values = model.parameters(fits(), 1.8)
    assert values["c_kick"] == pytest.approx(3e-3 * well / 1.8)


def test_stage_resistances_give_back_the_gain():
    values = model.parameters(fits(a0=4000.0), 1.8)
    assert values["gm1"] * values["r1"] * values["gm6"] * values["r6"] == pytest.approx(4000.0)


def test_source_cap_goes_to_the_card_as_fitted():
    assert model.parameters(fits(), 1.8)["i_max"] == pytest.approx(52e-6)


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


# Fit steps on synthetic block waveforms

VDD = 1.8


class Block:
    def __init__(self, kind, axis, waves):
        self.kind = kind
        self.axis = np.asarray(axis)
        self.waves = {name: np.asarray(wave) for name, wave in waves.items()}

    def trace(self, name):
        return self.waves[name].copy()

    def value(self, name):
        return self.waves[name][0].item()


@pytest.fixture
def blocks(monkeypatch):
    # serve the fits from memory in place of raw files
    served = {}
    monkeypatch.setattr(model, "read", lambda folder, name, plot=None: served[name])
    return served


def transient(time, out, vpw=None):
    running = np.full_like(time, VDD)
    return Block("tran", time, {"v(out)": out, "v(vpw)": out if vpw is None else vpw,
                                "v(bias_ok)": running, "v(vdd)": running})


def edge(time, rise_us, fall_us=None):
    high = np.clip((time - rise_us * US) / 1e-9, 0.0, 1.0)
    if fall_us is not None:
        high *= 1.0 - np.clip((time - fall_us * US) / 1e-9, 0.0, 1.0)
    return VDD * high


def test_sequence_times_kick_and_detector_start(blocks):
    # EN at 1 us; bias_ok, run and the switch 0.15, 0.86 and 0.88 us later; all fall at 6 us
    time = np.arange(0.0, 8 * US, 2e-9)
    vpw = 5e-3 * np.clip((time - 1 * US) / US, 0.0, None)
    detect = np.where(time < 1.15 * US, VDD / 2,
                      VDD / 2 + 0.05 * (1 - np.exp(-(time - 1.15 * US) / (0.1 * US))))
    blocks["sequence"] = Block("tran", time, {
        "v(en)": edge(time, 1.0, 6.0), "v(bias_ok)": edge(time, 1.15, 6.1),
        "v(run)": edge(time, 1.86, 6.2), "v(hold_g)": edge(time, 1.88, 6.0),
        "v(vpw)": vpw, "v(detect)": detect})
    found = model.fit_sequence("folder", VDD)
    print(found)
    assert found["t_bias"] == pytest.approx(0.15, abs=1e-3)
    assert found["t_run"] == pytest.approx(0.86, abs=1e-3)
    assert found["t_close"] == pytest.approx(0.88, abs=1e-3)

    # the well 20 ns before run, on a ramp of 5 mV/us from EN, to within the 2 ns sampling
    assert found["v_kick"] == pytest.approx(5e-3 * 0.84, abs=1e-5)

    # DETECT has all but settled by the close, so the fitted pole is the one drawn
    assert found["tau_det"] == pytest.approx(0.1e-6, rel=0.02)


def test_sequence_with_a_detector_already_there_gets_the_floor(blocks):
    time = np.arange(0.0, 8 * US, 2e-9)
    blocks["sequence"] = Block("tran", time, {
        "v(en)": edge(time, 1.0), "v(bias_ok)": edge(time, 1.15), "v(run)": edge(time, 1.86),
        "v(hold_g)": edge(time, 1.88), "v(vpw)": np.zeros_like(time),
        "v(detect)": np.full_like(time, VDD / 2 + 2e-3)})
    assert model.fit_sequence("folder", VDD)["tau_det"] == pytest.approx(10e-9)


# A clamp at 0.38 V with 1 mS, a 9 uA tail into the Miller capacitor and gm1 at a 0.36 MHz crossover
ITAIL = 9e-6
SLEW = ITAIL / model.MILLER_F
GM1 = 2 * math.pi * 0.36e6 * model.MILLER_F
VCLAMP = 0.38
G_LIM = 1e-3
OVERSHOOT = 18e-3


def clamp_level(step):
    return VCLAMP + GM1 * step / G_LIM


def slewing(time, level, slope, overshoot=0.0):
    # OUT from 0.2 V at 0.5 us at a fixed slope up to its level plus the overshoot, then back
    top = level + overshoot
    reach = 0.5 * US + (top - 0.2) / slope
    out = np.clip(0.2 + slope * (time - 0.5 * US), 0.2, top)
    after = time > reach
    out[after] = level + overshoot * np.exp(-(time[after] - reach) / (0.5 * US))
    return out


def steps(blocks, itail=ITAIL):
    time = np.arange(0.0, 8 * US, 2e-9)
    blocks["step_large"] = transient(time, slewing(time, clamp_level(0.6), itail / model.MILLER_F, OVERSHOOT))
    blocks["step_clamp"] = transient(time, slewing(time, clamp_level(0.2), itail / model.MILLER_F))
    blocks["step_linear"] = transient(time, slewing(time, 0.3, 0.3e6))
    return model.fit_steps("folder", GM1)


def test_step_fits_give_back_the_tail_and_the_clamp(blocks):
    found = steps(blocks)
    print(found)
    assert found["slew_v_per_us"] == pytest.approx(SLEW * US, rel=1e-3)
    assert found["itail"] == pytest.approx(ITAIL, rel=1e-3)
    assert found["linear_v_per_us"] == pytest.approx(0.3, rel=1e-3)
    assert found["g_lim"] == pytest.approx(G_LIM, rel=1e-3)
    assert found["vclamp"] == pytest.approx(VCLAMP, abs=1e-5)
    assert found["tau_lim"] == pytest.approx(OVERSHOOT / SLEW + 1e-9, rel=1e-2)


def test_step_fits_follow_a_doubled_tail(blocks):
    found = steps(blocks, itail=2 * ITAIL)
    assert found["itail"] == pytest.approx(2 * ITAIL, rel=1e-3)
    assert found["tau_lim"] == pytest.approx(OVERSHOOT / (2 * SLEW) + 1e-9, rel=1e-2)


def test_small_step_short_of_the_upper_level_prints_no_linear_rate(blocks):
    time = np.arange(0.0, 8 * US, 2e-9)
    blocks["step_large"] = transient(time, slewing(time, clamp_level(0.6), SLEW, OVERSHOOT))
    blocks["step_clamp"] = transient(time, slewing(time, clamp_level(0.2), SLEW))
    blocks["step_linear"] = transient(time, slewing(time, 0.254, 0.05e6))
    found = model.fit_steps("folder", GM1)
    assert "linear_v_per_us" not in found
    assert found["itail"] == pytest.approx(ITAIL, rel=1e-3)
    assert found["vclamp"] == pytest.approx(VCLAMP, abs=1e-5)


def test_clamp_level_falling_with_the_step_fails(blocks):
    time = np.arange(0.0, 8 * US, 2e-9)
    blocks["step_large"] = transient(time, slewing(time, 0.37, SLEW))
    blocks["step_clamp"] = transient(time, slewing(time, 0.39, SLEW))
    blocks["step_linear"] = transient(time, slewing(time, 0.3, 0.3e6))
    with pytest.raises(model.ModelError):
        model.fit_steps("folder", GM1)


def test_output_fit_returns_the_resistance_and_the_well_pole(blocks):
    frequency = np.logspace(3, 9, 241)
    impedance = 800.0 / (1 + 1j * frequency / 4e6)

    # below the band a slow op-amp pole would bend the curve, and the fit must leave it out
    impedance = impedance * np.where(frequency < 50e3, 3.0, 1.0)
    blocks["output"] = Block("ac", frequency, {"v(vpw)": impedance})
    found = model.fit_output("folder")
    assert found["r_out"] == pytest.approx(800.0, rel=1e-3)
    assert found["well_pole_hz"] == pytest.approx(4e6, rel=1e-3)


def test_preset_fit_is_taken_on_out_minus_the_well_within_its_span(blocks):
    error = np.round(np.arange(-0.3, 0.5 + 1e-9, 0.01), 6)

    # OUT leads the 4 mV well by 14 mV plus 0.03 of the error, and saturates past 0.3 V
    vpw = np.full_like(error, 0.004)
    out = vpw + 0.014 + 0.03 * np.clip(error, -0.3, 0.3)
    running = np.full_like(error, VDD)
    blocks["preset"] = Block("dc", error, {"v(out)": out, "v(vpw)": vpw, "v(bias_ok)": running,
                                           "v(vdd)": running})
    found = model.fit_preset("folder")
    assert found["v_preset"] == pytest.approx(0.014, abs=1e-6)
    assert found["k_preset"] == pytest.approx(0.03, rel=1e-4)


def test_source_fit_reads_the_current_into_the_held_output(blocks):
    vout, current = source_sweep()
    running = np.full_like(vout, VDD)
    blocks["source"] = Block("dc", vout, {"i(vout)": current, "v(bias_ok)": running, "v(vdd)": running})
    assert model.fit_source("folder")["i_max"] == pytest.approx(52e-6, rel=1e-4)


# Settled-well error

def wake_record(final, excursion=0.0):
    # well settles by 5 us, with an excursion to the given height from 20 to 21 us
    time = np.arange(0.0, 25 * US, 5e-9)
    vpw = final * (1 - np.exp(-np.clip(time - 1 * US, 0.0, None) / (0.5 * US)))
    vpw = vpw + np.where((time > 20 * US) & (time < 21 * US), excursion, 0.0)
    return Block("tran", time, {"v(vpw)": vpw})


def test_settled_error_is_model_minus_core_over_the_last_2us(blocks):
    blocks["model_wake"] = wake_record(0.212, excursion=0.05)
    blocks["core_wake"] = wake_record(0.205)
    model_v = model.settled_well("folder", "model_wake")
    core_v = model.settled_well("folder", "core_wake")
    assert model_v == pytest.approx(0.212, abs=1e-6)
    assert model.settled_error_mv(model_v, core_v) == pytest.approx(7.0, abs=1e-3)
    assert model.settled_error_mv(core_v, model_v) == pytest.approx(-7.0, abs=1e-3)


# Block decks run side by side

def test_side_by_side_decks_all_run_and_the_first_failure_in_list_order_is_raised(monkeypatch):
    ran = []

    def fake_run_deck(folder, name, text):
        ran.append(name)
        if name in ("second", "fourth"):
            raise model.ModelError(f"ngspice failed on {name}")

    monkeypatch.setattr(model, "run_deck", fake_run_deck)
    with pytest.raises(model.ModelError, match="second"):
        model.run_decks("folder", [("first", ""), ("second", ""), ("third", ""), ("fourth", "")])
    assert sorted(ran) == ["first", "fourth", "second", "third"]


def test_side_by_side_decks_pass_when_every_deck_runs(monkeypatch):
    ran = []
    monkeypatch.setattr(model, "run_deck", lambda folder, name, text: ran.append((folder, name, text)))
    model.run_decks("folder", [("a", "deck a"), ("b", "deck b")])
    assert sorted(ran) == [("folder", "a", "deck a"), ("folder", "b", "deck b")]
