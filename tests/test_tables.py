# gm/ID table and deck tests

import numpy as np
import pytest

from pulley import tables
from pulley.tables import Table, TableError, lookup


def synthetic_table():
    # give gm/ID a peak of 25 at VGS = 0.1 V and a fall as 25 / (1 + 12 Vov) above VTH = 0.5 V
    vgs = np.linspace(0, 1.8, 181)
    gm_id = 25 / (1 + 12 * np.clip(vgs - 0.5, 0, None))
    gm_id[vgs < 0.1] = 24 + 10 * vgs[vgs < 0.1]
    steps = (gm_id[1:] + gm_id[:-1]) / 2 * np.diff(vgs)
    columns = {key: [] for key in tables.COLUMNS}
    for length in (1.0, 4.0):
        current = 1e-12 / length * np.exp(np.concatenate(([0.0], np.cumsum(steps))))
        for key, value in (("L", np.full_like(vgs, length)), ("vgs", vgs), ("id_per_w", current),
                           ("gm_id", gm_id), ("gds_id", gm_id / 100), ("gain", np.full_like(vgs, 100.0)),
                           ("ft", gm_id * 1e7), ("vth", np.full_like(vgs, 0.5))):
            columns[key] += list(value)
    return Table(columns, "synthetic")


def test_lookup_by_gm_id_interpolates_above_the_peak():
    point = lookup(synthetic_table(), 1.0, gm_id=10.0)
    print(f"vgs {point['vgs']:.4f} V at gm/ID 10, expected 0.625 V")
    assert point["gm_id"] == pytest.approx(10.0)
    assert point["vgs"] == pytest.approx(0.625, abs=0.003)
    assert point["ft"] == pytest.approx(1e8)


def test_lookup_by_current_density_returns_its_gm_id():
    table = synthetic_table()
    point = lookup(table, 4.0, gm_id=5.0)
    again = lookup(table, 4.0, id_per_w=point["id_per_w"])
    assert again["gm_id"] == pytest.approx(5.0, rel=0.02)
    assert again["id_per_w"] == pytest.approx(point["id_per_w"])


def test_lookup_out_of_range_or_unknown_length_raises():
    table = synthetic_table()
    with pytest.raises(TableError):
        lookup(table, 1.0, gm_id=40.0)
    with pytest.raises(TableError):
        lookup(table, 2.0, gm_id=10.0)
    with pytest.raises(TableError):
        lookup(table, 1.0)


def test_slope_factor_from_peak_gm_id():
    table = synthetic_table()
    thermal = tables.BOLTZMANN_OVER_Q * (27 + 273.15)
    assert tables.slope_factor(table, 1.0) == pytest.approx(1 / (25 * thermal), rel=0.01)


def test_gmid_deck_sets_one_thread_and_junction_areas():
    deck = tables.gmid_deck("pfet_01v8", "/kit/sky130.lib.spice")
    assert ".option num_threads=1" in deck and "set num_threads=1" in deck
    assert deck.count("sky130_fd_pr__pfet_01v8 w=2") == len(tables.LENGTHS)
    assert "as=0.58 ad=0.58 ps=4.58 pd=4.58" in deck
    assert "vgs vdd g 0" in deck


def test_missing_kit_raises(tmp_path):
    with pytest.raises(TableError):
        tables.library(tmp_path)
