# Raw file reader tests

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pulley import raw
from pulley.measure import crossing_time, time_constant, value_at
from pulley.raw import RawError

DECK = Path(__file__).parent / "cases" / "rc_step.spice"
TAU = 1e-6
EDGE = 1.0005e-6


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    # run the RC deck, and fail rather than skip when ngspice is missing
    folder = tmp_path_factory.mktemp("rc")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(DECK, folder / DECK.name)
    print(f"running ngspice on {DECK.name} in {folder}")
    done = subprocess.run([ngspice, "-b", DECK.name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def damaged(folder, name, tmp_path, change):
    data = bytearray((folder / name).read_bytes())
    data = change(data)
    target = tmp_path / f"damaged_{name}"
    target.write_bytes(bytes(data))
    return target


def data_start(data):
    for marker in (b"Binary:\n", b"Values:\n"):
        at = data.find(marker)
        if at >= 0:
            return at + len(marker)
    raise AssertionError("no data marker")


def test_binary_transient_reads_known_rc_step(raw_files):
    plot = raw.read(raw_files / "rc_tran.raw")
    t, out = plot.axis, plot.trace("v(out)")
    print(f"{plot}, traces {plot.names}")
    assert plot.kind == "tran" and plot.axis_name == "time"
    assert crossing_time(t, out, 0.5) == pytest.approx(EDGE + TAU * math.log(2), abs=2e-9)
    assert time_constant(t, out, EDGE) == pytest.approx(TAU, rel=0.01)
    assert value_at(t, out, 6e-6) == pytest.approx(1 - math.exp(-5e-6 / TAU), abs=2e-3)
    current = plot.trace("i(vin)")
    assert current[-1] == pytest.approx(-(1 - out[-1]) / 1e3, rel=1e-3)


def test_ascii_transient_matches_binary(raw_files):
    binary = raw.read(raw_files / "rc_tran.raw")
    ascii = raw.read(raw_files / "rc_tran_ascii.raw")
    assert np.allclose(ascii.axis, binary.axis, rtol=1e-12)
    assert np.allclose(ascii.trace("v(out)"), binary.trace("v(out)"), rtol=1e-12, atol=1e-15)


def test_ac_trace_is_complex_with_a_real_frequency_axis(raw_files):
    plot = raw.read(raw_files / "rc_ac.raw")
    gain = plot.trace("v(out)")
    assert plot.kind == "ac" and plot.axis.dtype == float and np.iscomplexobj(gain)
    corner = 1 / (2 * math.pi * 1e3 * 1e-9)
    expected = 1 / (1 + 1j * plot.axis / corner)
    assert np.allclose(gain, expected, rtol=1e-3)


def test_trace_names_are_case_insensitive(raw_files):
    plot = raw.read(raw_files / "rc_tran.raw")
    assert np.array_equal(plot.trace("V(OUT)"), plot.trace("out"))
    assert "I(VIN)" in plot


def test_absent_trace_raises(raw_files):
    plot = raw.read(raw_files / "rc_tran.raw")
    with pytest.raises(RawError):
        plot.trace("v(vpw)")


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawError):
        raw.read(tmp_path / "absent.raw")


@pytest.mark.parametrize("cut", ["short_final_point", "whole_points", "header_only"])
def test_truncated_binary_raises(raw_files, tmp_path, cut):
    def change(data):
        start = data_start(data)
        if cut == "short_final_point":
            return data[:-12]
        if cut == "whole_points":
            return data[:len(data) - 10 * 4 * 8]
        return data[:start]
    with pytest.raises(RawError, match="truncated|no points|cut short"):
        raw.read(damaged(raw_files, "rc_tran.raw", tmp_path, change))


@pytest.mark.parametrize("cut", ["inside_final_value", "at_a_line"])
def test_truncated_ascii_raises(raw_files, tmp_path, cut):
    def change(data):
        if cut == "inside_final_value":
            return data.rstrip()[:-3]
        lines = data.split(b"\n")
        return b"\n".join(lines[:len(lines) // 2]) + b"\n"
    with pytest.raises(RawError, match="truncated"):
        raw.read(damaged(raw_files, "rc_tran_ascii.raw", tmp_path, change))


def test_header_claiming_more_points_raises(raw_files, tmp_path):
    def change(data):
        text = bytes(data)
        points = int(text.split(b"No. Points:")[1].split(b"\n")[0])
        return bytearray(text.replace(f"No. Points: {points}".encode(), f"No. Points: {points + 1}".encode()))
    with pytest.raises(RawError, match="truncated"):
        raw.read(damaged(raw_files, "rc_tran.raw", tmp_path, change))


def test_garbled_header_raises(raw_files, tmp_path):
    def change(data):
        return bytearray(bytes(data).replace(b"No. Variables: 4", b"No. Variables: 4x"))
    with pytest.raises(RawError, match="garbled"):
        raw.read(damaged(raw_files, "rc_tran.raw", tmp_path, change))


def test_binary_noise_in_header_raises(raw_files, tmp_path):
    def change(data):
        data[20:60] = np.random.default_rng(3).integers(128, 256, 40, dtype=np.uint8).tobytes()
        return data
    with pytest.raises(RawError):
        raw.read(damaged(raw_files, "rc_tran.raw", tmp_path, change))


def test_nan_in_binary_section_raises(raw_files, tmp_path):
    def change(data):
        start = data_start(data)
        middle = start + (len(data) - start) // 2 // 8 * 8
        data[middle:middle + 8] = b"\xff" * 8
        return data
    with pytest.raises(RawError, match="NaN"):
        raw.read(damaged(raw_files, "rc_tran.raw", tmp_path, change))


def test_scrambled_time_axis_raises(raw_files, tmp_path):
    def change(data):
        start = data_start(data)
        row = 4 * 8
        first, second = start + 100 * row, start + 200 * row
        data[first:first + 8], data[second:second + 8] = data[second:second + 8], data[first:first + 8]
        return data
    with pytest.raises(RawError, match="not increasing"):
        raw.read(damaged(raw_files, "rc_tran.raw", tmp_path, change))


def test_trailing_garbage_raises(raw_files, tmp_path):
    with pytest.raises(RawError):
        raw.read(damaged(raw_files, "rc_tran.raw", tmp_path, lambda data: data + b"\x00\x13junk"))
