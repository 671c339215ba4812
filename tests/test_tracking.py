# Threshold tracking tests

import math

import numpy as np
import pytest

from pulley import tracking
from pulley.tracking import Device, TrackingError

SWEEP = np.linspace(0.0, 1.8, 901)
SLOPE_V = 0.1 / math.log(10)


def subthreshold(vgs, crossing, w, l, polarity=1):
    # 100 mV per decade, passing 100 nA x W/L exactly at the crossing
    target = tracking.CURRENT_PER_SQUARE_A * w / l
    return polarity * target * np.exp((np.asarray(vgs) - crossing) / SLOPE_V)


def device(role, name, kind, w=1.0, l=1.0):
    return Device(role, name, f"sky130_fd_pr__{kind}fet_01v8", w, l, f"w={w} l={l}")


DEVICES = {
    "n1": device("detector", "n1", "n", 20, 1),
    "p1": device("detector", "p1", "p", 25, 0.35),
    "pd": device("array", "pd", "n", 0.84, 0.15),
    "pu": device("array", "pu", "p", 0.42, 0.15),
}


# Threshold extraction

@pytest.mark.parametrize("crossing", [0.3123, 0.5, 0.8777])
@pytest.mark.parametrize("w, l", [(20, 1), (0.42, 0.15)])
def test_threshold_finds_known_crossing(crossing, w, l):
    print(f"NMOS {w}/{l}, crossing {crossing} V")
    found = tracking.threshold(SWEEP, subthreshold(SWEEP, crossing, w, l), w, l, 1)
    assert found == pytest.approx(crossing, abs=1e-6)


def test_threshold_of_pmos_keeps_its_sign():
    current = subthreshold(SWEEP, 0.7, 25, 0.35, polarity=-1)
    assert tracking.threshold(SWEEP, current, 25, 0.35, -1) == pytest.approx(0.7, abs=1e-6)


def test_threshold_rejects_current_of_the_wrong_sign():
    current = subthreshold(SWEEP, 0.7, 25, 0.35)
    with pytest.raises(TrackingError, match="wrong sign"):
        tracking.threshold(SWEEP, current, 25, 0.35, -1)


def test_threshold_uses_width_over_length():
    # The same curve read with twice the W/L crosses one 100 mV decade slope times log10(2) later
    current = subthreshold(SWEEP, 0.5, 10, 1)
    found = tracking.threshold(SWEEP, current, 20, 1, 1)
    assert found == pytest.approx(0.5 + 0.1 * math.log10(2), abs=1e-6)


def test_threshold_without_a_crossing_fails():
    current = subthreshold(SWEEP, 2.5, 1, 1)
    with pytest.raises(TrackingError, match="does not cross"):
        tracking.threshold(SWEEP, current, 1, 1, 1)


@pytest.mark.parametrize("change", ["nan", "short", "reversed", "shape"])
def test_threshold_rejects_garbled_sweeps(change):
    vgs, current = SWEEP.copy(), subthreshold(SWEEP, 0.5, 1, 1)
    if change == "nan":
        current[100] = np.nan
    elif change == "short":
        vgs, current = vgs[:3], current[:3]
    elif change == "reversed":
        vgs = vgs[::-1]
    else:
        current = current[:-1]
    with pytest.raises(TrackingError):
        tracking.threshold(vgs, current, 1, 1, 1)


# Ratios

def test_ratio_of_half_the_shift():
    shifts = {"n1": 0.030, "pd": 0.060}
    assert tracking.ratio(DEVICES["n1"], DEVICES["pd"], shifts) == pytest.approx(0.5)


def test_ratio_keeps_a_sign_flip():
    shifts = {"p1": -0.055, "pu": 0.110}
    assert tracking.ratio(DEVICES["p1"], DEVICES["pu"], shifts) == pytest.approx(-0.5)


def test_ratio_of_swapped_roles_fails():
    shifts = {"n1": 0.030, "pd": 0.060}
    with pytest.raises(TrackingError, match="detector device over an array device"):
        tracking.ratio(DEVICES["pd"], DEVICES["n1"], shifts)


def test_ratio_across_polarities_fails():
    shifts = {"n1": 0.030, "pu": 0.060}
    with pytest.raises(TrackingError, match="opposite polarity"):
        tracking.ratio(DEVICES["n1"], DEVICES["pu"], shifts)


def test_ratio_without_an_array_shift_fails():
    shifts = {"n1": 0.0, "pd": 0.0}
    with pytest.raises(TrackingError, match="too small"):
        tracking.ratio(DEVICES["n1"], DEVICES["pd"], shifts)


def test_skew_ratio_known_answer():
    # sf-like: detector N1 -28, P1 +55 mV; array pull-down -70, pull-up +160 mV
    shifts = {"n1": -0.028, "p1": 0.055, "pd": -0.070, "pu": 0.160}
    assert tracking.skew_ratio(DEVICES, shifts) == pytest.approx((-0.083) / (-0.230))


def test_skew_ratio_of_twice_the_skew():
    shifts = {"n1": 0.040, "p1": -0.040, "pd": 0.020, "pu": -0.020}
    assert tracking.skew_ratio(DEVICES, shifts) == pytest.approx(2.0)


def test_skew_ratio_with_swapped_devices_fails():
    swapped = dict(DEVICES, n1=DEVICES["p1"], p1=DEVICES["n1"])
    shifts = {"n1": 0.040, "p1": -0.040, "pd": 0.020, "pu": -0.020}
    with pytest.raises(TrackingError):
        tracking.skew_ratio(swapped, shifts)


# Netlist input

def test_read_device_from_the_detector():
    found = tracking.read_device("detector", "n1", tracking.DETECTOR, "xn1a")
    assert (found.model, found.w, found.l, found.polarity) == ("sky130_fd_pr__nfet_01v8", 20.0, 1.0, 1)
    assert "as=" in found.parameters and "pd=" in found.parameters


def test_read_device_missing_instance_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("xother d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58\n")
    with pytest.raises(TrackingError, match="no instance"):
        tracking.read_device("detector", "n1", path, "xn1a")


def test_read_device_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        tracking.read_device("detector", "n1", tmp_path / "absent.spice", "xn1a")


@pytest.mark.parametrize("line", [
    "xn1a d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n",
    "xn1a d g s b sky130_fd_pr__nfet_01v8 w=1u? l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58\n",
    "xn1a d g s sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58\n",
])
def test_read_device_garbled_line_fails(tmp_path, line):
    path = tmp_path / "cell.spice"
    path.write_text(line)
    with pytest.raises(TrackingError):
        tracking.read_device("detector", "n1", path, "xn1a")


def test_main_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tracking.main() == 1
