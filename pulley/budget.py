# Residual error budget and detector balance prediction

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

from . import tables

# Design constants, sizes in um, currents in A, resistances in Ohm
DESIGN = {
    # op-amp first stage (sizes read from pb_ota), degeneration as gm R
    # Note that degenerating the pair alone raises the mirror's input-referred share by (1 + gm R).
    "tail_current": 8e-6,
    "pair_gm_id": 20.0,
    "mirror_gm_id": 7.8,
    "fold_gm_id": 12.0,
    "pair_degeneration": 2.1,
    "mirror_degeneration": 0.0,
    "dc_gain_db": 72.0,
    "output_swing": 0.39,
    "systematic_offset": 1e-3,

    # limit stage off current into the output gate, an estimate until its bench runs
    "limit_leakage": 10e-9,

    # hold switch and well
    "switch_on_resistance": 150.0,
    "well_leakage": 30e-9,

    # REF divider (sizes read from pb_ref) and its power-down header and footer
    "divider_sheet": 325.0,
    "ref_header_on_resistance": 0.5e3,
    "ref_footer_on_resistance": 0.5e3,

    # kit mismatch constants, mV um and % um
    "nfet_avt": 3.36,
    "pfet_avt": 5.86,
    "res_high_po_ar": 2.06,
    "residual_limit_mv": 15.0,

    # detector output pair (sizes read from pb_det) and the weights of the thresholds they see
    "weight_n0": 0.5,
    "weight_n1": 0.5,
    "body_n0": 0.16,
    "body_n1": 0.29,
    "vdd_body_n0": 0.16,
    "well_tt": 0.2,
    "vlim": 0.39,

    # used only where the model files give no kt1
    "kt1_nfet": -0.31,
    "kt1_pfet": -0.45,

    # weak-inversion term of N0 and P0 from a PTAT current
    "slope_nfet": 1.36,
    "slope_pfet": 1.24,
    "inversion_log_tt": -2.0,
    "bias_tc_ppm": 3333.0,
    "specific_current_exponent": 0.5,
}

CONDITIONS = (
    ("tt 27 C", "tt", 1.80, 27.0),
    ("tt 0 C", "tt", 1.80, 0.0),
    ("tt 85 C", "tt", 1.80, 85.0),
    ("ss_cold", "ss", 1.62, 0.0),
    ("ff_hot", "ff", 1.98, 85.0),
)

WINDOWS = {
    "tt 27 C": (0.175, 0.225),
    "ss_cold": (0.05, 0.33),
    "ff_hot": (0.05, 0.23),
}
TEMPERATURE_WINDOW = 0.030
BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
VDD_TT = 1.80
TEMPERATURE_TT = 27.0


CELLS = Path(__file__).resolve().parent.parent / "cells"


class BudgetError(Exception):
    pass


def cell_devices(cell, folder=CELLS):
    # instance name to its w and l, from the cell's own netlist
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise BudgetError(f"no netlist {path}")
    devices = {}
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0][0] in "xXmM":
            continue
        sizes = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        if "w" in sizes and "l" in sizes:
            devices[fields[0].lower()] = (float(sizes["w"]), float(sizes["l"]))
    return devices


def fingers(cell, prefix, folder=CELLS):
    # a device drawn as parallel fingers prefix1, prefix2 or prefixa, prefixb: summed width, common length
    pattern = re.compile(re.escape(prefix.lower()) + r"([0-9]+|[a-z])?$")
    units = [size for name, size in cell_devices(cell, folder).items() if pattern.match(name)]
    if not units or len({length for _, length in units}) != 1:
        raise BudgetError(f"{cell} has no device or equal-length fingers named {prefix}*")
    return sum(width for width, _ in units), units[0][1]


def series_leg(cell, prefix, folder=CELLS):
    # a leg of repeated units in series: common width, summed length
    units = [size for name, size in sorted(cell_devices(cell, folder).items()) if name.startswith(prefix.lower())]
    if not units or len({width for width, _ in units}) != 1:
        raise BudgetError(f"{cell} has no leg of equal-width units named {prefix}*")
    return units[0][0], sum(length for _, length in units)


def design_from_cells(design=None, folder=CELLS):
    design = dict(DESIGN if design is None else design)
    design["pair_w"], design["pair_l"] = fingers("pb_ota", "xinp", folder)
    design["mirror_w"], design["mirror_l"] = fingers("pb_ota", "xloadl", folder)
    design["fold_w"], design["fold_l"] = fingers("pb_ota", "xfold", folder)
    design["divider_w"], design["divider_l"] = series_leg("pb_ref", "xru", folder)
    design["detector_nfet_w"], design["detector_nfet_l"] = fingers("pb_det", "xn1", folder)
    design["detector_pfet_w"], design["detector_pfet_l"] = fingers("pb_det", "xp1", folder)
    return design


def kit_folder(pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = root / "sky130A" / "libs.tech" / "combined"
    if not folder.is_dir():
        raise BudgetError(f"SKY130 combined library not found at {folder}")
    return folder


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + KELVIN)


def corner_factor(folder, process):
    text = (folder / "sky130.lib.spice").read_text()
    section = re.search(rf"^\.lib\s+{process}\s*$(.*?)^\.endl", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not section:
        raise BudgetError(f"no .lib {process} section in {folder / 'sky130.lib.spice'}")
    factor = re.search(r"\.param\s+corner_factor\s*=\s*([-+\d.eE]+)", section.group(1))
    if not factor:
        raise BudgetError(f"no corner_factor in the .lib {process} section")
    return float(factor.group(1))


def vth0_shift(folder, process, device):
    path = folder / "continuous" / f"parameters_fet_{process}.spice"
    if not path.is_file():
        raise BudgetError(f"no parameter file {path}")
    name = f"sw_vth0_sky130_fd_pr__{device}"
    found = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+\d.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+\d.eE]+)\s*\}}",
                      path.read_text(), re.MULTILINE)
    if not found:
        raise BudgetError(f"no {name} in {path}")
    return float(found.group(1)) + corner_factor(folder, process) * float(found.group(2))


def _subcircuit(folder, device):
    path = folder / "continuous" / "models_fet.spice"
    text = path.read_text()
    found = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s.*?^\.ends\s+sky130_fd_pr__{device}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not found:
        raise BudgetError(f"no subcircuit sky130_fd_pr__{device} in {path}")

    # join continuation lines and drop comment lines
    lines = [line for line in found.group(0).splitlines() if not line.lstrip().startswith("*")]
    return re.sub(r"\n\s*\+", " ", "\n".join(lines)).lower()


def geometry_scale(folder, device, width, length):
    # delvto scales the corner shift with three geometry factors
    body = _subcircuit(folder, device)
    number = r"([\d.]+)"
    found = re.search(rf"delvto\s*=.*?\*\({number}\*{number}/l\+{number}\)\*\({number}\*{number}/w\+{number}\)"
                      rf"\*\({number}\*{number}/\(w\*l\)\+{number}\)", body)
    if not found:
        raise BudgetError(f"no delvto geometry terms in sky130_fd_pr__{device}")
    a, b, c, d, e, f, g, h, k = (float(value) for value in found.groups())
    return (a * b / length + c) * (d * e / width + f) * (g * h / (width * length) + k)


def binned_kt1(folder, device, width, length):
    # use the drawn W and L for the binning terms, which differ from Weff and Leff by a few nm
    body = _subcircuit(folder, device)
    for card in re.split(r"\n\.model\s+", body)[1:]:
        def get(key):
            found = re.search(rf"\b{key}\s*=\s*([-+\d.eE]+)", card)
            return float(found.group(1)) if found else None

        lmin, lmax, wmin, wmax = get("lmin"), get("lmax"), get("wmin"), get("wmax")
        if None in (lmin, lmax, wmin, wmax):
            continue

        # bin limits are in metres, and so are the binning lengths unless binunit is 1
        unit = 1.0 if get("binunit") == 1 else 1e-6
        l_bin, w_bin = length * unit, width * unit
        if not (lmin <= length * 1e-6 < lmax and wmin <= width * 1e-6 < wmax):
            continue
        kt1 = get("kt1")
        tnom = get("tnom")
        if kt1 is None or tnom is None:
            raise BudgetError(f"bin of sky130_fd_pr__{device} at W={width:g} L={length:g} has no kt1 or tnom")
        kt1 += (get("lkt1") or 0.0) / l_bin + (get("wkt1") or 0.0) / w_bin + (get("pkt1") or 0.0) / (l_bin * w_bin)
        return kt1, tnom
    raise BudgetError(f"no model bin of sky130_fd_pr__{device} holds W={width:g} L={length:g}")


def first_stage(design, table_folder=None):
    side = design["tail_current"] / 2
    pair_gm_id, mirror_gm_id, source = design["pair_gm_id"], design["mirror_gm_id"], "design constants"

    # take gm/ID from the tables at each device's current density
    if table_folder:
        nfet = tables.load(Path(table_folder) / "gmid_nfet_01v8.csv")
        pfet = tables.load(Path(table_folder) / "gmid_pfet_01v8.csv")
        pair_gm_id = tables.lookup(nfet, design["pair_l"], id_per_w=side / design["pair_w"])["gm_id"]
        mirror_gm_id = tables.lookup(pfet, design["mirror_l"], id_per_w=side / design["mirror_w"])["gm_id"]
        source = f"tables in {table_folder}"
    return pair_gm_id * side, mirror_gm_id * side, source


def residual_budget(design=None, table_folder=None):
    design = design_from_cells() if design is None else design
    gm_pair, gm_mirror, source = first_stage(design, table_folder)
    pair_gm_eff = gm_pair / (1 + design["pair_degeneration"])
    mirror_gm_eff = gm_mirror / (1 + design["mirror_degeneration"])
    gain = 10 ** (design["dc_gain_db"] / 20)
    vdd = VDD_TT
    terms = []

    # input pair and mirror, two devices each
    pair_sigma = math.sqrt(2) * design["nfet_avt"] * 1e-3 / math.sqrt(design["pair_w"] * design["pair_l"])
    mirror_sigma = math.sqrt(2) * design["pfet_avt"] * 1e-3 / math.sqrt(design["mirror_w"] * design["mirror_l"])
    terms.append(("Input pair offset", "random", 3 * pair_sigma))
    terms.append(("Mirror offset, input-referred", "random", 3 * mirror_sigma * mirror_gm_eff / pair_gm_eff))

    # fold mirror that turns the left current onto the Miller node
    fold_sigma = math.sqrt(2) * design["nfet_avt"] * 1e-3 / math.sqrt(design["fold_w"] * design["fold_l"])
    fold_gm = design["fold_gm_id"] * design["tail_current"] / 2
    terms.append(("Fold mirror offset, input-referred", "random", 3 * fold_sigma * fold_gm / pair_gm_eff))

    # divider legs of equal size
    leg_sigma = design["res_high_po_ar"] / 100 / math.sqrt(design["divider_w"] * design["divider_l"])
    terms.append(("REF divider mismatch", "random", 3 * vdd / 4 * math.sqrt(2) * leg_sigma))

    # systematic terms
    leg = design["divider_sheet"] * design["divider_l"] / design["divider_w"]
    imbalance = design["ref_footer_on_resistance"] - design["ref_header_on_resistance"]
    terms.append(("REF header and footer on-resistance", "systematic", abs(vdd * imbalance / (4 * leg))))
    terms.append(("Hold switch drop over loop gain", "systematic",
                  design["well_leakage"] * design["switch_on_resistance"] / gain))
    terms.append(("Limit-stage leakage", "systematic", design["limit_leakage"] / pair_gm_eff))
    terms.append(("Finite loop gain", "systematic", design["output_swing"] / gain))
    terms.append(("Systematic op-amp offset", "systematic", design["systematic_offset"]))

    random = math.sqrt(sum(value ** 2 for _, kind, value in terms if kind == "random"))
    systematic = sum(value for _, kind, value in terms if kind == "systematic")
    return {"terms": terms, "random": random, "systematic": systematic, "total": random + systematic,
            "gm_pair": gm_pair, "gm_mirror": gm_mirror, "source": source}


def skew_coefficients(design=None, pdk_root=None):
    design = design_from_cells() if design is None else design
    folder = kit_folder(pdk_root)
    nfet_w, nfet_l = design["detector_nfet_w"], design["detector_nfet_l"]
    pfet_w, pfet_l = design["detector_pfet_w"], design["detector_pfet_l"]
    coefficients = {"folder": folder}
    try:
        coefficients["kt1_nfet"], coefficients["tnom_nfet"] = binned_kt1(folder, "nfet_01v8", nfet_w, nfet_l)
        coefficients["kt1_pfet"], coefficients["tnom_pfet"] = binned_kt1(folder, "pfet_01v8", pfet_w, pfet_l)
        coefficients["kt1_source"] = f"model bins at W/L = {nfet_w:g}/{nfet_l:g} and {pfet_w:g}/{pfet_l:g} um"
    except BudgetError as error:
        coefficients.update(kt1_nfet=design["kt1_nfet"], kt1_pfet=design["kt1_pfet"], tnom_nfet=27.0, tnom_pfet=27.0)
        coefficients["kt1_source"] = f"design constants ({error})"
    coefficients["scale_nfet"] = geometry_scale(folder, "nfet_01v8", nfet_w, nfet_l)
    coefficients["scale_pfet"] = geometry_scale(folder, "pfet_01v8", pfet_w, pfet_l)
    return coefficients


def weak_inversion_drive(design, slope, celsius):
    # n Ut ln(I/I0) with a PTAT current and a specific current that grows as T^exponent
    ratio = (celsius + KELVIN) / (TEMPERATURE_TT + KELVIN)
    current = 1 + design["bias_tc_ppm"] * 1e-6 * (celsius - TEMPERATURE_TT)
    level = design["inversion_log_tt"] + math.log(current) - design["specific_current_exponent"] * math.log(ratio)
    return slope * (thermal_voltage(celsius) * level - thermal_voltage(TEMPERATURE_TT) * design["inversion_log_tt"])


def balance_prediction(design=None, pdk_root=None, table_folder=None):
    design = design_from_cells() if design is None else design
    coefficients = skew_coefficients(design, pdk_root)
    folder = coefficients["folder"]
    slope_nfet, slope_pfet = design["slope_nfet"], design["slope_pfet"]
    if table_folder:
        slope_nfet = tables.slope_factor(tables.load(Path(table_folder) / "gmid_nfet_01v8.csv"), design["detector_nfet_l"])
        slope_pfet = tables.slope_factor(tables.load(Path(table_folder) / "gmid_pfet_01v8.csv"), design["detector_pfet_l"])
    sensitivity = design["weight_n1"] * design["body_n1"] + design["weight_n0"] * design["body_n0"]
    weight = (design["weight_n0"] + design["weight_n1"]) / 2

    rows = []
    for name, process, vdd, celsius in CONDITIONS:
        # NMOS threshold up or PMOS magnitude down raises the skew
        process_shift = (vth0_shift(folder, process, "nfet_01v8") * coefficients["scale_nfet"]
                         + vth0_shift(folder, process, "pfet_01v8") * coefficients["scale_pfet"])
        nfet_temperature = coefficients["kt1_nfet"] * (celsius - TEMPERATURE_TT) / (coefficients["tnom_nfet"] + KELVIN)
        pfet_temperature = coefficients["kt1_pfet"] * (celsius - TEMPERATURE_TT) / (coefficients["tnom_pfet"] + KELVIN)
        temperature_shift = nfet_temperature - pfet_temperature
        supply_shift = design["weight_n0"] * design["vdd_body_n0"] * (vdd - VDD_TT)
        bias_shift = weight * (weak_inversion_drive(design, slope_nfet, celsius)
                               - weak_inversion_drive(design, slope_pfet, celsius))
        skew = process_shift * 2 * weight + temperature_shift * 2 * weight + supply_shift + bias_shift
        well = design["well_tt"] + skew / sensitivity
        rows.append({"condition": name, "process": process, "vdd": vdd, "temperature": celsius,
                     "process_mv": process_shift * 1e3, "temperature_mv": temperature_shift * 1e3,
                     "supply_mv": supply_shift * 1e3, "bias_mv": bias_shift * 1e3, "skew_mv": skew * 1e3,
                     "well": well})

    # judge each row against its window
    reference = rows[0]["well"]
    for row in rows:
        if row["condition"] in WINDOWS:
            low, high = WINDOWS[row["condition"]]
            row["window"] = f"{low:.3f} to {high:.3f} V"
        else:
            low, high = reference - TEMPERATURE_WINDOW, reference + TEMPERATURE_WINDOW
            row["window"] = f"27 C value +/- {TEMPERATURE_WINDOW * 1e3:.0f} mV"
        row["pass"] = low <= row["well"] <= high
        row["railed"] = not 0.0 <= row["well"] <= design["vlim"]
    return {"rows": rows, "sensitivity": sensitivity, "coefficients": coefficients,
            "slope_nfet": slope_nfet, "slope_pfet": slope_pfet}


def format_budget(budget):
    limit = DESIGN["residual_limit_mv"]
    lines = [f"Residual error budget at tt, 1.8 V, 27 C, 3 sigma (gm/ID from {budget['source']})",
             f"{'Term':<40} {'Kind':<11} {'mV':>7}"]
    for name, kind, value in budget["terms"]:
        lines.append(f"{name:<40} {kind:<11} {value * 1e3:7.3f}")
    lines.append(f"{'Random terms, root sum of squares':<40} {'':<11} {budget['random'] * 1e3:7.3f}")
    lines.append(f"{'Systematic terms, sum':<40} {'':<11} {budget['systematic'] * 1e3:7.3f}")
    verdict = "pass" if budget["total"] * 1e3 <= limit else "miss"
    lines.append(f"{'Total':<40} {'':<11} {budget['total'] * 1e3:7.3f}   limit {limit:g} mV, {verdict}")
    lines.append(f"gm of pair {budget['gm_pair'] * 1e6:.1f} uS, mirror {budget['gm_mirror'] * 1e6:.1f} uS per device")
    return "\n".join(lines) + "\n"


def format_balance(balance):
    coefficients = balance["coefficients"]
    lines = ["Well that would follow the kit's own skew, from the linear skew model (a prediction, not a",
             "simulation). It leaves out the detector's fitted temperature term, so it shows what that term must cancel.",
             f"kt1 nfet {coefficients['kt1_nfet']:.3f}, pfet {coefficients['kt1_pfet']:.3f}"
             f" from {coefficients['kt1_source']}; well sensitivity {balance['sensitivity']:.3f} V/V;"
             f" slope n {balance['slope_nfet']:.2f} and {balance['slope_pfet']:.2f}",
             f"{'Condition':<10} {'Process':>8} {'Temp':>7} {'VDD':>7} {'Bias':>7} {'Skew mV':>8}"
             f" {'Well V':>7}  {'Window':<26} {'Result'}"]
    for row in balance["rows"]:
        result = "pass" if row["pass"] else "miss"
        if row["railed"]:
            result += ", rails"
        lines.append(f"{row['condition']:<10} {row['process_mv']:8.1f} {row['temperature_mv']:7.1f}"
                     f" {row['supply_mv']:7.1f} {row['bias_mv']:7.2f} {row['skew_mv']:8.1f} {row['well']:7.3f}"
                     f"  {row['window']:<26} {result}")
    return "\n".join(lines) + "\n"


def simulated_rows(run_folder):
    # balance and residual rows as a signoff run printed them
    path = Path(run_folder) / "spec" / "values.csv"
    if not path.is_file():
        raise BudgetError(f"no values.csv in {run_folder}/spec; run signoff first")
    rows = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"].startswith(("balance", "residual")) and not row["row"].endswith("stretch"):
                rows.append((row["row"], row["where"], float(row["value"]), row["unit"]))
    if not rows:
        raise BudgetError(f"{path} holds no balance or residual row")
    return rows


def format_simulated(rows, run_folder):
    lines = [f"Simulated balance and residual from {run_folder} (schematic; 3 sigma rows give both bounds)",
             f"{'Row':<22} {'Where':<32} {'Value':>10}"]
    for name, where, value, unit in rows:
        lines.append(f"{name:<22} {where:<32} {value:10.4g} {unit}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pulley.budget", description="Error budget and balance prediction")
    parser.add_argument("--tables", help="folder written by python -m pulley.tables, for gm/ID and slope factors")
    parser.add_argument("--run", help="a signoff run folder, whose balance and residual rows are printed beside the budget")
    arguments = parser.parse_args(argv)
    try:
        print("budget: computing the residual error budget", flush=True)
        print("budget: reading device sizes from cells/", flush=True)
        design = design_from_cells()
        budget = residual_budget(design, arguments.tables)
        print(format_budget(budget))
        print("budget: reading corner shifts and kt1 from the kit", flush=True)
        balance = balance_prediction(design, table_folder=arguments.tables)
        print(format_balance(balance), end="")
        if arguments.run:
            print()
            print(format_simulated(simulated_rows(arguments.run), arguments.run), end="")
    except (BudgetError, tables.TableError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
