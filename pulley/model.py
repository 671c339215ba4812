# Loop model parameters from block simulations, and the model's wake-up against the core's

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pulley import fit, measure, raw

US = 1e-6
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "model", "pulley_bias.osdi")

# Design values the fit does not move
MILLER_F = 14e-12
WELL_LOAD_F = 50e-12

# Block simulation set-up
SWEEP_TOP_V = 0.45
DETECTOR_POINTS_V = [0.05 * step for step in range(10)]
LINEAR_STEP_V = 0.02
LARGE_STEP_V = 0.6
CLAMP_STEP_V = 0.2
NOMINAL_WELL_V = 0.2
SLEW_FROM_V = 0.21
SLEW_TO_V = 0.29
SOURCE_PLATEAU_V = 0.2
WAKE_BAND_V = 5e-3
OUTPUT_BAND_HZ = 50e3
PRESET_SPAN_V = 0.3
LEAK_WELLS_V = (0.2, 0.35)
LINEAR_LEAK_V = 10.0

# Block simulations that do not depend on each other run side by side, each ngspice on one
# thread, at most this many at once
PARALLEL_DECKS = 4

# The error is taken against at least 1 us, where the core's well barely moves
ERROR_FLOOR_S = 1e-6
SETTLED_WINDOW_S = 2e-6


class ModelError(Exception):
    pass


# Model figures

def wake_error_pct(model_us, core_us):
    reference = max(core_us, ERROR_FLOOR_S / US)
    return 100.0 * (model_us - core_us) / reference


def settled_error_mv(model_v, core_v):
    return (model_v - core_v) * 1e3


def detector_curve(pws, detect, ref):
    pws = np.asarray(pws, dtype=float)
    error = np.asarray(detect, dtype=float) - ref
    if len(pws) < 10 or not np.all(np.isfinite(error)):
        raise ModelError("the detector sweep is too short or holds NaN")
    if pws[0] > 0 or pws[-1] < DETECTOR_POINTS_V[-1]:
        raise ModelError("the detector sweep does not cover the model's points")
    figures = {f"det_{round(point * 1e3):03d}": float(np.interp(point, pws, error))
               for point in DETECTOR_POINTS_V}

    # balance and slope where DETECT meets REF
    try:
        balance = measure.crossing_time(pws, error, 0.0, "either")
        figures["pws_v"] = balance
        figures["k_det"] = fit.slope(pws, error, balance)
    except measure.NoCrossing:
        pass
    return figures


def is_high(level, vdd):
    return level > vdd / 2


def require_bias(plot, what, node="v(bias_ok)"):
    # a dead bias leaves every block idle, and a fit of it would look plausible
    bias = plot.trace(node).real
    supply = plot.trace("v(vdd)").real
    if plot.kind == "tran":
        bias, supply = bias[-1:], supply[-1:]
    if not all(is_high(level, vdd) for level, vdd in zip(bias, supply)):
        raise ModelError(f"the bias is not running in {what}")


def rate(time, out, low, high):
    start = measure.crossing_time(time, out, low, "either")
    end = measure.crossing_time(time, out, high, "either", after=start)
    if end <= start:
        raise ModelError("the output does not pass both slope levels in order")
    return (high - low) / (end - start)


def source_curve(vout, current):
    vout = np.asarray(vout, dtype=float)
    current = np.asarray(current, dtype=float)
    if not vout[0] <= SOURCE_PLATEAU_V <= vout[-1]:
        raise ModelError(f"the source sweep from {vout[0]:g} to {vout[-1]:g} V misses {SOURCE_PLATEAU_V} V")

    # plateau of the source, with the sink off
    plateau = float(np.interp(SOURCE_PLATEAU_V, vout, current))
    if plateau <= 0:
        raise ModelError(f"the output source delivers {plateau:g} A at {SOURCE_PLATEAU_V} V")
    return {"i_max": plateau}


# Decks

def _source_lines(names):
    lines = []
    for name, level in names:
        value = "{vdd}" if level else "0"
        lines += [f"v{name} {name}_src 0 {value}", f"r{name} {name}_src {name} 100", f"c{name} {name} 0 5f"]
    return "\n".join(lines)


def _header(paths):
    return "\n".join(f".include {path}" for path in paths)


def _control(save, body, osdi=False):
    lines = [".control"]
    if osdi:
        lines.append(f"pre_osdi {OSDI}")
    lines += ["set num_threads=1", f"save {save}", body, ".endc", ".end"]
    return "\n".join(lines)


RUNNING = [("en", 1), ("en_b", 0), ("on", 1), ("on_b", 0), ("run", 1), ("run_b", 0),
           ("preset", 0), ("preset_b", 1), ("hold_g", 1)]


def sequence_deck(includes):
    return "\n".join([
        "pulley-bias model fit, detector and sequence",
        includes,
        "vdd vdd 0 {vdd}",
        "vdda vdda 0 {vdd}",
        "ven en_src 0 pulse(0 {vdd} 1u 1n 1n 40u 80u)",
        "ren en_src en 100",
        "cen en 0 5f",
        "* blocks as pb_core wires them, loop open at the detector well",
        "xctl vdd 0 en bias_ok nbias block_en block_en_b on on_b preset preset_b run run_b hold_g pb_ctl",
        "xbias vdd 0 block_en block_en_b nbias pbias bias_ok pb_bias",
        "xvlim vdd 0 block_en block_en_b pbias vlim pb_vlim",
        "xref vdd 0 block_en block_en_b ref pb_ref",
        "xdet vdd 0 block_en block_en_b nbias vpw detect pb_det",
        "* op-amp and hold switch as the load of the sequence, inputs at the reference",
        "xota vdd 0 on on_b preset preset_b run run_b nbias pbias ref ref vlim out out vpw pb_ota",
        "xhold vdd 0 hold_g out vpw pb_hold",
        "xarray vdda 0 vpw pb_array",
        f"cwell vpw 0 {WELL_LOAD_F}",
        ".ic v(vpw)=0",
        _control("v(vdd) v(en) v(detect) v(ref) v(vlim) v(bias_ok) v(run) v(hold_g) v(out) v(vpw)",
                 "tran 2n 8u 0 5n\nwrite sequence.raw"),
    ])


def detector_deck_dc(includes):
    return "\n".join([
        "pulley-bias model fit, detector balance",
        includes,
        "vdd vdd 0 {vdd}",
        _source_lines([("en", 1)]),
        "xctl vdd 0 en bias_ok nbias block_en block_en_b on on_b preset preset_b run run_b hold_g pb_ctl",
        "xbias vdd 0 block_en block_en_b nbias pbias bias_ok pb_bias",
        "xvlim vdd 0 block_en block_en_b pbias vlim pb_vlim",
        "xref vdd 0 block_en block_en_b ref pb_ref",
        "xdet vdd 0 block_en block_en_b nbias pws detect pb_det",
        "vpws pws 0 0.2",
        "* op-amp parked, loading DETECT with its input only",
        "xota vdd 0 0 vdd 0 vdd 0 vdd nbias pbias detect ref vlim out 0 0 pb_ota",
        _control("v(pws) v(detect) v(ref) v(vlim) v(bias_ok) v(vdd)",
                 "dc vpws 0 %g 0.01\nwrite detector.raw" % SWEEP_TOP_V),
    ])


def _opamp_common(includes, controls=None):
    return "\n".join([
        includes,
        "vdd vdd 0 {vdd}",
        "vdda vdda 0 {vdd}",
        _source_lines(controls or RUNNING),
        "xbias vdd 0 en en_b nbias pbias bias_ok pb_bias",
        "xvlim vdd 0 en en_b pbias vlim pb_vlim",
        "vref inn 0 {vdd/2}",
    ])


def gain_deck(includes, well):
    return "\n".join([
        "pulley-bias model fit, op-amp gain into the well",
        _opamp_common(includes),
        "* servo holds OUT at the well's operating point at DC only",
        f"bservo servo 0 v = v(inn) + 0.05 * tanh(2e4 * ({well} - v(out)))",
        "lbreak servo inp 1meg",
        "cinject inp inject 1",
        "vinject inject 0 0 ac 1",
        "xota vdd 0 on on_b preset preset_b run run_b nbias pbias inp inn vlim out out vpw pb_ota",
        "xhold vdd 0 hold_g out vpw pb_hold",
        "xarray vdda 0 vpw pb_array",
        f"cwell vpw 0 {WELL_LOAD_F}",
        _control("v(out) v(inp) v(inn) v(bias_ok) v(vdd)",
                 "op\nwrite gain_op.raw\nac dec 40 1 100meg\nwrite gain.raw"),
    ])


PRESET = [("en", 1), ("en_b", 0), ("on", 1), ("on_b", 0), ("run", 0), ("run_b", 1),
          ("preset", 1), ("preset_b", 0), ("hold_g", 0)]


def preset_deck(includes):
    return "\n".join([
        "pulley-bias model fit, op-amp preset",
        _opamp_common(includes, PRESET),
        "vinp inp inn 0",
        "* the held well sits just above VSS, as after the detector's start",
        "vwell vpw 0 0.004",
        "xota vdd 0 on on_b preset preset_b run run_b nbias pbias inp inn vlim out out vpw pb_ota",
        "xhold vdd 0 hold_g out vpw pb_hold",
        _control("v(out) v(vpw) v(inp) v(inn) v(bias_ok) v(vdd)", "dc vinp -0.3 0.5 0.01\nwrite preset.raw"),
    ])


def output_deck(includes, well):
    return "\n".join([
        "pulley-bias model fit, op-amp output impedance at the well",
        _opamp_common(includes),
        "* servo holds OUT at the well's operating point at DC, inputs quiet in AC",
        f"bservo servo 0 v = v(inn) + 0.05 * tanh(2e4 * ({well} - v(out)))",
        "lbreak servo inp 1meg",
        "cquiet inp 0 1",
        "iinject 0 vpw dc 0 ac 1",
        "xota vdd 0 on on_b preset preset_b run run_b nbias pbias inp inn vlim out out vpw pb_ota",
        "xhold vdd 0 hold_g out vpw pb_hold",
        "xarray vdda 0 vpw pb_array",
        f"cwell vpw 0 {WELL_LOAD_F}",
        _control("v(vpw) v(out)", "ac dec 40 1k 1g\nwrite output.raw"),
    ])


def step_deck(includes, name, offset, step):
    return "\n".join([
        f"pulley-bias model fit, op-amp step of {step:g} V",
        _opamp_common(includes),
        "* input at the servo's offset, so that OUT starts at the nominal well, then stepped",
        f"vinp inp inn pwl(0 {offset:.12g} 0.5u {offset:.12g} {0.5e-6 + 1e-9} {offset + step:.12g})",
        "xota vdd 0 on on_b preset preset_b run run_b nbias pbias inp inn vlim out out vpw pb_ota",
        "xhold vdd 0 hold_g out vpw pb_hold",
        "xarray vdda 0 vpw pb_array",
        f"cwell vpw 0 {WELL_LOAD_F}",
        _control("v(out) v(vpw) v(inp) v(inn) v(bias_ok) v(vdd)",
                 f"tran 2n 8u 0 5n\nwrite {name}.raw"),
    ])


def source_deck(includes):
    return "\n".join([
        "pulley-bias model fit, output source",
        _opamp_common(includes),
        "* input far high so that the sink is off and the source at its cap, OUT swept",
        "vinp inp inn 0.3",
        "xota vdd 0 on on_b preset preset_b run run_b nbias pbias inp inn vlim out out out pb_ota",
        "vout out 0 0.2",
        _control("v(out) i(vout) v(bias_ok) v(vdd)", "dc vout 0 0.6 0.005\nwrite source.raw"),
    ])


def hold_deck(includes):
    closed = [("hold_g", 1)]
    opened = [("hold_h", 0), ("off", 0), ("off_b", 1)]
    lines = [
        "pulley-bias model fit, hold switch and well leakage",
        includes,
        "vdd vdd 0 {vdd}",
        _source_lines(closed + opened),
        "* closed switch, 1 mV across it",
        "xon vdd 0 hold_g out_on vpw_on pb_hold",
        "vouton out_on 0 0.2",
        "vvpwon vpw_on 0 0.201",
    ]

    # open switch and powered-down detector, whose well is the array's, at two well voltages
    for index, level in enumerate(LEAK_WELLS_V):
        lines += [f"* leakage at a {level:g} V well",
                  f"xoff{index} vdd 0 hold_h 0 well{index} pb_hold",
                  f"xdet{index} vdd 0 off off_b 0 well{index} detect{index} pb_det",
                  f"vwell{index} well{index} 0 {level}"]
    saves = " ".join(f"i(vwell{index})" for index in range(len(LEAK_WELLS_V)))
    lines.append(_control(f"i(vvpwon) {saves}", "op\nwrite hold.raw"))
    return "\n".join(lines)


def leakage_curve(low, high):
    # i = i_hold (exp(v / v_hold) - 1) through the two wells' currents
    (v1, i1), (v2, i2) = low, high
    if not (0 < v1 < v2 and 0 < i1 < i2):
        raise ModelError(f"the well leaks {i1:g} A at {v1:g} V and {i2:g} A at {v2:g} V, not a rising diode")
    ratio = i2 / i1
    if ratio <= v2 / v1:
        return {"i_hold": i1 / v1 * LINEAR_LEAK_V, "v_hold": LINEAR_LEAK_V}
    low_v, high_v = 1e-3, LINEAR_LEAK_V
    for _ in range(100):
        middle = 0.5 * (low_v + high_v)
        if math.expm1(v2 / middle) / math.expm1(v1 / middle) > ratio:
            low_v = middle
        else:
            high_v = middle
    v_hold = 0.5 * (low_v + high_v)
    return {"i_hold": i1 / math.expm1(v1 / v_hold), "v_hold": v_hold}


def wake_deck(includes, model):
    with open(os.path.join(ROOT, "benches", "wake.sp")) as handle:
        lines = handle.read().splitlines()

    # the testbench's own lines, with its includes and saves replaced
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    name = "model_wake" if model else "core_wake"
    out = []
    for line in body:
        low = line.strip().lower()
        if low.startswith("save "):
            line = "save v(vdd) v(vpw) v(en)" if model else "save v(vdd) v(vpw) v(en) v(xdut.xcore.bias_ok)"
        elif low.startswith("write "):
            line = f"write {name}.raw"
        elif low == ".control" and model:
            out.append(line)
            line = f"pre_osdi {OSDI}"
        out.append(line)
    return "\n".join([f"pulley-bias wake-up, {'model' if model else 'core'}", includes] + out)


# Runs

def run_deck(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text + "\n")
    print(f"model: running {name}", file=sys.stderr, flush=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {name} (exit {result.returncode}), see {name}.log")


def run_decks(folder, decks):
    """Run (name, text) decks side by side; the first failure in list order is raised."""
    with ThreadPoolExecutor(max_workers=PARALLEL_DECKS) as pool:
        runs = [pool.submit(run_deck, folder, name, text) for name, text in decks]
        errors = [run.exception() for run in runs]
    for error in errors:
        if error is not None:
            raise error


def read(folder, name, plot=None):
    return raw.read(os.path.join(folder, f"{name}.raw"), plot)


def fit_sequence(folder, vdd):
    plot = read(folder, "sequence")
    time = plot.axis
    half = vdd / 2
    en = measure.crossing_time(time, plot.trace("v(en)").real, half, "rise")
    bias = measure.crossing_time(time, plot.trace("v(bias_ok)").real, half, "rise", after=en)
    run = measure.crossing_time(time, plot.trace("v(run)").real, half, "rise", after=en)
    close = measure.crossing_time(time, plot.trace("v(hold_g)").real, half, "rise", after=en)

    # the well's own rise before the switch closes
    well = measure.value_at(time, plot.trace("v(vpw)").real, run - 20e-9)

    # detector start, as a pole from mid-supply that settles within the band when this one does
    detect = plot.trace("v(detect)").real
    early = time < close
    final = measure.value_at(time, detect, close)
    settle = measure.settle_time(time[early], detect[early], bias, WAKE_BAND_V, final)
    distance = abs(final - half)
    tau = settle / math.log(distance / WAKE_BAND_V) if distance > 2 * WAKE_BAND_V else 10e-9
    tau = max(tau, 10e-9)
    return {"t_bias": (bias - en) / US, "t_run": (run - en) / US, "t_close": (close - en) / US,
            "v_kick": well, "tau_det": tau}


def fit_detector(folder):
    plot = read(folder, "detector")
    ref = float(np.mean(plot.trace("v(ref)").real))
    figures = detector_curve(plot.axis, plot.trace("v(detect)").real, ref)
    figures["ref"] = ref
    figures["vlim"] = float(np.mean(plot.trace("v(vlim)").real))
    return figures


def fit_gain(folder):
    point = read(folder, "gain_op")
    require_bias(point, "the gain deck")
    plot = read(folder, "gain")
    frequency = plot.axis.real
    gain = plot.trace("v(out)") / plot.trace("v(inp)")
    unity = measure.crossing_time(frequency, np.abs(gain), 1.0, "fall")
    return {"a0": float(gain[0].real), "unity_hz": unity,
            "offset_v": point.value("v(inp)") - point.value("v(inn)")}


def fit_preset(folder):
    point = read(folder, "preset")
    require_bias(point, "the preset deck")
    error = point.axis
    lead = point.trace("v(out)").real - point.trace("v(vpw)").real
    near = np.abs(error) <= PRESET_SPAN_V
    if near.sum() < 5:
        raise ModelError("too few preset points")
    slope, offset = np.polyfit(error[near], lead[near], 1)
    return {"v_preset": float(offset), "k_preset": float(slope)}


def fit_output(folder):
    plot = read(folder, "output")
    frequency = plot.axis.real
    band = frequency >= OUTPUT_BAND_HZ

    # a 1 A test current, so the well's voltage is the impedance
    resistance, pole = fit.one_pole(frequency[band], plot.trace("v(vpw)")[band])
    return {"r_out": resistance, "well_pole_hz": pole}


def limit(x):
    return x / (1.0 + x ** 4) ** 0.25


def inverse_limit(u):
    if not -1 < u < 1:
        raise ModelError(f"{u:g} is outside the first stage's range")
    return u / (1.0 - u ** 4) ** 0.25


def steps_current(step, gm1, itail):
    return itail * limit(gm1 * step / itail)


def fit_steps(folder, gm1):
    for name in ("step_linear", "step_large", "step_clamp"):
        require_bias(read(folder, name), f"the {name} deck")
    plot = read(folder, "step_large")
    slew = rate(plot.axis, plot.trace("v(out)").real, SLEW_FROM_V, SLEW_TO_V)
    itail = slew * MILLER_F
    figures = {"slew_v_per_us": slew * US, "itail": itail}

    # the small step's rate is printed only, and only where OUT passes both levels: at fs, 1.98 V
    # and 85 C the limit stage already steers at 0.25 V and the small step stops short of 0.29 V
    plot = read(folder, "step_linear")
    linear = plot.trace("v(out)").real
    if linear.max() > SLEW_TO_V:
        figures["linear_v_per_us"] = rate(plot.axis, linear, SLEW_FROM_V, SLEW_TO_V) * US
    else:
        print(f"model: the {LINEAR_STEP_V:g} V step leaves OUT at {linear.max():.3f} V, short of "
              f"{SLEW_TO_V:g} V, so no linear rate is printed", file=sys.stderr)

    # clamp level at two input steps
    levels = {}
    for name in ("step_clamp", "step_large"):
        plot = read(folder, name)
        time = plot.axis
        levels[name] = measure.mean_over(time, plot.trace("v(out)").real, time[-1] - 1e-6, time[-1])
    # clamp transconductance and level, against the first stage's current at each step
    first = [steps_current(step, gm1, itail) for step in (CLAMP_STEP_V, LARGE_STEP_V)]
    rise = levels["step_large"] - levels["step_clamp"]
    if rise <= 0:
        raise ModelError(f"the clamp level falls by {-rise:g} V as the input step grows")
    spread = inverse_limit(first[1] / itail) - inverse_limit(first[0] / itail)
    figures["g_lim"] = itail * spread / rise
    figures["vclamp"] = levels["step_clamp"] - itail * inverse_limit(first[0] / itail) / figures["g_lim"]

    # clamp lag, as the time OUT slews on past its final level
    plot = read(folder, "step_large")
    overshoot = float(plot.trace("v(out)").real.max()) - levels["step_large"]
    figures["tau_lim"] = max(overshoot, 0.0) / slew + 1e-9
    return figures


def fit_source(folder):
    plot = read(folder, "source")
    require_bias(plot, "the source deck")

    # the source drives its current into the voltage source's positive node
    return source_curve(plot.axis, plot.trace("i(vout)").real)


def fit_hold(folder):
    point = read(folder, "hold")

    # each source's current flows into its positive node, so the well's current leaves it
    closed = -point.value("i(vvpwon)")
    if closed <= 0:
        raise ModelError(f"the closed switch carries {closed:g} A with 1 mV across it")
    leaks = [(level, -point.value(f"i(vwell{index})")) for index, level in enumerate(LEAK_WELLS_V)]
    figures = leakage_curve(*leaks)
    figures["r_on"] = 1e-3 / closed
    return figures


def parameters(fits, vdd):
    sequence, detector, gain, output, steps, source, hold, preset = fits

    # the well's capacitance from the output pole
    well = 1.0 / (2 * math.pi * output["r_out"] * output["well_pole_hz"])

    # Miller op-amp from its unity-gain frequency, slew rate and output resistance
    gm1 = 2 * math.pi * gain["unity_hz"] * MILLER_F
    gm6 = 1.0 / (output["r_out"] - hold["r_on"])
    stage = math.sqrt(abs(gain["a0"]) / (gm1 * gm6))
    return {
        "t_bias": sequence["t_bias"], "t_run": sequence["t_run"], "t_close": sequence["t_close"],
        "ref": detector["ref"], "tau_det": sequence["tau_det"],
        "gm1": gm1, "itail": steps["itail"], "cc": MILLER_F, "r1": stage, "r6": stage,
        "gm6": gm6, "i_max": source["i_max"],
        "v_offset": gain["offset_v"], "v_preset": preset["v_preset"], "k_preset": preset["k_preset"], "vclamp": steps["vclamp"], "g_lim": steps["g_lim"],
        "tau_lim": steps["tau_lim"], "r_on": hold["r_on"], "i_hold": hold["i_hold"], "v_hold": hold["v_hold"],
        "c_kick": sequence["v_kick"] * well / vdd,
    } | {name: value for name, value in detector.items() if name.startswith("det_")}


def model_card(values):
    text = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    return f".model pulley_bias_fit pulley_bias_va {text}"


def wake_us(folder, name, vdd, bias=None):
    plot = read(folder, name)
    if bias:
        require_bias(plot, name, bias)
    time = plot.axis
    start = measure.crossing_time(time, plot.trace("v(en)").real, vdd / 2, "rise")
    return measure.settle_time(time, plot.trace("v(vpw)").real, start, WAKE_BAND_V) / US


def settled_well(folder, name):
    plot = read(folder, name)
    time = plot.axis
    return measure.mean_over(time, plot.trace("v(vpw)").real, time[-1] - SETTLED_WINDOW_S, time[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the loop model at this corner and compare its wake-up.")
    parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 1
    if not os.path.exists(OSDI):
        print(f"model: {OSDI} is missing, run make model", file=sys.stderr)
        return 1

    bench = os.path.join(ROOT, "benches")
    blocks = _header([header, netlist])
    array = _header([header, netlist, os.path.join(bench, "pb_bitcell.spice"), os.path.join(bench, "pb_array.spice")])
    core = _header([header, netlist, os.path.join(ROOT, "cells", "pb_core.spice"),
                    os.path.join(ROOT, "cells", "pulley_bias.spice"),
                    os.path.join(bench, "pb_bitcell.spice"), os.path.join(bench, "pb_array.spice")])
    try:
        # block simulations; the core's wake-up needs no fit, so it runs beside them
        run_decks(folder, [("sequence", sequence_deck(array)), ("detector", detector_deck_dc(blocks)),
                           ("gain", gain_deck(array, NOMINAL_WELL_V)), ("output", output_deck(array, NOMINAL_WELL_V)),
                           ("source", source_deck(blocks)), ("hold", hold_deck(blocks)),
                           ("preset", preset_deck(blocks)), ("core_wake", wake_deck(core, False))])
        sequence = fit_sequence(folder, vdd)
        detector = fit_detector(folder)
        gain = fit_gain(folder)
        run_decks(folder, [(name, step_deck(array, name, gain["offset_v"], step))
                           for name, step in (("step_linear", LINEAR_STEP_V), ("step_large", LARGE_STEP_V),
                                              ("step_clamp", CLAMP_STEP_V))])
        fits = (sequence, detector, gain, fit_output(folder), fit_steps(folder, 2 * math.pi * gain["unity_hz"] * MILLER_F),
                fit_source(folder), fit_hold(folder), fit_preset(folder))
        values = parameters(fits, vdd)

        # the model under the same testbench as the core
        card = os.path.join(folder, "pulley_bias_fit.spice")
        with open(card, "w") as handle:
            handle.write("* loop model parameters, written by pulley.model\n" + model_card(values) + "\n")
        view = _header([header, os.path.join(ROOT, "model", "pulley_bias.spice"), card,
                        os.path.join(bench, "pb_bitcell.spice"), os.path.join(bench, "pb_array.spice")])
        run_deck(folder, "model_wake", wake_deck(view, True))
        model = wake_us(folder, "model_wake", vdd)
        transistors = wake_us(folder, "core_wake", vdd, "v(xdut.xcore.bias_ok)")
        settled = settled_error_mv(settled_well(folder, "model_wake"), settled_well(folder, "core_wake"))
    except (ModelError, fit.FitError, measure.MeasureError, raw.RawError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = dict(values)
    figures.update({"well_pole_khz": fits[3]["well_pole_hz"] / 1e3, "a0_db": 20 * math.log10(abs(fits[2]["a0"])),
                    "unity_khz": fits[2]["unity_hz"] / 1e3, "slew_v_per_us": fits[4]["slew_v_per_us"],
                    "vlim_v": fits[1]["vlim"],
                    "wake_core_us": transistors, "wake_model_us": model,
                    "wake_error_pct": wake_error_pct(model, transistors), "settled_error_mv": settled})
    figures.update({name: fits[1][name] for name in ("pws_v", "k_det") if name in fits[1]})
    if "linear_v_per_us" in fits[4]:
        figures["linear_v_per_us"] = fits[4]["linear_v_per_us"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
