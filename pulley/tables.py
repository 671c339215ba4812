# gm/ID and inverter delay tables

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import raw
from .measure import MeasureError, crossing_time

LENGTHS = (0.15, 0.5, 1.0, 2.0, 4.0)
WIDTH = 2.0
VDS = 0.9
VDD = 1.8
TEMPERATURE = 27.0
VGS_STEP = 0.01
DEVICES = ("nfet_01v8", "pfet_01v8")
COLUMNS = ("L", "vgs", "id_per_w", "gm_id", "gds_id", "gain", "ft", "vth")
SUMMARY_GM_ID = (5.0, 10.0, 15.0, 20.0)

INVERTER_NFET_W = 0.42
INVERTER_PFET_W = 1.0
INVERTER_L = 0.15
INVERTER_SCALES = (1, 2, 4)
INVERTER_LOADS_FF = (5, 20, 100)
INPUT_EDGE_PS = 50
DIFFUSION = 0.29
BOLTZMANN_OVER_Q = 8.617333262e-5


class TableError(Exception):
    pass


def library(pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise TableError(f"SKY130 combined library not found at {path}")
    return path


def junctions(width):
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return f"as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g}"


def probe(instance, device, quantity):
    return f"@m.{instance}.msky130_fd_pr__{device}[{quantity}]"


def run_ngspice(deck, folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise TableError("ngspice is not on PATH")
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {done.returncode}"
        raise TableError(f"ngspice failed on {deck.name} ({detail}), see {log}")


def gmid_deck(device, lib_path):
    lines = [f"* {device} gm/ID sweep", f".lib {lib_path} tt", ".option num_threads=1", f".temp {TEMPERATURE:g}"]
    pmos = device.startswith("pfet")

    # drive the PMOS from its source so that the sweep variable is VSG
    if pmos:
        lines += [f"vdd vdd 0 {VDD:g}", f"vd d 0 {VDD - VDS:g}", "vgs vdd g 0"]
        source = body = "vdd"
    else:
        lines += [f"vd d 0 {VDS:g}", "vgs g 0 0"]
        source = body = "0"

    saves = []
    for number, length in enumerate(LENGTHS):
        instance = f"xm{number}"
        lines.append(f"{instance} d g {source} {body} sky130_fd_pr__{device} w={WIDTH:g} l={length:g} {junctions(WIDTH)}")
        saves += [probe(instance, device, quantity) for quantity in ("id", "gm", "gds", "cgg", "vth")]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              f"dc vgs 0 {VDD:g} {VGS_STEP:g}", f"write gmid_{device}.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gmid_rows(device, raw_path):
    plot = raw.read(raw_path)
    vgs = plot.axis
    rows = []
    for number, length in enumerate(LENGTHS):
        instance = f"xm{number}"

        # report the PMOS with magnitudes, as if mirrored
        current = np.abs(plot.trace(probe(instance, device, "id")))
        gm = np.abs(plot.trace(probe(instance, device, "gm")))
        gds = np.abs(plot.trace(probe(instance, device, "gds")))
        cgg = np.abs(plot.trace(probe(instance, device, "cgg")))
        vth = np.abs(plot.trace(probe(instance, device, "vth")))
        if np.any(current <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
            raise TableError(f"{device} L={length:g}: zero current, gds or cgg in the sweep")
        for i in range(len(vgs)):
            rows.append({
                "L": length, "vgs": vgs[i], "id_per_w": current[i] / WIDTH, "gm_id": gm[i] / current[i],
                "gds_id": gds[i] / current[i], "gain": gm[i] / gds[i], "ft": gm[i] / (2 * math.pi * cgg[i]),
                "vth": vth[i],
            })
    return rows


def inverter_name(scale, load):
    return f"s{scale}_c{load}"


def delay_deck(lib_path):
    period = 8e-9
    edge = INPUT_EDGE_PS * 1e-12
    lines = ["* inverter delay table", f".lib {lib_path} tt", ".option num_threads=1", f".temp {TEMPERATURE:g}",
             f"vdd vdd 0 {VDD:g}",
             f"vin in 0 pulse(0 {VDD:g} 1n {edge:g} {edge:g} {period / 2 - edge:g} {period:g})"]
    outputs = []
    for scale in INVERTER_SCALES:
        for load in INVERTER_LOADS_FF:
            name = inverter_name(scale, load)
            wn, wp = INVERTER_NFET_W * scale, INVERTER_PFET_W * scale
            lines += [
                f"xn_{name} out_{name} in 0 0 sky130_fd_pr__nfet_01v8 w={wn:g} l={INVERTER_L:g} {junctions(wn)}",
                f"xp_{name} out_{name} in vdd vdd sky130_fd_pr__pfet_01v8 w={wp:g} l={INVERTER_L:g} {junctions(wp)}",
                f"cl_{name} out_{name} 0 {load}f",
            ]
            outputs.append(f"v(out_{name})")
    lines += [".control", "set num_threads=1", f"tran 1p {1e-9 + period:g}",
              "write delay_inverter.raw v(in) " + " ".join(outputs), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_rows(raw_path):
    plot = raw.read(raw_path)
    t, vin = plot.axis, plot.trace("v(in)")
    half = VDD / 2
    in_rise = crossing_time(t, vin, half, "rise")
    in_fall = crossing_time(t, vin, half, "fall", after=in_rise)
    rows = []
    for scale in INVERTER_SCALES:
        for load in INVERTER_LOADS_FF:
            out = plot.trace(f"v(out_{inverter_name(scale, load)})")
            fall = crossing_time(t, out, half, "fall", after=in_rise) - in_rise
            rise = crossing_time(t, out, half, "rise", after=in_fall) - in_fall
            rows.append({"scale": scale, "wn": INVERTER_NFET_W * scale, "wp": INVERTER_PFET_W * scale,
                         "load_ff": load, "input_edge_ps": INPUT_EDGE_PS,
                         "rise_ps": rise * 1e12, "fall_ps": fall * 1e12})
    return rows


def write_csv(path, rows, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{row[key]:.6g}" if isinstance(row[key], float) else row[key] for key in columns})


class Table:
    def __init__(self, columns, name=""):
        self.name = name
        self.columns = {key: np.asarray(value, dtype=float) for key, value in columns.items()}
        missing = [key for key in COLUMNS if key not in self.columns]
        if missing:
            raise TableError(f"table {name} lacks columns {', '.join(missing)}")
        self.lengths = tuple(sorted(set(self.columns["L"].tolist())))

    def rows(self, length):
        matches = [value for value in self.lengths if math.isclose(value, length, rel_tol=1e-6)]
        if not matches:
            raise TableError(f"table {self.name} has no L = {length:g} (has {', '.join(f'{x:g}' for x in self.lengths)})")
        keep = self.columns["L"] == matches[0]
        order = np.argsort(self.columns["vgs"][keep])
        return {key: value[keep][order] for key, value in self.columns.items()}


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table at {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        data = {key: [] for key in reader.fieldnames or ()}
        for row in reader:
            for key in data:
                data[key].append(float(row[key]))
    if not data or not data.get("L"):
        raise TableError(f"table {path} is empty")
    return Table(data, path.stem)


def lookup(table, L, gm_id=None, id_per_w=None):
    if isinstance(table, (str, os.PathLike)):
        table = load(table)
    if (gm_id is None) == (id_per_w is None):
        raise TableError("give exactly one of gm_id and id_per_w")
    rows = table.rows(L)

    # search above the weak-inversion peak, and take the lowest VGS at which gm/ID falls through the target
    if gm_id is not None:
        peak = int(np.argmax(rows["gm_id"]))
        curve = rows["gm_id"][peak:]
        falls = np.flatnonzero((curve[:-1] >= gm_id) & (curve[1:] < gm_id))
        if len(falls) == 0:
            raise TableError(f"gm/ID {gm_id:g} is outside {curve.min():.3g} to {curve.max():.3g} at L = {L:g}")
        i = peak + int(falls[0])
        fraction = (gm_id - rows["gm_id"][i]) / (rows["gm_id"][i + 1] - rows["gm_id"][i])
        return {name: float(value[i] + fraction * (value[i + 1] - value[i])) for name, value in rows.items()}

    target = id_per_w
    axis = rows["id_per_w"]
    if np.any(np.diff(axis) <= 0):
        raise TableError(f"id_per_w is not monotonic at L = {L:g}")
    if not axis[0] <= target <= axis[-1]:
        raise TableError(f"id_per_w {target:g} is outside {axis[0]:.3g} to {axis[-1]:.3g} at L = {L:g}")
    log_axis = np.log(axis)
    point = {name: float(np.interp(math.log(target), log_axis, value)) for name, value in rows.items()}
    point["id_per_w"] = float(target)
    return point


def slope_factor(table, L, temperature=TEMPERATURE):
    rows = table.rows(L)
    thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
    return 1.0 / (float(np.max(rows["gm_id"])) * thermal)


def summary(tables, delays):
    lines = []
    for device, table in tables.items():
        lines.append(f"{device}, W = {WIDTH:g} um, VDS = {VDS:g} V, tt, {TEMPERATURE:g} C")
        lines.append(f"{'L um':>6} {'gm/ID':>6} {'VGS V':>7} {'ID/W A/um':>10} {'gm/gds':>7} {'fT GHz':>7}")
        for length in table.lengths:
            for target in SUMMARY_GM_ID:
                try:
                    point = lookup(table, length, gm_id=target)
                except TableError:
                    lines.append(f"{length:6.2f} {target:6.0f} {'out of range':>7}")
                    continue
                lines.append(f"{length:6.2f} {target:6.0f} {point['vgs']:7.3f} {point['id_per_w']:10.3e}"
                             f" {point['gain']:7.1f} {point['ft'] / 1e9:7.3f}")
            lines.append(f"{length:6.2f} weak-inversion slope n = {slope_factor(table, length):.3f}")
        lines.append("")
    lines.append(f"Inverter delay, L = {INVERTER_L:g} um, nfet W {INVERTER_NFET_W:g} um and pfet W"
                 f" {INVERTER_PFET_W:g} um per scale, {VDD:g} V, tt, {INPUT_EDGE_PS} ps input edges")
    lines.append(f"{'scale':>6} {'load fF':>8} {'rise ps':>8} {'fall ps':>8}")
    for row in delays:
        lines.append(f"{row['scale']:6d} {row['load_ff']:8d} {row['rise_ps']:8.1f} {row['fall_ps']:8.1f}")
    return "\n".join(lines) + "\n"


def build(folder, pdk_root=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lib_path = library(pdk_root)
    tables = {}

    # sweep each device type
    for device in DEVICES:
        deck = folder / f"gmid_{device}.spice"
        deck.write_text(gmid_deck(device, lib_path))
        print(f"tables: sweeping {device} at L = {', '.join(f'{x:g}' for x in LENGTHS)} um", flush=True)
        run_ngspice(deck, folder)
        rows = gmid_rows(device, folder / f"gmid_{device}.raw")
        write_csv(folder / f"gmid_{device}.csv", rows, COLUMNS)
        tables[device] = load(folder / f"gmid_{device}.csv")
        print(f"tables: wrote gmid_{device}.csv ({len(rows)} rows)", flush=True)

    # time the inverters
    deck = folder / "delay_inverter.spice"
    deck.write_text(delay_deck(lib_path))
    print("tables: running inverter delays", flush=True)
    run_ngspice(deck, folder)
    delays = delay_rows(folder / "delay_inverter.raw")
    write_csv(folder / "delay_inverter.csv", delays,
              ("scale", "wn", "wp", "load_ff", "input_edge_ps", "rise_ps", "fall_ps"))
    print(f"tables: wrote delay_inverter.csv ({len(delays)} rows)", flush=True)

    text = summary(tables, delays)
    (folder / "summary.txt").write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pulley.tables", description="Build gm/ID and delay tables")
    parser.add_argument("folder", help="output folder for decks, raw files, CSV files and summary.txt")
    arguments = parser.parse_args(argv)
    try:
        text = build(arguments.folder)
    except (TableError, raw.RawError, MeasureError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
