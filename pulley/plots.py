# Datasheet plots from bench raw files

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from pulley import raw

US = 1e-6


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
    figure.suptitle("Wake-up from EN at 1 us, tt, schematic")
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    print(f"wrote {output}")


PLOTS = {"wake": wake}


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
