# Long records on the loop model

import argparse
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pulley import figures, measure, raw

US = 1e-6
ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "pulley_bias.osdi"
CONFIG = "signoff/pulley_bias.toml"

Condition = namedtuple("Condition", "corner vdd temp")

# Corner supplies, as in the specification's corner table
SUPPLIES = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98, "sf": 1.8, "fs": 1.8}
TEMPERATURES = (0, 27, 55, 85)
DUTY_CONDITIONS = (Condition("ff_hot", 1.98, 85), Condition("fs", 1.98, 85))

# Bench timing
WAKE_START_S = 1e-6
WAKE_LENGTH_S = 10e-6
EDGE_S = 1e-9
HOLD_RUN_S = 1e-3
REFRESH_S = 5e-6
DUTY_LENGTH_S = 1e-3
HOLD_FRACTION = 0.8
HOLD_GRID_S = 0.1e-6
LEAD_S = figures.HOLD_LEAD_S
WELL_LOAD = "50p"

# Limit of a hold
DROOP_LIMIT_V = figures.HOLD_DROOP_V


class RecordError(Exception):
    pass


# Fits

def fit_name(condition):
    return f"fit_{condition.corner}_{condition.vdd:g}V_{condition.temp:g}C"


def card_folder(folder):
    cards = sorted(Path(folder).glob("spec/model/*/pulley_bias_fit.spice"))
    if len(cards) != 1:
        raise RecordError(f"{folder} holds {len(cards)} model cards, not one")
    return cards[0].parent


def card_value(card, name):
    text = (Path(card) / "pulley_bias_fit.spice").read_text()
    for word in text.split():
        key, _, value = word.partition("=")
        if key == name and value:
            return float(value)
    raise RecordError(f"the model card in {card} has no {name}")


def fit(condition, out, reuse):
    folder = Path(out) / fit_name(condition)
    if reuse:
        try:
            return card_folder(folder)
        except RecordError:
            pass
    print(f"records: fitting the model at {fit_name(condition)[4:]}", flush=True)
    command = ["signoff", "sim", CONFIG, "model", "--corner", condition.corner, "--samples", "0", "-j", "1",
               "--at", f"vdd={condition.vdd:g}", "--at", f"temp={condition.temp:g}", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = Path(f"{folder}.log")
    log.write_text(done.stdout + done.stderr)

    # signoff exits non-zero on a missed agreement row too, so judge the fit by its card
    try:
        return card_folder(folder)
    except RecordError as error:
        raise RecordError(f"the fit at {fit_name(condition)} failed (exit {done.returncode}), see {log}") from error


def fit_all(conditions, out, reuse, cores):
    with ThreadPoolExecutor(max_workers=cores) as pool:
        return dict(zip(conditions, pool.map(lambda condition: fit(condition, out, reuse), conditions)))


# Decks

def enable_wave(edges):
    """PWL points of EN from (time, high) pairs, each change a 1 ns edge."""
    points = ["0 0"]
    level = "0"
    for at, high in edges:
        points.append(f"{at:.12g} {level}")
        level = "{vdd}" if high else "0"
        points.append(f"{at + EDGE_S:.12g} {level}")
    return points


def model_deck(title, card, edges, stop, step, name):
    points = enable_wave(edges)
    lines = [
        f"pulley-bias {title}, loop model",
        f".include {card / 'header.spice'}",
        f".include {ROOT / 'model' / 'pulley_bias.spice'}",
        f".include {card / 'pulley_bias_fit.spice'}",
        f".include {ROOT / 'benches' / 'pb_bitcell.spice'}",
        f".include {ROOT / 'benches' / 'pb_array.spice'}",
        "",
        "* Supplies, array on its own rail",
        "vdd vdd 0 {vdd}",
        "vdda vdda 0 {vdd}",
        "",
        "* EN through 100 Ohm",
        "ven en_src 0 pwl(" + points[0],
    ]
    lines += [f"+ {point}" for point in points[1:]]
    lines += [
        "+ )",
        "ren en_src en 100",
        "cen en 0 5f",
        "",
        "* Generator and well load",
        "xdut vdd 0 en vpw pulley_bias",
        "xarray vdda 0 vpw pb_array",
        f"cwell vpw 0 {WELL_LOAD}",
        ".ic v(vpw)=0",
        "",
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        "save v(vdd) v(vpw) v(en)",
        f"tran {step:g} {stop:.12g} 0 {step:g}",
        f"write {name}.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def hold_edges():
    return [(WAKE_START_S, True), (WAKE_START_S + WAKE_LENGTH_S, False)]


def duty_edges(hold_s, long_cycle, cycles):
    """EN edges of a wake-up, then cycles of hold and refresh, one of them with twice the hold."""
    at = WAKE_START_S + WAKE_LENGTH_S
    edges = [(WAKE_START_S, True), (at, False)]
    if not 0 <= long_cycle < cycles:
        raise RecordError(f"cycle {long_cycle} is not one of the {cycles} cycles")
    for cycle in range(cycles):
        at += 2 * hold_s if cycle == long_cycle else hold_s
        edges.append((at, True))
        at += REFRESH_S
        edges.append((at, False))
    return edges


def cycle_count(hold_s):
    budget = DUTY_LENGTH_S - WAKE_START_S - WAKE_LENGTH_S
    cycles = int(budget // (hold_s + REFRESH_S)) - 1
    if cycles < 3:
        raise RecordError(f"a {hold_s / US:g} us hold leaves fewer than three cycles in the record")
    return cycles


def run_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"records: running {path}", flush=True)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RecordError(f"ngspice failed on {path} (exit {done.returncode}), see {folder / name}.log")
    plot = raw.read(str(folder / f"{name}.raw"))
    return (plot.axis.real, plot.trace("v(vpw)").real, plot.trace("v(en)").real,
            float(plot.trace("v(vdd)").real[-1]))


# Measurements

def longest_hold(time, vpw, en, vdd):
    """Hold to 20 mV of droop in us, and whether the run reached it."""
    # the model has no bias_ok net, and its bias runs whenever EN has been high for t_bias
    found = figures.hold_figures(time, vpw, en, en, vdd)
    if "hold_us" in found:
        return float(found["hold_us"]), True
    if "hold_beyond_us" in found:
        return float(found["hold_beyond_us"]), False
    raise RecordError("the well did not reach its held value with EN high")


def duty_hold(hold_us):
    """Hold length of the duty cycle in seconds, a fraction of the longest hold on a 0.1 us grid."""
    if not hold_us > 0:
        raise RecordError(f"the longest hold of {hold_us:g} us leaves no duty cycle")
    steps = int(HOLD_FRACTION * hold_us * US / HOLD_GRID_S + 1e-9)
    if steps < 1:
        raise RecordError(f"the longest hold of {hold_us:g} us is below the {HOLD_GRID_S / US:g} us grid")
    return steps * HOLD_GRID_S


def enable_times(time, en, vdd):
    high = np.asarray(en) > vdd / 2
    change = np.flatnonzero(high[1:] != high[:-1])
    rises, falls = [], []
    for index in change:
        at = measure.crossing_time(time[index:index + 2], en[index:index + 2], vdd / 2, "either")
        (rises if high[index + 1] else falls).append(at)
    return rises, falls


def cycle_figures(time, vpw, en, vdd):
    """Figures of each hold and the refresh after it, and the settled well of the wake-up."""
    time, vpw = measure._waveform(time, vpw, "vpw")
    rises, falls = enable_times(time, np.asarray(en, dtype=float), vdd)
    if len(rises) < 2 or len(falls) < 1 or falls[0] < rises[0]:
        raise RecordError("EN does not rise, fall and rise again")
    settled = measure.value_at(time, vpw, falls[0] - LEAD_S)
    cycles = []
    for number, (fall, again) in enumerate(zip(falls, rises[1:]), 1):
        if again < fall:
            raise RecordError(f"EN rises at {again / US:g} us before it falls at {fall / US:g} us")

        # each refresh ends before the next fall, or at the end of the data
        later = [edge for edge in falls if edge > again]
        end = later[0] - LEAD_S if later else time[-1]
        start = time[0] if number == 1 else (falls[number - 2] + rises[number - 1]) / 2
        keep = (time >= start) & (time <= end)
        found = figures.refresh_timing(time[keep], vpw[keep], en[keep], en[keep], vdd)
        if "held_v" not in found:
            raise RecordError(f"EN was not high long enough for the bias in cycle {number}")
        held = measure.value_at(time, vpw, fall - LEAD_S)
        window = (time >= fall) & (time <= end)
        cycles.append({
            "cycle": number,
            "hold_us": (again - fall) / US,
            "before_v": found["held_v"],
            "droop_mv": abs(found["held_v"] - held) * 1e3,
            "dip_mv": found["dip_mv"],
            "refresh_us": found["refresh_us"],
            "excursion_mv": float(np.max(np.abs(vpw[window] - settled))) * 1e3,
        })
    return settled, cycles


def summary(cycles, hold_s):
    """Worst figures of the regular cycles and the figures of the long one."""
    regular = [cycle for cycle in cycles if abs(cycle["hold_us"] - hold_s / US) < 0.5 * hold_s / US]
    long = [cycle for cycle in cycles if cycle not in regular]
    if not regular:
        raise RecordError("no cycle has the regular hold")
    worst = {name: measure.worst([cycle[name] for cycle in regular], "max")[1]
             for name in ("droop_mv", "dip_mv", "refresh_us", "excursion_mv")}
    worst["lowest_v"] = measure.worst([cycle["before_v"] for cycle in regular], "min")[1]
    worst["highest_v"] = measure.worst([cycle["before_v"] for cycle in regular], "max")[1]
    return worst, regular, long


def rises(time, vpw, fall_s, hold_us, well):
    """True where the well has moved up, not down, by the end of the hold."""
    return bool(measure.value_at(time, vpw, fall_s + hold_us * US) > well)


def hold_cell(hold_us, reached):
    return f"{hold_us:.1f}" if reached else f"more than {hold_us:.0f}"


# Records

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def label(condition):
    return f"{condition.corner}, {condition.vdd:g} V, {condition.temp:g} C"


def hold_run(condition, card, out):
    stop = WAKE_START_S + WAKE_LENGTH_S + HOLD_RUN_S
    wave = run_deck(Path(out) / fit_name(condition)[4:], "hold",
                    model_deck("longest hold", card, hold_edges(), stop, 10e-9, "hold"))
    hold_us, reached = longest_hold(*wave)
    fall = WAKE_START_S + WAKE_LENGTH_S
    well = measure.value_at(wave[0], wave[1], fall - LEAD_S)
    return hold_us, reached, well, reached and rises(wave[0], wave[1], fall, hold_us, well)


def duty_run(condition, card, out):
    hold_us, reached, _, _ = hold_run(condition, card, out)
    if not reached:
        raise RecordError(f"the well does not droop 20 mV within {hold_us:.0f} us at {label(condition)}")
    hold_s = duty_hold(hold_us)
    cycles = cycle_count(hold_s)
    edges = duty_edges(hold_s, cycles // 2, cycles)
    stop = edges[-1][0] + 1e-6
    folder = Path(out) / fit_name(condition)[4:]
    wave = run_deck(folder, "duty_cycle", model_deck("duty cycle", card, edges, stop, 10e-9, "duty_cycle"))
    settled, found = cycle_figures(*wave)

    # keep every cycle beside the deck
    names = list(found[0])
    lines = [",".join(names)] + [",".join(f"{cycle[name]:.6g}" for name in names) for cycle in found]
    (folder / "duty_cycle.csv").write_text("\n".join(lines) + "\n")
    for cycle in found:
        print(f"records: {label(condition)} cycle {cycle['cycle']}: hold {cycle['hold_us']:.1f} us, "
              f"well before refresh {cycle['before_v']:.4f} V, droop {cycle['droop_mv']:.2f} mV, "
              f"dip {cycle['dip_mv']:.2f} mV, refresh {cycle['refresh_us']:.2f} us, "
              f"excursion {cycle['excursion_mv']:.2f} mV", flush=True)
    worst, regular, long = summary(found, hold_s)
    return {"hold_us": hold_us, "duty_hold_us": hold_s / US, "cycles": len(found), "settled_v": settled,
            "close_us": card_value(card, "t_close"),
            "worst": worst, "long": long[0] if long else None, "time": wave[0], "vpw": wave[1],
            "folder": folder}


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def write_duty(results, cards, failures, out, output):
    lines = [
        "Duty cycle on the loop model",
        "============================",
        "",
        "This page is written by ``make duty-cycle``, and its figures come from the loop model with"
        " parameters fitted at each condition, in the run folders "
        + " and ".join(f"``{shown(cards[condition].parents[2])}``" for condition in cards)
        + f", with the duty-cycle runs in ``{shown(Path(out) / 'duty_cycle')}``.",
        "",
        "The model view of pulley_bias drives the bench's folded 16 by 16 array and 50 pF."
        f" EN is high for {WAKE_LENGTH_S / US:g} us to wake the generator, then holds with EN low alternate with"
        f" {REFRESH_S / US:g} us refreshes with EN high for about {DUTY_LENGTH_S / 1e-3:g} ms."
        f" The hold is {HOLD_FRACTION:.0%} of the longest hold at the condition (the time to 20 mV of droop on the"
        f" model), rounded down to {HOLD_GRID_S / US:g} us, and the middle cycle holds twice as long.",
        "",
        "The well before each refresh is read 10 ns before EN rises, the droop is its fall from the end of the"
        " refresh before, the dip is how far it falls further once EN rises, and the refresh time runs from EN"
        " to within 5 mV of the well at the end of the refresh. The excursion is the largest distance of the"
        " well from its settled value (the end of the wake-up) over the hold and the refresh after it.",
        "",
    ]
    rows = []
    for condition, record in results.items():
        worst = record["worst"]
        long = record["long"]
        rows.append([label(condition), f"{record['hold_us']:.2f}", f"{record['duty_hold_us']:.1f}",
                     f"{record['cycles']}", f"{record['settled_v']:.4f}",
                     f"{worst['lowest_v']:.4f} to {worst['highest_v']:.4f}", f"{worst['droop_mv']:.2f}",
                     f"{worst['dip_mv']:.2f}", f"{worst['refresh_us']:.2f}", f"{worst['excursion_mv']:.2f}",
                     f"{long['excursion_mv']:.2f}" if long else "none"])
    if rows:
        lines += table(["Condition", "Longest hold (us)", "Hold (us)", "Cycles", "Settled well (V)",
                        "Well before refresh (V)", "Droop (mV)", "Dip (mV)", "Refresh (us)",
                        "Excursion (mV)", "Excursion, double hold (mV)"], rows)
        lines += ["", "Droop, dip, refresh and excursion are the worst of the regular cycles.", ""]
    for condition, record in results.items():
        worst = record["worst"]["excursion_mv"]
        verdict = "stayed" if worst <= DROOP_LIMIT_V * 1e3 else "did not stay"
        text = (f"At {label(condition)} the well {verdict} within 20 mV of its settled value in the regular"
                f" cycles (largest excursion {worst:.1f} mV).")
        if record["long"]:
            text += (f" The cycle with the {2 * record['duty_hold_us']:.1f} us hold reached"
                     f" {record['long']['excursion_mv']:.1f} mV.")
        if record["worst"]["dip_mv"] > DROOP_LIMIT_V * 1e3:
            text += (f" The dip alone is {record['worst']['dip_mv']:.1f} mV, because the well goes on drooping"
                     f" after EN rises until the hold switch closes {record['close_us']:.2f} us later (t_close of"
                     " the card), so no hold length keeps this well within 20 mV.")
        lines += [text, ""]
    for condition, error in failures.items():
        lines += [f"At {label(condition)} the record failed: {error}", ""]
    lines += ["The model carries the array's junctions as transistors, and the leakage of the hold switch and the"
              " detector's well as a diode-like term (i_hold, v_hold) fitted at 0.2 and 0.35 V, so compare the longest hold with the"
              " transistor-level hold bench in the corner results before you size a refresh interval.", ""]
    lines += [".. image:: duty_cycle.png", "   :alt: Well voltage against time through the duty cycle", ""]
    Path(output).write_text("\n".join(lines))
    print(f"records: wrote {shown(output)}", flush=True)


def plot_duty(results, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(results), 1, sharex=True, figsize=(7, 2.2 * len(results) + 0.6), squeeze=False)
    for axis, (condition, record) in zip(axes[:, 0], results.items()):
        settled = record["settled_v"]
        axis.plot(record["time"] / US, record["vpw"], color="tab:blue", linewidth=0.6)
        axis.axhline(settled, color="tab:gray", linewidth=0.8)
        axis.axhline(settled - DROOP_LIMIT_V, color="tab:red", linestyle="--", linewidth=0.8)
        axis.set_ylim(settled - 4 * DROOP_LIMIT_V, settled + DROOP_LIMIT_V)
        axis.set_ylabel("VPW (V)")
        axis.set_title(f"{label(condition)}, {record['duty_hold_us']:.1f} us hold", fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[-1, 0].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)
    print(f"records: wrote {shown(output)}", flush=True)


def duty_cycle(args):
    cards = {}
    failures = {}
    with ThreadPoolExecutor(max_workers=args.cores) as pool:
        futures = {condition: pool.submit(fit, condition, args.out, args.reuse) for condition in DUTY_CONDITIONS}
        for condition, future in futures.items():
            try:
                cards[condition] = future.result()
            except RecordError as error:
                failures[condition] = str(error)
    results = {}
    for condition, card in cards.items():
        try:
            results[condition] = duty_run(condition, card, Path(args.out) / "duty_cycle")
        except (RecordError, measure.MeasureError, raw.RawError) as error:
            failures[condition] = str(error)
    write_duty(results, cards, failures, args.out, ROOT / "doc" / "duty_cycle.rst")
    if results:
        plot_duty(results, ROOT / "doc" / "duty_cycle.png")
    for condition, error in failures.items():
        print(f"records: {label(condition)} failed: {error}", file=sys.stderr)
    return 1 if failures else 0


def hold_conditions():
    return [Condition(corner, vdd, temp) for corner, vdd in SUPPLIES.items() for temp in TEMPERATURES]


def hold_one(condition, out, reuse):
    try:
        card = fit(condition, out, reuse)
        hold_us, reached, well, rising = hold_run(condition, card, Path(out) / "hold_temperature")
    except (RecordError, measure.MeasureError, raw.RawError) as error:
        return {"error": str(error)}
    print(f"records: {label(condition)}: {'hold' if reached else 'beyond'} {hold_us:.2f} us,"
          f" well {well:.4f} V", flush=True)
    return {"hold_us": hold_us, "reached": reached, "well_v": well, "rising": rising, "card": card}


def write_hold(results, out, output):
    folder = shown(out)
    lines = [
        "Longest hold against temperature",
        "================================",
        "",
        "This page is written by ``make hold-temperature``, and its figures come from the loop model with"
        f" parameters fitted at each condition, in the run folders ``{folder}/fit_<corner>_<supply>V_<temperature>C``,"
        f" with the hold runs in ``{folder}/hold_temperature``.",
        "",
        "The longest hold is the time from EN falling until the well has moved 20 mV in either direction,"
        " measured as the hold bench measures it. The model view of pulley_bias drives the bench's folded 16 by 16 array and 50 pF,"
        f" wakes with EN high for {WAKE_LENGTH_S / US:g} us and then holds for {HOLD_RUN_S / US:g} us."
        " Each corner runs at its own supply. Where the well has not drooped 20 mV by the end of the run,"
        " the table gives the run's length as a lower bound.",
        "",
        "The model carries the array's junctions as transistors, and the leakage of the hold switch and the"
        " detector's well as a diode-like term (i_hold, v_hold) fitted at 0.2 and 0.35 V. Check a hold near your refresh interval"
        " against the transistor-level hold bench in the corner results before you rely on it.",
        "",
    ]
    header = ["Corner"] + [f"{temp} C (us)" for temp in TEMPERATURES]
    holds, wells = [], []
    for corner, vdd in SUPPLIES.items():
        hold_row, well_row = [f"{corner}, {vdd:g} V"], [f"{corner}, {vdd:g} V"]
        for temp in TEMPERATURES:
            result = results[Condition(corner, vdd, temp)]
            if "error" in result:
                hold_row.append("failed")
                well_row.append("failed")
            else:
                hold_row.append(hold_cell(result["hold_us"], result["reached"]) + (", rising" if result["rising"] else ""))
                well_row.append(f"{result['well_v']:.4f}")
        holds.append(hold_row)
        wells.append(well_row)
    lines += table(header, holds)
    lines += ["", "A hold marked rising ended with the well 20 mV above its held value, because there the net"
              " current into the well outweighs the array's forward leakage. Elsewhere the well when EN falls"
              " sets the droop, because the array's junctions leak exponentially with forward bias:", ""]
    lines += table(["Corner"] + [f"{temp} C (V)" for temp in TEMPERATURES], wells)
    lines.append("")
    resting = [label(condition) for condition, result in results.items()
               if "error" not in result and not result["reached"] and result["well_v"] < figures.RAIL_LOW_V]
    if resting:
        lines += ["Where the well rests below 20 mV and holds beyond the run (" + "; ".join(resting) + "),"
                  " the array's junctions are not forward biased, and only their reverse leakage moves the well.", ""]
    for condition, result in results.items():
        if "error" in result:
            lines += [f"At {label(condition)} the record failed: {result['error']}", ""]
    lines += [".. image:: hold_temperature.png", "   :alt: Longest hold against temperature at each corner", ""]
    Path(output).write_text("\n".join(lines))
    print(f"records: wrote {shown(output)}", flush=True)


def plot_hold(results, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, vdd in SUPPLIES.items():
        points = [(temp, results[Condition(corner, vdd, temp)]) for temp in TEMPERATURES]
        points = [(temp, result) for temp, result in points if "error" not in result]
        line, = axis.plot([temp for temp, result in points if result["reached"]],
                          [result["hold_us"] for temp, result in points if result["reached"]],
                          marker="o", label=f"{corner}, {vdd:g} V")

        # open markers stand for holds longer than the run
        beyond = [(temp, result["hold_us"]) for temp, result in points if not result["reached"]]
        if beyond:
            axis.plot(*zip(*beyond), marker="^", linestyle="none", markerfacecolor="none", color=line.get_color())
    axis.set_yscale("log")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("longest hold (us)")
    axis.set_xticks(TEMPERATURES)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Time for the well to move 20 mV, loop model (open: beyond the run)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)
    print(f"records: wrote {shown(output)}", flush=True)


def hold_temperature(args):
    conditions = hold_conditions()
    with ThreadPoolExecutor(max_workers=args.cores) as pool:
        results = dict(zip(conditions, pool.map(lambda condition: hold_one(condition, args.out, args.reuse),
                                                conditions)))
    write_hold(results, args.out, ROOT / "doc" / "hold_temperature.rst")
    plot_hold(results, ROOT / "doc" / "hold_temperature.png")
    failed = [condition for condition, result in results.items() if "error" in result]
    for condition in failed:
        print(f"records: {label(condition)} failed: {results[condition]['error']}", file=sys.stderr)
    return 1 if failed else 0


RECORDS = {"duty-cycle": duty_cycle, "hold-temperature": hold_temperature}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pulley.records",
                                     description="Write a long record on the loop model.")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--out", default=str(ROOT / "build" / "records"), help="folder for fits and runs")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="keep a fit whose card is already in --out")
    args = parser.parse_args(argv)
    if not OSDI.exists():
        print(f"records: {OSDI} is missing, run make model", file=sys.stderr)
        return 1
    return RECORDS[args.record](args)


if __name__ == "__main__":
    sys.exit(main())
