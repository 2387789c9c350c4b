# ======================================================================
# test_tracking.py : held temperature range and the drifted loop
# ======================================================================


import pytest

from patched import patched_module
from model import FitError, tracking
from model.oscillator import Curve



def patched(tmp_path, fault):
    """model/tracking.py with a deliberate bug from tests/faults, in a copy."""
    return patched_module(tmp_path, "model", "tracking", fault)


# ----------------------------------------------------------------------
# Held range on straight window ends
# ----------------------------------------------------------------------
# A band calibrated at -40 C spans 4.0 to 5.5 GHz there and 3.5 to 4.8
# GHz at 125 C: its top falls by 0.7 GHz over 165 C.  A 5.0 GHz target
# stays inside until the top reaches it, 0.5 / 0.7 of the way, at
# -40 + 165 x 5 / 7 = 77.86 C, which the 1 C grid reads as 77 C.

SPANS = {-40.0: (4.0e9, 5.5e9), 125.0: (3.5e9, 4.8e9)}


def check_one_end_is_not_whole(module):
    held = module.held_range(5.0e9, SPANS, -40.0)
    assert held == (-40.0, 77.0)
    assert not module.whole(held)
    assert module.whole(module.held_range(4.5e9, SPANS, -40.0))


def test_held_range_known_answer():
    check_one_end_is_not_whole(tracking)


def test_one_end_fault_is_caught(tmp_path):
    module = patched(tmp_path, "tracking_one_end")
    with pytest.raises(AssertionError):
        check_one_end_is_not_whole(module)


def test_ends_are_straight_between_measured_temperatures():
    spans = {-40.0: (4.0e9, 5.5e9), 25.0: (3.8e9, 5.2e9), 125.0: (3.5e9, 4.8e9)}
    low, high = tracking.ends_at(spans, 75.0)
    assert low == pytest.approx(3.65e9)
    assert high == pytest.approx(5.0e9)


def test_target_missed_at_the_calibration_temperature():
    assert tracking.held_range(5.6e9, SPANS, -40.0) is None


def test_held_range_needs_both_ends():
    with pytest.raises(FitError, match="no window ends at 125 C"):
        tracking.held_range(5.0e9, {-40.0: SPANS[-40.0]}, -40.0)
    with pytest.raises(FitError, match="no window ends at 25 C"):
        tracking.held_range(5.0e9, SPANS, 25.0)


def test_range_lines_count_whole_and_short():
    table = {"process": "ff", "corner_temp": -40.0, "fref_hz": 250e6, "rows": [
        {"n": 18, "band": 1, "target_hz": 4.5e9,
         "own": {"temp": -40.0, "low_hz": 4.0e9, "high_hz": 5.5e9},
         "temps": [{"temp": 125.0, "low_hz": 3.5e9, "high_hz": 4.8e9}]},
        {"n": 20, "band": 1, "target_hz": 5.0e9,
         "own": {"temp": -40.0, "low_hz": 4.0e9, "high_hz": 5.5e9},
         "temps": [{"temp": 125.0, "low_hz": 3.5e9, "high_hz": 4.8e9}]}]}
    lines = tracking.range_lines(table)
    assert "# track N = 18, band 1: held from -40 to 125 C, the whole range" in lines
    assert "# track N = 20, band 1: held from -40 to 77 C only, not trackable" in lines
    assert lines[-2:] == ["track_whole_n = 1", "track_short_n = 1"]
    del table["rows"][0]["own"]
    with pytest.raises(FitError, match="N = 18: no window ends at the corner's own temperature"):
        tracking.range_lines(table)


# ----------------------------------------------------------------------
# Loop at the drifted lock point
# ----------------------------------------------------------------------

def test_drifted_loop_reads_the_curve_where_the_target_lies():
    # 4.0 GHz at 0.15 V rising 5 GHz/V puts 5.0 GHz at 0.35 V
    points = [{"band": 2, "vctrl": v, "f_hz": 4.0e9 + 5e9 * (v - 0.15)} for v in (0.15, 0.25, 0.35, 0.45, 0.55)]
    curve = Curve(points, 0.7, "tt")
    result = tracking.drifted_loop(curve, 2, 5.0e9, 4, 20, 2.0e3, 88e-12, 2.9e-12, 250e6)
    assert result["vlock"] == pytest.approx(0.35, abs=1e-6)
    assert result["kvco"] == pytest.approx(5e9, rel=1e-6)
    assert result["icp"] == pytest.approx(5.25e-6 * (3 * 4 + 25) / 3)
    low, high = result["bw_box"]
    assert low < result["bw"] < high
    assert result["pm_box"] <= result["pm"]


def test_pump_current_of_a_code():
    assert tracking.pump_current(0) == pytest.approx(5.25e-6 * 25 / 3)
    assert tracking.pump_current(15) - tracking.pump_current(14) == pytest.approx(5.25e-6)
