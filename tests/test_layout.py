"""Layout script"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("draw", ROOT / "layout" / "draw.py")
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)


def ports(cell):
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise AssertionError(f"{cell} has no .subckt line")


def test_cuts_are_centred_and_counted():
    assert draw.stack(0.0, 1.0, 0.17, 0.17) == [0.16, 0.5, 0.84]
    assert draw.stack(0.0, 0.2, 0.17, 0.17) == [0.1]
    assert draw.stack(2.0, 3.7, 0.2, 0.8) == [2.35, 3.35]


def test_serpentine_alternates_its_ends():
    segments = draw.chain(["a", None, None, "b"], [1.0, 2.0, 3.0], "k")
    assert segments == [("a", "_k1", 1.0), ("_k2", "_k1", 2.0), ("_k2", "b", 3.0)]


def test_resistor_joints_give_pins_only_to_named_nets():
    build = draw.resistors(draw.chain(["a", None, "t", None, "c"], [10.0] * 4, "k"), 0.5)
    device = build(draw.Layout("scratch"), 0.0, 0.0)
    pins = sorted((net, side) for net, _, _, side, _ in device.pins)
    assert pins == [("a", "down"), ("c", "down"), ("t", "down")]


def test_fingers_take_their_nets_from_the_columns():
    build = draw.fet("n", "d", "g", "s", "VSS", 2.0, 0.5, nf=3)
    device = build(draw.Layout("scratch"), 0.0, 0.0)
    ups = sorted(net for net, _, _, side, _ in device.pins if side == "up")
    downs = sorted(net for net, _, _, side, _ in device.pins if side == "down")
    assert ups == ["d", "d", "g"]
    assert downs == ["VSS", "s"]


@pytest.mark.parametrize("cell", ["pb_ota", "pb_det", "pb_hold"])
def test_every_port_is_labelled_on_metal(cell):
    print(f"drawing {cell}")
    lay = draw.CELLS[cell]()
    labels = {label.text for label in lay.cell.labels if (label.layer, label.texttype) == draw.TEXT["met4"]}
    missing = set(ports(cell)) - labels
    assert not missing, f"{cell} lacks port labels {sorted(missing)}"
