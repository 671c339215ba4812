# Bench figures from ngspice raw files

import argparse
import os
import sys

import numpy as np

from pulley import measure, raw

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

# Start-up ramp, as the startup bench drives it
RAMP_START_S = 1e-6
RAMP_TIME_S = 10e-6
SUPPLY_MIN_V = 1.62
MIRROR_DESIGN_A = 10e-6

# Hold and supply windows
HOLD_LEAD_S = 10e-9
HOLD_TIME_S = 10e-6
ACTIVE_WINDOW_S = 2e-6
POWERDOWN_AFTER_S = 10e-6
POWERDOWN_WINDOW_S = 1e-6


class FigureError(Exception):
    pass


def rail_ok(vpw, detect, vdd):
    if RAIL_LOW_V <= vpw <= RAIL_HIGH_V:
        return 1
    if RAIL_HIGH_V < vpw <= RANGE_TOP_V:
        return int(detect > vdd / 2)
    if vpw < RAIL_LOW_V:
        return int(detect < vdd / 2)
    return 0


def settled_state(time, vpw, detect, vdd):
    end = time[-1]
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


def wake(folder):
    plot = raw.read(os.path.join(folder, "wake.raw"))
    time = plot.axis
    vpw = plot.trace("v(vpw)").real
    en = plot.trace("v(en)").real
    detect = plot.trace("v(xdut.xcore.detect)").real
    vdd = float(plot.trace("v(vdd)").real[-1])

    # time from the EN midpoint to the last excursion outside the band
    start = measure.crossing_time(time, en, vdd / 2, "rise")
    settle = measure.settle_time(time, vpw, start, WAKE_BAND_V)
    well, sense, ripple, rail, in_control = settled_state(time, vpw, detect, vdd)
    return {
        "wake_us": settle / US,
        "vpw_v": well,
        "vpw_peak_v": float(vpw.max()),
        "detect_v": sense,
        "detect_error_mv": (sense - vdd / 2) * 1e3,
        "ripple_mv": ripple * 1e3,
        "rail_ok": rail,
        "in_control": in_control,
    }


def balance(folder):
    plot = raw.read(os.path.join(folder, "balance.raw"))
    pws = plot.axis
    detect = plot.trace("v(xdut.detect)").real
    ref = plot.trace("v(xdut.ref)").real
    vlim = plot.trace("v(xdut.vlim)").real
    figures = {"vlim_v": float(np.mean(vlim))}

    # slope at the crossing, or at the nominal well where DETECT never meets REF
    error = detect - ref
    slope = np.gradient(detect, pws)
    try:
        balance_point = measure.crossing_time(pws, error, 0.0, "either")
    except measure.MeasureError:
        balance_point = None
        figures["detect_at_nominal_v"] = measure.value_at(pws, detect, NOMINAL_WELL_V)
    at = NOMINAL_WELL_V if balance_point is None else balance_point
    figures["k_det"] = float(np.interp(at, pws, slope))
    if balance_point is not None:
        figures["pws_v"] = balance_point
    return figures


def loop_gain(folder, name, inject):
    plot = raw.read(os.path.join(folder, f"{name}.raw"))
    frequency = plot.axis
    gain = -plot.trace("v(vpw)") / plot.trace(inject)
    margin, crossover = measure.phase_margin(frequency, gain)
    return plot, {"pm_deg": margin, "fc_khz": crossover / 1e3,
                  "dc_gain_db": float(20 * np.log10(abs(gain[0])))}


def loop(folder):
    plot, figures = loop_gain(folder, "loop", "v(pws)")
    sense = plot.trace("v(xmain.detect)") / plot.trace("v(pws)")
    figures["k_det"] = float(sense[0].real)
    return figures


def limloop(folder):
    return loop_gain(folder, "limloop", "v(lims)")[1]


def startup(folder):
    plot = raw.read(os.path.join(folder, "startup.raw"))
    time = plot.axis
    vdd = plot.trace("v(vdd)").real
    current = np.abs(plot.trace("i(vsense)").real)
    vpw = plot.trace("v(vpw)").real
    supply = float(vdd[-1])

    # crossing of the minimum supply, from the ramp's own definition
    crossing = RAMP_START_S + RAMP_TIME_S * min(1.0, SUPPLY_MIN_V / supply)
    final = measure.mean_over(time, current, time[-1] - 1e-6, time[-1])
    figures = {"final_ua": final / 1e-6, "vpw_peak_v": float(vpw.max())}
    if final >= 0.5 * MIRROR_DESIGN_A:
        late = measure.last_time_below(time, current, 0.9 * final, crossing)
        figures["t90_us"] = max(0.0, late - crossing) / US
    return figures


def enable_run(folder, name):
    plot = raw.read(os.path.join(folder, f"{name}.raw"))
    time = plot.axis
    vpw = plot.trace("v(vpw)").real
    en = plot.trace("v(en)").real
    vdd = float(plot.trace("v(vdd)").real[-1])
    rise = measure.crossing_time(time, en, vdd / 2, "rise")
    fall = measure.crossing_time(time, en, vdd / 2, "fall", after=rise)
    return time, vpw, en, vdd, fall


def hold(folder):
    time, vpw, en, vdd, fall = enable_run(folder, "hold")
    before = measure.value_at(time, vpw, fall - HOLD_LEAD_S)
    after = measure.value_at(time, vpw, fall + HOLD_TIME_S)
    droop = abs(after - before)
    return {"vpw_v": before, "droop_mv": droop * 1e3,
            "droop_rate_mv_per_us": droop * 1e3 / (HOLD_TIME_S / US)}


def refresh(folder):
    time, vpw, en, vdd, fall = enable_run(folder, "refresh")
    again = measure.crossing_time(time, en, vdd / 2, "rise", after=fall)
    held = measure.value_at(time, vpw, again - HOLD_LEAD_S)
    after = time >= again
    dip = max(0.0, held - float(vpw[after].min()))
    return {"held_v": held, "dip_mv": dip * 1e3,
            "refresh_us": measure.settle_time(time, vpw, again, WAKE_BAND_V) / US,
            "vpw_peak_v": float(vpw.max())}


def supply(folder):
    plot = raw.read(os.path.join(folder, "supply.raw"))
    time = plot.axis
    current = -plot.trace("i(vdd)").real
    en = plot.trace("v(en)").real
    vdd = float(plot.trace("v(vdd)").real[-1])
    fall = measure.crossing_time(time, en, vdd / 2, "fall")
    active = measure.mean_over(time, current, fall - ACTIVE_WINDOW_S, fall - HOLD_LEAD_S)
    if time[-1] - fall < POWERDOWN_AFTER_S + POWERDOWN_WINDOW_S:
        raise FigureError("the run ends before the power-down window")
    start = fall + POWERDOWN_AFTER_S
    idle = measure.mean_over(time, current, start, start + POWERDOWN_WINDOW_S)
    return {"active_ua": abs(active) / 1e-6, "pd_ua": abs(idle) / 1e-6}


BENCHES = {"wake": wake, "balance": balance, "loop": loop, "limloop": limloop,
           "startup": startup, "hold": hold, "refresh": refresh, "supply": supply}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a bench's figures from its raw file.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    try:
        figures = BENCHES[args.bench](args.folder)
    except (raw.RawError, measure.MeasureError, FigureError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
