# ======================================================================
# test_oscillator.py : monotone oscillator curve
# ======================================================================

import json

import numpy as np
import pytest

from model import FitError
from model.oscillator import Curve

VDD = 0.70


def points(bands=range(8), slope=1.0):
    return [{"band": band, "vctrl": v, "f_hz": (4.0 + band) * 1e9 * (1 + slope * 0.9 * (v - 0.35))}
            for band in bands for v in (0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55)]


def test_passes_through_every_point():
    curve = Curve(points(), VDD)
    for point in points():
        assert curve.frequency(point["band"], point["vctrl"]) == pytest.approx(point["f_hz"], rel=1e-12)


def test_gain_and_inverse_of_a_straight_band():
    curve = Curve(points(), VDD)
    assert curve.gain(4, 0.33) == pytest.approx(8e9 * 0.9, rel=1e-9)
    assert curve.voltage(4, curve.frequency(4, 0.4123)) == pytest.approx(0.4123, abs=1e-7)


def test_gain_doubles_with_the_slope():
    single = Curve(points(slope=1.0), VDD).gain(5, 0.3)
    double = Curve(points(slope=2.0), VDD).gain(5, 0.3)
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_points_in_either_order_give_one_curve():
    forward = Curve(points(), VDD)
    backward = Curve(list(reversed(points())), VDD)
    for v in np.linspace(0.2, 0.55, 15):
        assert forward.frequency(3, v) == backward.frequency(3, v)


def test_monotone_between_uneven_points():
    table = [{"band": 0, "vctrl": v, "f_hz": f}
             for v, f in ((0.2, 4.0e9), (0.25, 4.9e9), (0.30, 5.0e9), (0.35, 5.05e9), (0.40, 6.0e9))]
    curve = Curve(table, VDD)
    grid = np.linspace(0.2, 0.4, 401)
    assert np.all(np.diff([curve.frequency(0, v) for v in grid]) >= 0)


def test_refuses_a_falling_band():
    table = points(bands=[2])
    table[3]["f_hz"] = table[1]["f_hz"]
    with pytest.raises(FitError, match="does not rise"):
        Curve(table, VDD)


def test_refuses_outside_the_points():
    curve = Curve(points(), VDD)
    with pytest.raises(ValueError):
        curve.frequency(4, 0.6)
    with pytest.raises(ValueError):
        curve.voltage(4, 20e9)
    with pytest.raises(FitError):
        curve.frequency(9, 0.3)


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(FitError, match="no oscillator curve"):
        Curve.read(tmp_path / "absent.json")
    path = tmp_path / "garbled.json"
    path.write_text("{\"vdd\": 0.7, \"points\": [")
    with pytest.raises(FitError, match="not JSON"):
        Curve.read(path)
    path.write_text(json.dumps({"vdd": 0.7, "points": [{"band": 1, "vctrl": "x", "f_hz": 1e9}]}))
    with pytest.raises(FitError):
        Curve.read(path)


def test_table_extends_to_the_rails(tmp_path):
    curve = Curve(points(), VDD)
    table = curve.table(4)
    assert table[0][0] == 0.0 and table[-1][0] == VDD
    assert all(b[1] > a[1] for a, b in zip(table, table[1:]))
    path = tmp_path / "curve.json"
    curve.write(path)
    assert Curve.read(path).frequency(4, 0.37) == curve.frequency(4, 0.37)
