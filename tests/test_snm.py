# Read noise margin tests

import numpy as np
import pytest

from pulley import raw, snm
from pulley.measure import MeasureError

VDD = 1.8
SWEEP = np.linspace(0.0, VDD, 1801)


def linear_inverter(sweep, trip, gain):
    return np.clip(VDD / 2 - gain * (sweep - trip), 0.0, VDD)


def tanh_inverter(sweep, trip, gain):
    return VDD / 2 * (1 - np.tanh(gain * (sweep - trip) / VDD))


def pair(trip_q, trip_qb, gain, inverter=linear_inverter):
    # q's inverter reads qb, and qb's inverter reads q
    return SWEEP, inverter(SWEEP, trip_q, gain), SWEEP, inverter(SWEEP, trip_qb, gain)


def largest_square(qb_in, q_out, q_in, qb_out):
    # Grow a square from each point of the q curve until its far corner leaves the lobe
    lobe = 0.0
    for x, y in zip(q_out, qb_in):
        low, high = 0.0, VDD
        for _ in range(40):
            side = (low + high) / 2
            inside = y + side <= np.interp(x + side, q_in, qb_out) and x + side <= VDD
            low, high = (side, high) if inside else (low, side)
        lobe = max(lobe, low)
    return lobe


@pytest.mark.parametrize("gain", [2.0, 4.0, 10.0])
def test_symmetric_linear_pair_matches_closed_form(gain):
    expected = VDD / 2 * (1 - 1 / gain)
    q_low, q_high = snm.butterfly_lobes(*pair(VDD / 2, VDD / 2, gain))
    print(f"gain {gain:g}: lobes {q_low:.4f} and {q_high:.4f} V, expected {expected:.4f} V")
    assert q_low == pytest.approx(expected, abs=1e-3)
    assert q_high == pytest.approx(expected, abs=1e-3)


def test_tanh_pair_matches_a_direct_square_search():
    curves = pair(0.8, 0.8, 6.0, tanh_inverter)
    q_low, _ = snm.butterfly_lobes(*curves)
    direct = largest_square(*curves)
    print(f"rotated {q_low:.4f} V, direct search {direct:.4f} V")
    assert q_low == pytest.approx(direct, abs=2e-3)
    assert 0.3 < q_low < 0.8


@pytest.mark.parametrize("trips, lobes", [
    ((0.6, 0.8), (0.8, 0.6)),
    ((0.8, 0.6), (0.6, 0.8)),
])
def test_unequal_lobes_in_both_orders_pick_the_smaller(trips, lobes):
    # Steep inverters make each lobe a rectangle bounded by the two trip points
    curves = pair(*trips, gain=1000.0)
    measured = snm.butterfly_lobes(*curves)
    print(f"trips {trips}: lobes {measured[0]:.4f} and {measured[1]:.4f} V")
    assert measured == pytest.approx(lobes, abs=3e-3)
    assert snm.read_snm(*curves) == pytest.approx(0.6, abs=3e-3)


def test_swapped_curves_change_the_lobes():
    qb_in, q_out, q_in, qb_out = pair(0.6, 0.8, gain=1000.0)
    assert snm.butterfly_lobes(q_in, qb_out, qb_in, q_out) == pytest.approx((0.6, 0.8), abs=3e-3)


def test_read_disturb_shrinks_the_margin():
    clean = snm.read_snm(*pair(0.8, 0.8, 4.0))
    low = np.maximum(linear_inverter(SWEEP, 0.8, 4.0), 0.3)
    disturbed = snm.read_snm(SWEEP, low, SWEEP, low)
    print(f"clean {clean:.4f} V, with a 0.3 V low level {disturbed:.4f} V")
    assert disturbed < clean - 0.1


def test_cell_that_cannot_hold_one_value_reads_zero():
    qb_in, q_out, q_in, _ = pair(0.6, 0.8, gain=1000.0)
    stuck_high = np.clip(VDD / 2 - 1000.0 * (SWEEP - 0.8), 1.0, VDD)
    q_low, q_high = snm.butterfly_lobes(qb_in, q_out, q_in, stuck_high)
    assert q_high == 0.0
    assert q_low > 0.5
    assert snm.read_snm(qb_in, q_out, q_in, stuck_high) == 0.0


def garbled():
    sweep, out = SWEEP.copy(), linear_inverter(SWEEP, 0.9, 4.0)
    with_nan = out.copy()
    with_nan[100] = np.nan
    backwards = sweep.copy()
    backwards[10], backwards[11] = backwards[11], backwards[10]
    return {
        "nan": (sweep, with_nan),
        "short output": (sweep, out[:-1]),
        "empty": (np.array([]), np.array([])),
        "too few points": (sweep[:3], out[:3]),
        "sweep out of order": (backwards, out),
        "rising output": (sweep, out[::-1]),
        "gently rising output": (sweep, 0.2 + sweep / 4),
        "two-dimensional": (np.vstack([sweep, sweep]), np.vstack([out, out])),
    }


@pytest.mark.parametrize("case", sorted(garbled()))
def test_garbled_curve_raises(case):
    sweep, out = garbled()[case]
    good = linear_inverter(SWEEP, 0.9, 4.0)
    with pytest.raises(MeasureError):
        snm.butterfly_lobes(sweep, out, SWEEP, good)
    with pytest.raises(MeasureError):
        snm.butterfly_lobes(SWEEP, good, sweep, out)


def test_curves_that_never_meet_raise():
    short = np.linspace(0.0, 0.2, 21)
    high = VDD - short / 2
    with pytest.raises(MeasureError, match="overlap"):
        snm.butterfly_lobes(short, high, short, high)


def test_missing_or_garbled_raw_file_raises(tmp_path):
    with pytest.raises(raw.RawError):
        snm.butterfly(tmp_path / "absent.raw")
    broken = tmp_path / "broken.raw"
    broken.write_bytes(b"Title: x\nPlotname: DC transfer characteristic\nNo. Variables: 3\n")
    with pytest.raises(raw.RawError):
        snm.butterfly(broken)


@pytest.mark.parametrize("values", [(0.40, 0.44, 0.35), (0.35, 0.44, 0.40)])
def test_spread_in_either_order(values):
    assert snm.spread(values) == pytest.approx(0.09)


def test_spread_of_one_value_raises():
    with pytest.raises(MeasureError):
        snm.spread([0.4])


HEADER = """* ff
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.temp 85
"""


def test_header_swaps_the_three_process_files():
    swapped = snm.process_header(HEADER, "ff", "fs")
    assert "parameters_fet_fs.spice" in swapped
    assert "corners/fs.spice" in swapped
    assert "corners/fs/specialized_cells.spice" in swapped
    assert "_ff" not in swapped and "/ff" not in swapped
    assert ".temp 85" in swapped


@pytest.mark.parametrize("line", ["parameters_fet_ff", "corners/ff.spice", "corners/ff/specialized"])
def test_header_without_a_process_line_raises(line):
    kept = "\n".join(text for text in HEADER.splitlines() if line not in text)
    with pytest.raises(snm.BenchError):
        snm.process_header(kept, "ff", "fs")


def test_header_for_another_process_raises():
    with pytest.raises(snm.BenchError):
        snm.process_header(HEADER, "tt", "fs")


def test_open_bitcell_moves_every_storage_gate():
    text = snm.open_bitcell(snm.BITCELL.read_text())
    print(text)
    assert text.startswith(".subckt pb_bitcell_open bl blb wl VDD VSS vpw q_gate qb_gate")
    devices = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert len(devices) == 6
    assert sorted(tokens[2] for tokens in devices) == ["q_gate"] * 2 + ["qb_gate"] * 2 + ["wl"] * 2
    for tokens in devices:
        if tokens[2] == "qb_gate":
            assert "q" in (tokens[1], tokens[3])


def test_open_bitcell_of_another_cell_raises():
    with pytest.raises(snm.BenchError):
        snm.open_bitcell(".subckt other a b\nr1 a b 1k\n.ends other\n")
