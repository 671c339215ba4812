"""Layout plots of the drawn cells"""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Drawn in this order, lowest first
LAYERS = [
    ((64, 18), "deep n-well", "#b0a0ff"),
    ((64, 20), "n-well", "#d8d0a0"),
    ((65, 20), "diffusion", "#40b040"),
    ((65, 44), "tap", "#80e080"),
    ((66, 20), "poly", "#e03030"),
    ((66, 13), "poly resistor", "#ff9090"),
    ((67, 20), "li", "#a0a0ff"),
    ((68, 20), "met1", "#3060ff"),
    ((69, 20), "met2", "#ff60ff"),
    ((70, 20), "met3", "#40d0d0"),
    ((89, 44), "MIM", "#ffa000"),
    ((71, 20), "met4", "#808080"),
]
CELLS = ["pb_ota", "pb_det", "pb_hold"]


def plot(gds, png):
    library = gdstk.read_gds(str(gds))
    cell = library.top_level()[0]
    figure, axes = plt.subplots(figsize=(6, 6), dpi=110)
    handles = []
    for (layer, datatype), name, colour in LAYERS:
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]
        if not shapes:
            continue
        alpha = 0.25 if layer in (70, 71) else 0.6
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {x1 - x0:.0f} by {y1 - y0:.0f} um (layout/draw.py)")
    axes.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(folder, out):
    for name in CELLS:
        png = Path(out) / f"layout_{name}.png"
        print(f"plotting {name} into {png}")
        plot(Path(folder) / f"{name}.gds", png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
