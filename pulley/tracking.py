# Detector against array threshold tracking

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import raw
from .snm import BenchError, process_header, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
DETECTOR = ROOT / "cells" / "pb_det.spice"
BITCELL = ROOT / "benches" / "pb_bitcell.spice"

# Devices by role, name and the instance that carries their size
DEVICES = [
    ("detector", "n0", DETECTOR, "xn0a"),
    ("detector", "n1", DETECTOR, "xn1a"),
    ("detector", "p0", DETECTOR, "xp0a1"),
    ("detector", "px", DETECTOR, "xpxa"),
    ("detector", "p1", DETECTOR, "xp1a"),
    ("array", "pd", BITCELL, "xpd1"),
    ("array", "pg", BITCELL, "xpg1"),
    ("array", "pu", BITCELL, "xpu1"),
]
PAIRS = {"n": ("n1", "pd"), "p": ("p1", "pu")}
SKEW = (("n1", "p1"), ("pd", "pu"))

# Threshold at constant current, per square
CURRENT_PER_SQUARE_A = 100e-9
SWEEP_STEP_V = 2e-3
MIN_POINTS = 5

# A ratio needs a shift in its denominator well above the sweep's interpolation error
MIN_SHIFT_V = 2e-3

# Reference for the shift with temperature and supply
NOMINAL_TEMP_C = 27
NOMINAL_VDD_V = 1.8


class TrackingError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    role: str
    name: str
    model: str
    w: float
    l: float
    parameters: str

    @property
    def polarity(self):
        if "__nfet" in self.model:
            return 1
        if "__pfet" in self.model:
            return -1
        raise TrackingError(f"{self.name}: {self.model} is neither an nfet nor a pfet")


# Figures

def threshold(vgs, drain_current, w, l, polarity):
    """|Vgs| where the current into the drain reaches polarity x 100 nA x W/L, found on log |Id|."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(drain_current, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape:
        raise TrackingError("gate sweep and drain current differ in shape")
    if len(vgs) < MIN_POINTS:
        raise TrackingError(f"{len(vgs)} points, at least {MIN_POINTS} are needed")
    if not np.all(np.isfinite(vgs)) or not np.all(np.isfinite(current)):
        raise TrackingError("sweep holds NaN or inf")
    if np.any(np.diff(vgs) <= 0):
        raise TrackingError("gate sweep is not strictly increasing")
    if polarity not in (1, -1):
        raise TrackingError(f"polarity is {polarity}, expected 1 or -1")
    if not (w > 0 and l > 0):
        raise TrackingError(f"W = {w}, L = {l}")

    # The current must flow the device's own way, or the sweep is wired wrong
    flowing = polarity * current
    if np.any(flowing <= 0):
        raise TrackingError("drain current has the wrong sign for the device's polarity")
    target = CURRENT_PER_SQUARE_A * w / l
    above = np.nonzero(flowing >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise TrackingError(f"current does not cross {target:.3g} A inside the sweep")
    index = above[0]
    if np.any(flowing[index:] < target):
        raise TrackingError("current falls back below the target after the crossing")
    low, high = math.log(flowing[index - 1]), math.log(flowing[index])
    share = (math.log(target) - low) / (high - low)
    return float(vgs[index - 1] + share * (vgs[index] - vgs[index - 1]))


def ratio(detector, array, shifts):
    """Detector device's threshold shift over the array device's of the same polarity."""
    if detector.role != "detector" or array.role != "array":
        raise TrackingError(f"{detector.name} against {array.name}: expected a detector device over an array device")
    if detector.polarity != array.polarity:
        raise TrackingError(f"{detector.name} and {array.name} are of opposite polarity")
    return _divide(shifts[detector.name], shifts[array.name], f"{detector.name} over {array.name}")


def skew_ratio(devices, shifts):
    """Shift of the detector pair's N-minus-P threshold over the array pair's."""
    (dn, dp), (an, ap) = [[devices[name] for name in pair] for pair in SKEW]
    for device, role, polarity in ((dn, "detector", 1), (dp, "detector", -1), (an, "array", 1), (ap, "array", -1)):
        if device.role != role or device.polarity != polarity:
            raise TrackingError(f"{device.name} is not a {role} device of polarity {polarity}")
    detector = shifts[dn.name] - shifts[dp.name]
    array = shifts[an.name] - shifts[ap.name]
    return _divide(detector, array, "skew")


def _divide(numerator, denominator, label):
    if not (math.isfinite(numerator) and math.isfinite(denominator)):
        raise TrackingError(f"{label}: shift is NaN or inf")
    if abs(denominator) < MIN_SHIFT_V:
        raise TrackingError(f"{label}: array shift {denominator * 1e3:.2f} mV is too small for a ratio")
    return numerator / denominator


# Netlist

def read_device(role, name, path, instance):
    text = Path(path).read_text()
    for line in text.splitlines():
        tokens = line.split("$", 1)[0].split()
        if not tokens or tokens[0].lower() != instance:
            continue
        if len(tokens) < 6 or not tokens[5].startswith("sky130_fd_pr__"):
            raise TrackingError(f"{path}: {instance} is not a kit MOSFET line")
        values = dict(token.lower().split("=", 1) for token in tokens[6:] if "=" in token)
        missing = [key for key in ("w", "l", "as", "ad", "ps", "pd") if key not in values]
        if missing:
            raise TrackingError(f"{path}: {instance} has no {', '.join(missing)}")
        try:
            w, l = float(values["w"]), float(values["l"])
        except ValueError as error:
            raise TrackingError(f"{path}: {instance} has a garbled size ({error})")
        parameters = " ".join(f"{key}={values[key]}" for key in ("w", "l", "as", "ad", "ps", "pd"))
        return Device(role, name, tokens[5], w, l, parameters)
    raise TrackingError(f"{path}: no instance {instance}")


def sweep_deck(header, netlist, devices, vds, top):
    """Every device alone with its body at its source, drain at vds and gate swept to top (magnitudes)."""
    lines = ["pulley-bias threshold tracking", f".include {header}", f".include {netlist}",
             "vg gn 0 0", "egp gp 0 gn 0 -1",
             f"vdn dn 0 {vds:.6g}", f"vdp dp 0 {-vds:.6g}"]
    saves = ["v(gn)"]
    for device in devices:
        gate, drain = ("gn", "dn") if device.polarity > 0 else ("gp", "dp")

        # A zero-volt source in each drain carries the device's own current
        lines.append(f"vi{device.name} {drain} d{device.name} 0")
        lines.append(f"x{device.name} d{device.name} {gate} 0 0 {device.model} {device.parameters}")
        saves.append(f"i(vi{device.name})")
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              f"dc vg 0 {top:.6g} {SWEEP_STEP_V:g}", "write tracking.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def header_at(text, source, target, temp=None, vdd=None):
    text = process_header(text, source, target)
    for keyword, value in ((".temp", temp), (".param vdd", vdd)):
        if value is None:
            continue
        pattern = re.compile(rf"^{re.escape(keyword)}\b.*$", re.IGNORECASE | re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise BenchError(f"header has no single {keyword} line")
        replacement = f".temp {value:g}" if keyword == ".temp" else f".param vdd={value:g}"
        text = pattern.sub(replacement, text)
    return text


def thresholds(folder, header_text, netlist, source, target, devices, vds, top, temp=None, vdd=None):
    folder.mkdir(exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_at(header_text, source, target, temp, vdd))
    deck = folder / "tracking.sp"
    deck.write_text(sweep_deck(header, netlist, devices, vds, top))
    run_ngspice(deck, folder)
    plot = raw.read(folder / "tracking.raw")
    if plot.kind != "dc":
        raise BenchError(f"{folder}: holds a {plot.kind} plot, expected a dc sweep")
    vgs = plot.trace("v(gn)").real
    found = {}
    for device in devices:
        # The branch current flows from the supply through the zero-volt source into the drain
        current = plot.trace(f"i(vi{device.name})").real
        try:
            found[device.name] = threshold(vgs, current, device.w, device.l, device.polarity)
        except TrackingError as error:
            raise TrackingError(f"{folder.name}, {device.name}: {error}")
    return found


def log_progress(text):
    print(f"tracking: {text}", file=sys.stderr, flush=True)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff, {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def ratios(devices, shifts, suffix):
    """Ratios that have a shift to stand on, by name; one with too small a denominator is left out and logged."""
    found = {}
    for label, (detector, array) in PAIRS.items():
        try:
            found[f"ratio_{label}{suffix}"] = ratio(devices[detector], devices[array], shifts)
        except TrackingError as error:
            log_progress(f"no ratio_{label}{suffix}, {error}")
    try:
        found[f"ratio_skew{suffix}"] = skew_ratio(devices, shifts)
    except TrackingError as error:
        log_progress(f"no ratio_skew{suffix}, {error}")
    return found


def main():
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        header_text = Path(settings["SIGNOFF_HEADER"]).read_text()
        netlist = settings["SIGNOFF_NETLIST"]
        process = settings["SIGNOFF_PROCESS"]
        vdd = float(settings["SIGNOFF_VDD"])
        temp = float(settings["SIGNOFF_TEMP"])
        devices = {name: read_device(role, name, path, instance) for role, name, path, instance in DEVICES}
        listed = list(devices.values())

        # Sweep at the run's corner, then tt at the same temperature and supply, then tt at nominal
        log_progress(f"{process} at {temp:g} C, {vdd:g} V")
        corner = thresholds(folder / "corner", header_text, netlist, process, process, listed, vdd / 2, vdd)
        log_progress(f"tt at {temp:g} C, {vdd:g} V")
        typical = thresholds(folder / "tt", header_text, netlist, process, "tt", listed, vdd / 2, vdd)
        log_progress(f"tt at {NOMINAL_TEMP_C} C, {NOMINAL_VDD_V} V")
        nominal = thresholds(folder / "tt_nominal", header_text, netlist, process, "tt", listed,
                             NOMINAL_VDD_V / 2, NOMINAL_VDD_V, NOMINAL_TEMP_C, NOMINAL_VDD_V)

        # Process shift at the corner's temperature, and the whole shift from tt at 27 C
        process_shift = {name: corner[name] - typical[name] for name in devices}
        total_shift = {name: corner[name] - nominal[name] for name in devices}
        figures = {}
        for name in devices:
            figures[f"vt_{name}_mv"] = corner[name] * 1e3
            figures[f"dvt_{name}_mv"] = process_shift[name] * 1e3
            figures[f"dvt_{name}_total_mv"] = total_shift[name] * 1e3
        figures.update(ratios(devices, process_shift, ""))
        figures.update(ratios(devices, total_shift, "_total"))
    except (BenchError, TrackingError, raw.RawError, OSError, ValueError) as error:
        print(f"tracking: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
