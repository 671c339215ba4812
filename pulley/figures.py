# Bench figures from ngspice raw files

import argparse
import os
import sys

import numpy as np

from pulley import fit, measure, raw

US = 1e-6

# Regulation and rail windows of the well
RAIL_LOW_V = 0.02
RAIL_HIGH_V = 0.38
RANGE_TOP_V = 0.40
WAKE_BAND_V = 5e-3
CONTROL_WINDOW_S = 2e-6
CONTROL_RIPPLE_V = 1e-3
RESIDUAL_WINDOW_V = 15e-3
NOMINAL_WELL_V = 0.2

# Loop benches
TARGET_BAND_V = 1e-3
CLAMP_BAND_V = 15e-3
WELL_FIT_LAG_DEG = 200
WELL_GUESS_LAG_DEG = 135

# Start-up
SUPPLY_MIN_V = 1.62
SUPPLY_REACH_V = 1e-6
MIRROR_DESIGN_A = 10e-6
FINAL_WINDOW_S = 1e-6

# Hold and supply windows
HOLD_LEAD_S = 10e-9
HOLD_TIME_S = 10e-6
HOLD_DROOP_V = 20e-3
ACTIVE_WINDOW_S = 2e-6
POWERDOWN_AFTER_S = 10e-6
POWERDOWN_WINDOW_S = 1e-6

# Supply step
STEP_MIN_V = 50e-3
STEP_START_V = 1e-3
STEP_LEAD_S = 10e-9
STEP_AFTER_S = 4e-6


class FigureError(Exception):
    pass


def is_high(level, vdd):
    return level > vdd / 2


def rail_ok(vpw, detect, vdd):
    if RAIL_LOW_V <= vpw <= RAIL_HIGH_V:
        return 1
    if RAIL_HIGH_V < vpw <= RANGE_TOP_V:
        return int(detect > vdd / 2)
    if vpw < RAIL_LOW_V:
        return int(detect < vdd / 2)
    return 0


def settled_state(time, vpw, detect, vdd, end=None):
    end = time[-1] if end is None else end
    start = end - CONTROL_WINDOW_S
    ripple = measure.peak_to_peak(time, vpw, start, end)
    well = measure.mean_over(time, vpw, start, end)
    sense = measure.mean_over(time, detect, start, end)
    rail = rail_ok(well, sense, vdd)
    railed = not RAIL_LOW_V <= well <= RAIL_HIGH_V
    regulating = abs(sense - vdd / 2) <= RESIDUAL_WINDOW_V
    steady = ripple < CONTROL_RIPPLE_V
    in_control = int(steady and (regulating or (rail == 1 and railed)))
    return well, sense, ripple, rail, in_control


def wake_figures(time, vpw, en, detect, bias_ok, vdd):
    # a dead bias idles DETECT at VDD/2, so nothing of the loop counts without it
    bias = float(bias_ok[-1])
    if not is_high(bias, vdd):
        return {"bias_ok_v": bias}

    well, sense, ripple, rail, in_control = settled_state(time, vpw, detect, vdd)
    figures = {
        "vpw_v": well,
        "vpw_peak_v": float(vpw.max()),
        "detect_v": sense,
        "detect_error_mv": (sense - vdd / 2) * 1e3,
        "ripple_mv": ripple * 1e3,
        "rail_ok": rail,
        "in_control": in_control,
    }

    # time from the EN midpoint to the last excursion outside the band, for a loop in control only
    if in_control:
        start = measure.crossing_time(time, en, vdd / 2, "rise")
        figures["wake_us"] = measure.settle_time(time, vpw, start, WAKE_BAND_V) / US
    return figures


def balance_figures(pws, detect, ref, vlim, bias_ok, vdd):
    figures = {"vlim_v": float(np.mean(vlim))}
    if not all(is_high(level, vdd) for level in bias_ok):
        figures["bias_ok_v"] = float(np.min(bias_ok))
        return figures

    # slope at the crossing, or at the nominal well where DETECT never meets REF
    error = detect - ref
    slope = np.gradient(detect, pws)
    try:
        balance_point = measure.crossing_time(pws, error, 0.0, "either")
    except measure.NoCrossing:
        balance_point = None
        figures["detect_at_nominal_v"] = measure.value_at(pws, detect, NOMINAL_WELL_V)
    at = NOMINAL_WELL_V if balance_point is None else balance_point
    figures["k_det"] = float(np.interp(at, pws, slope))
    if balance_point is not None:
        figures["pws_v"] = balance_point
    return figures


def loop_figures(frequency, gain, vpw, target, bias_ok, vdd):
    figures = {"loop_vpw_v": vpw}
    if not is_high(bias_ok, vdd):
        figures["bias_ok_v"] = bias_ok
        return figures
    if abs(vpw - target) > TARGET_BAND_V:
        return figures
    margin, crossover = measure.phase_margin(frequency, gain)
    figures.update({"pm_deg": margin, "fc_khz": crossover / 1e3,
                    "dc_gain_db": float(20 * np.log10(abs(gain[0])))})
    figures["well_pole_khz"] = well_pole(frequency, gain) / 1e3
    return figures


def well_band(frequency, gain):
    # The nulling zero and the detector's pole bend the loop gain away from two poles above the
    # well pole, so the fit stops near 200 degrees of lag, which two poles never reach. At 20 pF
    # the well pole sits among those higher poles, so the band also runs to at least three times the
    # frequency of 135 degrees of lag, to keep the pole inside it.
    lag = -np.degrees(np.unwrap(np.angle(gain)))
    past = np.flatnonzero(lag >= WELL_FIT_LAG_DEG)
    if len(past) == 0:
        return len(frequency)
    knee = frequency[np.flatnonzero(lag >= WELL_GUESS_LAG_DEG)[0]]
    return max(past[0] + 1, int(np.searchsorted(frequency, 3 * knee)) + 1)


def well_pole(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    end = well_band(frequency, gain)
    _, _, pole = fit.two_pole(frequency[:end], gain[:end])
    return pole


def limloop_figures(frequency, gain, vpw, vlim, bias_ok, vdd):
    figures = {"limit_vpw_v": vpw}
    if not is_high(bias_ok, vdd):
        figures["bias_ok_v"] = bias_ok
        return figures

    # the limit loop is measured only where the clamp holds the well
    if abs(vpw - vlim) > CLAMP_BAND_V:
        return figures
    margin, crossover = measure.phase_margin(frequency, gain)
    figures.update({"pm_deg": margin, "fc_khz": crossover / 1e3})
    return figures


def startup_figures(time, vdd, current, vpw, bias_ok):
    supply = float(vdd[-1])

    # the crossing of the minimum supply, read from the ramp itself
    level = min(SUPPLY_MIN_V, supply) - SUPPLY_REACH_V
    crossing = measure.crossing_time(time, vdd, level, "rise")
    final = measure.mean_over(time, current, time[-1] - FINAL_WINDOW_S, time[-1])
    figures = {"final_ua": final / 1e-6, "vpw_peak_v": float(vpw.max())}
    if final >= 0.5 * MIRROR_DESIGN_A:
        late = measure.last_time_below(time, current, 0.9 * final, crossing)
        figures["t90_us"] = max(0.0, late - crossing) / US

    # supply at the first rise of bias_ok through half the final supply
    try:
        ready = measure.crossing_time(time, bias_ok, supply / 2, "rise")
    except measure.NoCrossing:
        return figures
    figures["vdd_ok_v"] = measure.value_at(time, vdd, ready)
    return figures


def enable_edges(time, en, vdd):
    rise = measure.crossing_time(time, en, vdd / 2, "rise")
    fall = measure.crossing_time(time, en, vdd / 2, "fall", after=rise)
    return rise, fall


def hold_figures(time, vpw, en, bias_ok, vdd):
    rise, fall = enable_edges(time, en, vdd)
    bias = measure.value_at(time, bias_ok, fall - HOLD_LEAD_S)
    if not is_high(bias, vdd):
        return {"bias_ok_v": bias}

    # droop from just before the falling edge, either way
    before = measure.value_at(time, vpw, fall - HOLD_LEAD_S)
    after = measure.value_at(time, vpw, fall + HOLD_TIME_S)
    droop = abs(after - before)
    figures = {"vpw_v": before, "droop_mv": droop * 1e3,
               "droop_rate_mv_per_us": droop * 1e3 / (HOLD_TIME_S / US)}

    # the longest hold, to 20 mV of droop
    moved = np.abs(vpw - before) - HOLD_DROOP_V
    try:
        reached = measure.crossing_time(time, moved, 0.0, "rise", after=fall)
        figures["hold_us"] = (reached - fall) / US
    except measure.NoCrossing:
        figures["hold_beyond_us"] = (time[-1] - fall) / US
    return figures


def refresh_timing(time, vpw, en, bias_ok, vdd):
    rise, fall = enable_edges(time, en, vdd)
    again = measure.crossing_time(time, en, vdd / 2, "rise", after=fall)
    before = measure.value_at(time, bias_ok, fall - HOLD_LEAD_S)
    if not (is_high(before, vdd) and is_high(bias_ok[-1], vdd)):
        return {"bias_ok_v": min(before, float(bias_ok[-1]))}

    # dip below the held well once EN rises again, and the time to the final band
    held = measure.value_at(time, vpw, again - HOLD_LEAD_S)
    after = time >= again
    dip = max(0.0, held - float(vpw[after].min()))
    return {"held_v": held, "dip_mv": dip * 1e3,
            "refresh_us": measure.settle_time(time, vpw, again, WAKE_BAND_V) / US,
            "vpw_peak_v": float(vpw.max())}


def refresh_figures(time, vpw, en, detect, bias_ok, vdd):
    figures = refresh_timing(time, vpw, en, bias_ok, vdd)
    if "held_v" not in figures:
        return figures
    refresh = figures.pop("refresh_us")

    # disturbance over the hold, from the settled well to the held one
    rise, fall = enable_edges(time, en, vdd)
    settled = measure.value_at(time, vpw, fall - HOLD_LEAD_S)
    well, _, _, _, in_control = settled_state(time, vpw, detect, vdd)
    figures.update({"settled_v": settled, "disturb_mv": (settled - figures["held_v"]) * 1e3,
                    "vpw_v": well, "in_control": in_control})

    # a refresh counts only if it brings the well back to where it was settled
    if in_control and abs(well - settled) <= WAKE_BAND_V:
        figures["refresh_us"] = refresh
    return figures


def supply_figures(time, current, en, bias_ok, vdd):
    rise, fall = enable_edges(time, en, vdd)
    if time[-1] - fall < POWERDOWN_AFTER_S + POWERDOWN_WINDOW_S:
        raise FigureError("the run ends before the power-down window")
    start = fall + POWERDOWN_AFTER_S
    figures = {}

    # active current only with the bias running, idle current only with it stopped
    if is_high(measure.value_at(time, bias_ok, fall - HOLD_LEAD_S), vdd):
        active = measure.mean_over(time, current, fall - ACTIVE_WINDOW_S, fall - HOLD_LEAD_S)
        figures["active_ua"] = active / 1e-6
    if not is_high(measure.value_at(time, bias_ok, start), vdd):
        idle = measure.mean_over(time, current, start, start + POWERDOWN_WINDOW_S)
        figures["pd_ua"] = idle / 1e-6
    return figures


def supply_edges(time, supply):
    # where the supply leaves its first level, and the midpoint of its recovery
    before, low = float(supply[0]), float(supply.min())
    if before - low < STEP_MIN_V:
        raise FigureError(f"the supply falls {(before - low) * 1e3:.3g} mV, too little for a step")
    start = measure.crossing_time(time, supply, before - STEP_START_V, "fall")
    try:
        rise = measure.crossing_time(time, supply, (before + low) / 2, "rise", after=start)
    except measure.NoCrossing:
        raise FigureError("the supply never recovers from the step") from None
    return before, start, rise


def supply_step_figures(time, vpw, supply, detect, bias_ok):
    vdd, start, rise = supply_edges(time, supply)
    if time[-1] - rise < STEP_AFTER_S:
        raise FigureError("the run ends too soon after the supply recovers")
    ready = start - STEP_LEAD_S
    bias = measure.value_at(time, bias_ok, ready)
    if not is_high(bias, vdd):
        return {"bias_ok_v": bias}

    # settled well over the window that ends just before the falling edge
    well, sense, ripple, rail, in_control = settled_state(time, vpw, detect, vdd, end=ready)
    figures = {"vpw_v": well, "detect_error_mv": (sense - vdd / 2) * 1e3,
               "ripple_mv": ripple * 1e3, "in_control": in_control}
    if not in_control:
        return figures

    # largest rise and fall from the settled well, to the end of the run
    moved = vpw[time >= ready] - well
    high, low = float(moved.max()), float(moved.min())
    larger = high if abs(high) >= abs(low) else low
    figures.update({"vpw_step_mv": larger * 1e3, "vpw_step_high_mv": high * 1e3,
                    "vpw_step_low_mv": low * 1e3})
    return figures


# Raw-file readers

def _read(folder, name):
    return raw.read(os.path.join(folder, f"{name}.raw"))


def _supply(plot):
    return float(plot.trace("v(vdd)").real[-1])


def wake(folder):
    plot = _read(folder, "wake")
    return wake_figures(plot.axis, plot.trace("v(vpw)").real, plot.trace("v(en)").real,
                        plot.trace("v(xdut.xcore.detect)").real, plot.trace("v(xdut.xcore.bias_ok)").real,
                        _supply(plot))


def balance(folder):
    plot = _read(folder, "balance")
    return balance_figures(plot.axis, plot.trace("v(detect)").real, plot.trace("v(ref)").real,
                           plot.trace("v(vlim)").real, plot.trace("v(bias_ok)").real,
                           _supply(plot))


def _loop_gain(folder, name, inject, back="v(vpw)"):
    plot = _read(folder, name)
    return plot.axis, -plot.trace(back) / plot.trace(inject), _read(folder, f"{name}_op")


def loop(folder):
    frequency, gain, point = _loop_gain(folder, "loop", "v(pws)")
    return loop_figures(frequency, gain, point.value("v(vpw)"), point.value("v(target)"),
                        point.value("v(xmain.bias_ok)"), point.value("v(vdd)"))


def limloop(folder):
    # the limit stage senses the op-amp's output, so the loop returns there
    frequency, gain, point = _loop_gain(folder, "limloop", "v(lims)", "v(out)")
    return limloop_figures(frequency, gain, point.value("v(vpw)"), point.value("v(xlimit.vlim)"),
                           point.value("v(xlimit.bias_ok)"), point.value("v(vdd)"))


def startup(folder):
    plot = _read(folder, "startup")

    # the bench mirror's current leaves the sense source's positive node
    current = -plot.trace("i(vsense)").real
    return startup_figures(plot.axis, plot.trace("v(vdd)").real, current, plot.trace("v(vpw)").real,
                           plot.trace("v(xdut.xcore.bias_ok)").real)


def hold(folder):
    plot = _read(folder, "hold")
    return hold_figures(plot.axis, plot.trace("v(vpw)").real, plot.trace("v(en)").real,
                        plot.trace("v(xdut.xcore.bias_ok)").real, _supply(plot))


def refresh(folder):
    plot = _read(folder, "refresh")
    return refresh_figures(plot.axis, plot.trace("v(vpw)").real, plot.trace("v(en)").real,
                           plot.trace("v(xdut.xcore.detect)").real, plot.trace("v(xdut.xcore.bias_ok)").real,
                           _supply(plot))


def supply(folder):
    plot = _read(folder, "supply")

    # the generator's current leaves the supply source's positive node
    current = -plot.trace("i(vdd)").real
    return supply_figures(plot.axis, current, plot.trace("v(en)").real,
                          plot.trace("v(xdut.xcore.bias_ok)").real, _supply(plot))


def supply_step(folder):
    plot = _read(folder, "supply_step")
    return supply_step_figures(plot.axis, plot.trace("v(vpw)").real, plot.trace("v(vdd)").real,
                               plot.trace("v(xdut.xcore.detect)").real,
                               plot.trace("v(xdut.xcore.bias_ok)").real)


BENCHES = {"wake": wake, "balance": balance, "loop": loop, "limloop": limloop,
           "startup": startup, "hold": hold, "refresh": refresh, "supply": supply,
           "supply_step": supply_step}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a bench's figures from its raw file.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    try:
        figures = BENCHES[args.bench](args.folder)
    except (raw.RawError, measure.MeasureError, fit.FitError, FigureError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
