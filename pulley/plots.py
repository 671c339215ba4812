# Datasheet plots from bench raw files

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import numpy as np

from pulley import raw

US = 1e-6
CORNERS = ["tt", "ss_cold", "ff_hot", "sf", "fs"]


def wake(folder, output):
    plot = raw.read(os.path.join(folder, "wake.raw"))
    time = plot.axis / US
    figure, (well, sense) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    well.plot(time, plot.trace("v(vpw)").real, color="tab:blue")
    well.set_ylabel("VPW (V)")
    well.grid(True, alpha=0.3)
    sense.plot(time, plot.trace("v(xdut.xcore.detect)").real, color="tab:red", label="DETECT")
    sense.plot(time, plot.trace("v(xdut.xcore.ref)").real, color="tab:gray", linestyle="--", label="REF")
    sense.set_ylabel("V")
    sense.set_xlabel("time (us)")
    sense.legend(loc="lower right")
    sense.grid(True, alpha=0.3)
    figure.suptitle("Wake-up from EN at 1 us, tt, drawn cells extracted")
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    print(f"wrote {output}")


def _spec(run, bench, case):
    return os.path.join(run, "spec", bench, case)


def _save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)
    print(f"wrote {output}")


def _well_against_time(figure, axis, title, output):
    axis.set_xlim(0, 8)
    axis.set_xlabel("time (us), EN rises at 1 us")
    axis.set_ylabel("VPW (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="center right")
    axis.set_title(title)
    _save(figure, output)


def wake_corners(run, output):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        plot = raw.read(os.path.join(_spec(run, "wake", corner), "wake.raw"))
        axis.plot(plot.axis / US, plot.trace("v(vpw)").real, label=corner)
    _well_against_time(figure, axis, "Wake-up at each corner, drawn cells extracted", output)


def model_wake(run, output):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for index, corner in enumerate(CORNERS):
        folder = _spec(run, "model", corner)
        core = raw.read(os.path.join(folder, "core_wake.raw"))
        model = raw.read(os.path.join(folder, "model_wake.raw"))
        color = f"C{index}"
        axis.plot(core.axis / US, core.trace("v(vpw)").real, color=color, label=corner)
        axis.plot(model.axis / US, model.trace("v(vpw)").real, color=color, linestyle="--")
    _well_against_time(figure, axis, "Core (solid) and Verilog-A model (dashed)", output)


def balance_temperature(run, output):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for case, label in (("tt_temp_0", "0 C"), ("tt", "27 C"), ("tt_temp_85", "85 C")):
        plot = raw.read(os.path.join(_spec(run, "balance", case), "balance.raw"))
        error = plot.trace("v(detect)").real - plot.trace("v(ref)").real
        axis.plot(plot.axis, error * 1e3, label=label)
    axis.axhline(0, color="gray", linewidth=0.8)
    axis.set_xlabel("detector well PWS (V)")
    axis.set_ylabel("DETECT - REF (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    axis.set_title("Detector balance against temperature, tt, pb_det extracted")
    _save(figure, output)


def loop_gain(run, output):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for load in ("20p", "50p", "100p"):
        plot = raw.read(os.path.join(_spec(run, "loop", f"tt_cwell_{load}"), "loop.raw"))
        frequency = plot.axis.real
        gain = -plot.trace("v(vpw)") / plot.trace("v(pws)")
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{load}F")
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    magnitude.set_ylabel("|T| (dB)")
    magnitude.grid(True, alpha=0.3)
    magnitude.legend()
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, alpha=0.3)
    figure.suptitle("Loop gain at tt, 0.2 V well")
    _save(figure, output)


PLOTS = {"wake": wake, "wake_corners": wake_corners, "model_wake": model_wake,
         "balance_temperature": balance_temperature, "loop_gain": loop_gain}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a bench's raw file.")
    parser.add_argument("bench", choices=sorted(PLOTS))
    parser.add_argument("folder")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        PLOTS[args.bench](args.folder, args.output)
    except raw.RawError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
