# Read static noise margin across the skew corners

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, raw
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"
LOOP_INCLUDES = [CELLS / "pb_core.spice", CELLS / "pulley_bias.spice",
                 BENCHES / "pb_bitcell.spice", BENCHES / "pb_array.spice"]
BITCELL = BENCHES / "pb_bitcell.spice"

PROCESSES = ("tt", "fs", "sf")
FIXED_WELL_V = 0.2
SWEEP_STEP_V = 1e-3
MIN_POINTS = 5

# Fallback transient, the wake bench's timing
TRAN_STOP_S = 25e-6
TRAN_SETTLE_S = 2e-6
TRAN_RIPPLE_V = 1e-3

# Process files in signoff's header
PROCESS_FILES = {
    "fet parameters": r"(/continuous/parameters_fet_)(\w+)(\.spice)",
    "corner": r"(/corners/)(\w+)(\.spice)",
    "specialized cells": r"(/corners/)(\w+)(/specialized_cells\.spice)",
}


class BenchError(Exception):
    pass


# Butterfly measurement

def _curve(sweep, output, label):
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    if sweep.ndim != 1 or output.ndim != 1:
        raise MeasureError(f"{label}: sweep and output must be one-dimensional")
    if len(sweep) != len(output):
        raise MeasureError(f"{label}: sweep has {len(sweep)} points, output has {len(output)}")
    if len(sweep) < MIN_POINTS:
        raise MeasureError(f"{label}: {len(sweep)} points, at least {MIN_POINTS} are needed")
    if not np.all(np.isfinite(sweep)) or not np.all(np.isfinite(output)):
        raise MeasureError(f"{label}: input holds NaN or inf")
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError(f"{label}: sweep is not strictly increasing")
    if output[-1] >= output[0]:
        raise MeasureError(f"{label}: output does not fall across the sweep, not an inverter")
    return sweep, output


def _rotate(x, y, label):
    # Turn the plane by 45 degrees, so that the square's diagonal runs along w
    u = (x - y) / np.sqrt(2)
    w = (x + y) / np.sqrt(2)
    if u[-1] < u[0]:
        u, w = u[::-1], w[::-1]
    if np.any(np.diff(u) <= 0):
        raise MeasureError(f"{label}: curve folds back on itself")
    return u, w


def butterfly_lobes(qb_in, q_out, q_in, qb_out):
    """Largest square side in each lobe, (q low, q high), from the two half-cell VTCs."""
    qb_in, q_out = _curve(qb_in, q_out, "q half-cell")
    q_in, qb_out = _curve(q_in, qb_out, "qb half-cell")

    # Place both curves in the (q, qb) plane
    u_q, w_q = _rotate(q_out, qb_in, "q half-cell")
    u_qb, w_qb = _rotate(q_in, qb_out, "qb half-cell")

    # Compare them where both are defined
    low = max(u_q[0], u_qb[0])
    high = min(u_q[-1], u_qb[-1])
    if high <= low:
        raise MeasureError("the two curves do not overlap")
    u = np.unique(np.concatenate(([low, high], u_q, u_qb)))
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, u_qb, w_qb) - np.interp(u, u_q, w_q)

    # The qb curve lies beyond the q curve in the lobe where q is low
    q_low = max(float(gap.max()), 0.0) / np.sqrt(2)
    q_high = max(float(-gap.min()), 0.0) / np.sqrt(2)
    return q_low, q_high


def read_snm(qb_in, q_out, q_in, qb_out):
    return min(butterfly_lobes(qb_in, q_out, q_in, qb_out))


def spread(values):
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MeasureError("a spread needs at least two values")
    if not all(np.isfinite(values)):
        raise MeasureError("values hold NaN or inf")
    return max(values) - min(values)


# Decks

def process_header(text, source, target):
    lines = text.splitlines()
    for label, pattern in PROCESS_FILES.items():
        found = [index for index, line in enumerate(lines)
                 if line.lower().startswith(".include") and re.search(pattern + "$", line.strip())]
        if len(found) != 1:
            raise BenchError(f"header has {len(found)} {label} lines, expected one")
        index = found[0]
        match = re.search(pattern + "$", lines[index].strip())
        if match.group(2) != source:
            raise BenchError(f"header's {label} line is for {match.group(2)}, expected {source}")
        line = lines[index].strip()
        swapped = line[:match.start()] + match.group(1) + target + match.group(3)
        path = Path(swapped.split(None, 1)[1].strip().strip('"'))
        if not path.is_file():
            raise BenchError(f"no {label} file for {target} at {path}")
        lines[index] = swapped
    return "\n".join(lines) + "\n"


def open_bitcell(text):
    """The bench cell with its cross-coupling cut, gates at q and qb moved to q_gate and qb_gate."""
    lines = []
    ports = None
    storage = {"q": "q_gate", "qb": "qb_gate"}
    moved = {name: 0 for name in storage}
    for line in text.splitlines():
        body = line.split("$", 1)[0].rstrip()
        tokens = body.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if tokens[1].lower() != "pb_bitcell":
                raise BenchError(f"bench cell file defines {tokens[1]}, expected pb_bitcell")
            ports = tokens[2:]
            lines.append(" ".join([".subckt pb_bitcell_open"] + ports + list(storage.values())))
        elif keyword == ".ends":
            lines.append(".ends pb_bitcell_open")
        elif keyword.startswith("x") and len(tokens) > 5 and tokens[5].startswith("sky130_fd_pr__"):
            gate = tokens[2].lower()
            if gate in storage:
                moved[gate] += 1
                tokens[2] = storage[gate]
            lines.append(" ".join(tokens))
        else:
            lines.append(body)
    if ports is None:
        raise BenchError("bench cell file has no .subckt line")
    if any(count != 2 for count in moved.values()):
        raise BenchError(f"expected two gates on each storage node, found {moved}")
    return "\n".join(lines) + "\n"


def loop_deck(header, netlist, transient=False):
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {path}" for path in LOOP_INCLUDES]
    if transient:
        enable = "ven en_src 0 pulse(0 {vdd} 1u 1n 1n 40u 80u)"
        analysis = ["save v(vdd) v(vpw) v(xdut.xcore.bias_ok)",
                    f"tran 5n {TRAN_STOP_S:g} 0 10n", "write loop_tran.raw"]
        start = [".ic v(vpw)=0"]
    else:
        enable = "ven en_src 0 {vdd}"
        analysis = ["save v(vdd) v(vpw) v(xdut.xcore.bias_ok)", "op", "write loop_op.raw"]
        start = []
    return "\n".join([
        "pulley-bias settled well for the read margin",
        *includes,
        "vdd vdd 0 {vdd}",
        "vdda vdda 0 {vdd}",
        enable,
        "ren en_src en 100",
        "cen en 0 5f",
        "xdut vdd 0 en vpw pulley_bias",
        "xarray vdda 0 vpw pb_array",
        "cwell vpw 0 50p",
        *start,
        ".control",
        "set num_threads=1",
        *analysis,
        ".endc",
        ".end",
    ]) + "\n"


def snm_deck(header, cell, vdd, well):
    sweep = f"dc vsweep 0 {vdd:g} {SWEEP_STEP_V:g}"
    return "\n".join([
        "pulley-bias bench cell read butterfly",
        f".include {header}",
        cell,
        "vdd vdd 0 {vdd}",
        "vwl wl 0 {vdd}",
        "vbl bl 0 {vdd}",
        "vblb blb 0 {vdd}",
        f"vwell vpw 0 {well:.6g}",
        "vsweep sweep 0 0",
        "xcell bl blb wl vdd 0 vpw sweep sweep pb_bitcell_open",
        ".control",
        "set num_threads=1",
        "save v(sweep) v(xcell.q) v(xcell.qb)",
        sweep,
        "write snm_loop.raw",
        f"alter vwell dc = {FIXED_WELL_V:g}",
        sweep,
        "write snm_fixed.raw",
        ".endc",
        ".end",
    ]) + "\n"


# Runs

def run_ngspice(deck, folder):
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck} ({detail}), see {log}")
    return text


def is_high(level, vdd):
    return level > vdd / 2


def settled_well(folder, header, netlist, vdd):
    deck = folder / "loop_op.sp"
    deck.write_text(loop_deck(header, netlist))
    log = run_ngspice(deck, folder)

    # A failed operating point turns into a transient one and can leave the array metastable
    if re.search(r"transient op", log, re.IGNORECASE):
        log_progress(f"{folder.name}: .op fell back to a transient op, running the wake transient instead")
        deck = folder / "loop_tran.sp"
        deck.write_text(loop_deck(header, netlist, transient=True))
        run_ngspice(deck, folder)
        plot = raw.read(folder / "loop_tran.raw")
        time = plot.axis
        well = plot.trace("v(vpw)").real
        ripple = measure.peak_to_peak(time, well, time[-1] - TRAN_SETTLE_S, time[-1])
        if ripple > TRAN_RIPPLE_V:
            raise BenchError(f"{folder.name}: well still moves {ripple * 1e3:.2f} mV at the end of the transient")
        bias = plot.trace("v(xdut.xcore.bias_ok)").real[-1]
        return float(well[-1]), float(bias)

    plot = raw.read(folder / "loop_op.raw")
    return plot.value("v(vpw)").real, plot.value("v(xdut.xcore.bias_ok)").real


def butterfly(path):
    plot = raw.read(path)
    if plot.kind != "dc":
        raise BenchError(f"{path}: holds a {plot.kind} plot, expected a dc sweep")
    sweep = plot.trace("v(sweep)").real
    return read_snm(sweep, plot.trace("v(xcell.q)").real, sweep, plot.trace("v(xcell.qb)").real)


def log_progress(text):
    print(f"snm: {text}", file=sys.stderr, flush=True)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff, {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def main():
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        header_text = Path(settings["SIGNOFF_HEADER"]).read_text()
        vdd = float(settings["SIGNOFF_VDD"])
        cell = open_bitcell(BITCELL.read_text())

        figures = {}
        loop, fixed = {}, {}
        for process in PROCESSES:
            work = folder / process
            work.mkdir(exist_ok=True)
            header = work / "header.spice"
            header.write_text(process_header(header_text, settings["SIGNOFF_PROCESS"], process))

            # Settle the loop, then sweep the cell at its well and at the fixed one
            log_progress(f"{process}: settling the loop")
            well, bias = settled_well(work, header, settings["SIGNOFF_NETLIST"], vdd)
            if not is_high(bias, vdd):
                raise BenchError(f"{process}: bias_ok is {bias:.3f} V, the generator did not start")
            log_progress(f"{process}: well at {well:.4f} V, sweeping the bench cell")
            deck = work / "snm.sp"
            deck.write_text(snm_deck(header, cell, vdd, well))
            run_ngspice(deck, work)
            loop[process] = butterfly(work / "snm_loop.raw")
            fixed[process] = butterfly(work / "snm_fixed.raw")

            figures[f"snm_{process}_loop_mv"] = loop[process] * 1e3
            figures[f"snm_{process}_fixed_mv"] = fixed[process] * 1e3
            figures[f"vpw_{process}_v"] = well

        # Compare the spreads
        spread_loop = spread(loop.values())
        spread_fixed = spread(fixed.values())
        if spread_fixed <= 0:
            raise BenchError("the read margin does not spread with a fixed well, so no ratio")
        figures["spread_loop_mv"] = spread_loop * 1e3
        figures["spread_fixed_mv"] = spread_fixed * 1e3
        figures["spread_ratio"] = spread_loop / spread_fixed
    except (BenchError, MeasureError, raw.RawError, OSError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
