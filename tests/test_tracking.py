# ======================================================================
# test_tracking.py : held temperature range and the drifted loop
# ======================================================================

import math

import pytest

from patched import patched_module
from model import FitError, tracking
from model.loop import Loop
from model.oscillator import Curve
from model.report import scaled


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
# Loop at every N's drifted lock point
# ----------------------------------------------------------------------
# Calibrated at 25 C (tt), band 2 runs 4.0 GHz at 0.15 V rising 5 GHz/V
# at 125 C, which puts N = 20 (5.0 GHz) at 0.35 V with a gain of 5 GHz/V,
# and 3.0 GHz at 0.15 V rising 10 GHz/V at -40 C, 0.35 V at 10 GHz/V.
# At 25 C the replay holds 7 GHz/V at 0.33 V.  The pump gives 40 uA at
# 25 C, 50 uA (up 52, dn 48) at 125 C and 30 uA at -40 C.  N = 28 sits
# in band 3, whose window misses 7.0 GHz at 125 C.

R, C1, C2, FREF = 2.0e3, 88e-12, 2.9e-12, 250e6


def line_curve(lines):
    """Straight bands, each (band, frequency at 0.15 V, slope)."""
    return Curve([{"band": band, "vctrl": v, "f_hz": start + slope * (v - 0.15)}
                  for band, start, slope in lines for v in (0.15, 0.25, 0.34, 0.36, 0.45, 0.55)], 0.7, "tt")


def band_curves():
    return {125.0: line_curve([(2, 4.0e9, 5e9), (3, 5.0e9, 5e9)]),
            -40.0: line_curve([(2, 3.0e9, 10e9), (3, 6.0e9, 5e9)])}


def drift_case():
    table = {"process": "tt", "corner_temp": 25.0, "fref_hz": FREF, "rows": [
        {"n": 20, "band": 2, "target_hz": 5.0e9, "temps": [
            {"temp": -40.0, "low_hz": 3.0e9, "high_hz": 7.0e9, "room_pct": 40.0},
            {"temp": 125.0, "low_hz": 4.0e9, "high_hz": 6.0e9, "room_pct": 20.0}]},
        {"n": 28, "band": 3, "target_hz": 7.0e9, "temps": [
            {"temp": -40.0, "low_hz": 6.0e9, "high_hz": 8.0e9, "room_pct": 100 / 7},
            {"temp": 125.0, "low_hz": 5.0e9, "high_hz": 7.0e9 - 0.1e9, "room_pct": -100 * 0.1 / 7}]}]}
    replay = {"n": {"20": {"band": 2, "pump_code": 4, "vlock": 0.33, "gain_hz_v": 7e9},
                    "28": {"band": 3, "pump_code": 1, "vlock": 0.36, "gain_hz_v": 5e9}}}
    pumps = {25.0: {20: {"code": 4, "vctrl": 0.33, "i_up_a": 40e-6, "i_dn_a": 40e-6},
                    28: {"code": 1, "vctrl": 0.36, "i_up_a": 40e-6, "i_dn_a": 40e-6}},
             125.0: {20: {"code": 4, "vctrl": 0.35, "i_up_a": 52e-6, "i_dn_a": 48e-6}},
             -40.0: {20: {"code": 4, "vctrl": 0.35, "i_up_a": 30e-6, "i_dn_a": 30e-6},
                     28: {"code": 1, "vctrl": 0.35, "i_up_a": 30e-6, "i_dn_a": 30e-6}}}
    return table, replay, band_curves(), pumps


def rows_of(module=tracking, case=None):
    table, replay, curves, pumps = case or drift_case()
    return {(row["n"], row["other_temp"]): row
            for row in module.drift_rows(table, replay, curves, pumps, R, C1, C2)}


def check_drifted_gain_and_pump(module):
    rows = rows_of(module)
    hot, cold = rows[20, 125.0], rows[20, -40.0]
    assert hot["vlock_drifted"] == pytest.approx(0.35, abs=1e-6)
    assert hot["kvco_drifted"] == pytest.approx(5e9, rel=1e-6)
    assert cold["kvco_drifted"] == pytest.approx(10e9, rel=1e-6)
    assert (hot["kvco_own"], hot["icp_own"]) == (7e9, 40e-6)
    assert hot["icp_other"] == pytest.approx(50e-6)
    assert cold["icp_other"] == pytest.approx(30e-6)
    for row, icp, kvco in ((hot, 50e-6, 5e9), (cold, 30e-6, 10e9)):
        bandwidths = [scaled(Loop(icp, kvco, 20, R, C1, C2, FREF), r, c).unity_gain_frequency()
                      for r in (0.8, 1.0, 1.2) for c in (0.8, 1.0, 1.2)]
        assert row["bw_min"] == pytest.approx(min(bandwidths), rel=1e-6)
        assert row["bw_max"] == pytest.approx(max(bandwidths), rel=1e-6)


def check_worst_margin(module):
    rows = list(rows_of(module).values())
    locked = [row for row in rows if row["locked"]]
    assert len({row["pm_worst"] for row in locked}) == 3
    for order in (locked, locked[::-1]):
        figures = dict(module.drift_figures(order))
        assert figures["drift_pm_deg"] == min(row["pm_worst"] for row in locked)


def check_outside_fails(module):
    rows = rows_of(module)
    assert not rows[28, 125.0]["locked"] and rows[28, -40.0]["locked"]
    figures = module.drift_figures(list(rows.values()))
    bandwidth = [value for name, value in figures if name == "drift_bw_mhz"]
    assert bandwidth[:2] == [rows[28, -40.0]["bw_min"] / 1e6, rows[28, -40.0]["bw_max"] / 1e6]
    assert len(bandwidth) == 3 and math.isnan(bandwidth[2])
    margins = [value for name, value in figures if name == "drift_pm_deg"]
    assert len(margins) == 2 and math.isnan(margins[1])


def check_own_passives(module):
    # a die with every passive 1.2 times nominal: the own figure is the
    # loop at its own filter, the box's high corner, above the box's least
    table, replay, curves, pumps = drift_case()
    rows = module.drift_rows(table, replay, curves, pumps, 1.2 * R, 1.2 * C1, 1.2 * C2, 1.2, 1.2)
    cold = next(row for row in rows if (row["n"], row["other_temp"]) == (28, -40.0))
    own = Loop(30e-6, 5e9, 28, 1.2 * R, 1.2 * C1, 1.2 * C2, FREF).unity_gain_frequency()
    assert cold["bw_own"] == pytest.approx(own, rel=1e-6)
    assert cold["bw_min"] < 0.9 * own
    figures = module.drift_figures(rows)
    assert [value for name, value in figures if name == "drift_bw_own_mhz"][:2] == pytest.approx([own / 1e6] * 2)
    assert math.isnan([value for name, value in figures if name == "drift_bw_own_mhz"][2])


CHECKS = [
    (check_own_passives,          "tracking_own_from_box"),
    (check_drifted_gain_and_pump, "tracking_own_pump"),
    (check_drifted_gain_and_pump, "tracking_own_gain"),
    (check_worst_margin,          "tracking_best_margin"),
    (check_outside_fails,         "tracking_outside_skipped"),
]


def test_refine_points_about_lock_points_between_wide_points():
    # band 2 at 125 C measured at 0.15, 0.25, 0.45 and 0.55 V only puts
    # N = 20's lock point (0.35 V) between points 200 mV apart: it gets
    # 0.34 and 0.36 V, and the rows refuse the curve until it has them
    table, replay, curves, pumps = drift_case()
    table["window_v"] = [0.15, 0.55]
    curves[125.0] = Curve([{"band": 2, "vctrl": v, "f_hz": 4.0e9 + 5e9 * (v - 0.15)} for v in (0.15, 0.25, 0.45, 0.55)],
                          0.7, "tt")
    assert tracking.refine_points(table, curves) == [(20, 2, 125.0, [0.34, 0.36])]
    with pytest.raises(FitError, match=r"N = 20 at 125 C: the lock point 0.3500 V lies between points 0.2500 and"
                                       r" 0.4500 V, more than 25 mV apart"):
        rows_of(case=(table, replay, curves, pumps))
    table, replay, curves, pumps = drift_case()
    table["window_v"] = [0.15, 0.55]
    assert tracking.refine_points(table, curves) == []


def test_bandwidth_takes_both_ends_at_tt():
    rows = rows_of()
    cold = rows[28, -40.0]
    hot = dict(cold, other_temp=125.0, bw_min=cold["bw_min"] / 2, bw_max=cold["bw_max"] / 2)
    for order in ([cold, hot], [hot, cold]):
        assert [value for name, value in tracking.drift_figures(order) if name == "drift_bw_mhz"] == [
            cold["bw_min"] / 2e6, cold["bw_max"] / 1e6]


def test_pump_must_run_at_the_drifted_lock_point():
    table, replay, curves, pumps = drift_case()
    pumps[125.0][20]["vctrl"] = 0.34
    with pytest.raises(FitError, match="N = 20: the pump ran at 0.3400 V at 125 C"):
        rows_of(case=(table, replay, curves, pumps))
    del pumps[125.0][20]
    with pytest.raises(FitError, match="N = 20: no pump point at code 4 at 125 C"):
        rows_of(case=(table, replay, curves, pumps))


def test_lines_name_the_n_outside_the_window():
    lines = tracking.drift_lines(list(rows_of().values()), "tt")
    assert any(line.startswith("#   28     3     1    25    125    0.3600  outside the window at 125 C") for line in lines)
    assert lines[-2:] == ["# largest gain change: N = 28 taken to 125 C", "# smallest room: N = 28 taken to 125 C, -1.43 %"]


def test_settle_cases_pick_gain_change_and_room():
    # the gain falls by 1.5 at N = 20 and rises by 1.4 at N = 25; the
    # log's magnitude puts N = 20 first; N = 25 holds the least room
    rows = [{"n": 20, "other_temp": 125.0, "locked": True, "kvco_own": 7.5e9, "kvco_drifted": 5e9, "room_pct": 6.0},
            {"n": 25, "other_temp": 125.0, "locked": True, "kvco_own": 5e9, "kvco_drifted": 7e9, "room_pct": 2.0}]
    for order in (rows, rows[::-1]):
        assert sorted(tracking.settle_cases(order)) == [(20, 125.0, ["largest gain change"]),
                                                         (25, 125.0, ["smallest room"])]
    rows[1]["kvco_drifted"] = 8e9
    for order in (rows, rows[::-1]):
        assert tracking.settle_cases(order) == [(25, 125.0, ["largest gain change", "smallest room"])]
    with pytest.raises(FitError):
        tracking.settle_cases([])


def test_cases_command_refuses_a_missing_record(tmp_path, capsys):
    assert tracking.main(["cases", "--loop", str(tmp_path / "drift_loop.json")]) == 1
    assert "cannot read the drifted rows" in capsys.readouterr().err


@pytest.mark.parametrize("check", sorted({check for check, _ in CHECKS}, key=lambda check: check.__name__),
                         ids=lambda check: check.__name__)
def test_check_holds(check):
    check(tracking)


@pytest.mark.parametrize("check, fault", CHECKS, ids=[fault for _, fault in CHECKS])
def test_check_fails_on_its_fault(tmp_path, check, fault):
    module = patched(tmp_path, fault)
    with pytest.raises(AssertionError):
        check(module)


def test_gain_lines_give_the_loop_gain_at_every_temperature_against_the_own():
    rows = [{"n": 16, "band": 5, "pump_code": 1, "own_temp": 125.0, "other_temp": -40.0, "icp_own": 50e-6,
             "kvco_own": 4.8e9, "locked": True, "icp_other": 30e-6, "kvco_drifted": 7.2e9},
            {"n": 16, "band": 5, "pump_code": 1, "own_temp": 125.0, "other_temp": 25.0, "icp_own": 50e-6,
             "kvco_own": 4.8e9, "locked": True, "icp_other": 40e-6, "kvco_drifted": 6.6e9},
            {"n": 28, "band": 7, "pump_code": 0, "own_temp": 125.0, "other_temp": -40.0, "icp_own": 52e-6,
             "kvco_own": 8.0e9, "locked": False, "icp_other": None, "kvco_drifted": None}]
    lines = tracking.gain_lines(rows, [16, 28])
    assert lines == ["16 -40 5 1 30.00 7.200 13.50 -10.0",
                     "16 25 5 1 40.00 6.600 16.50 +10.0",
                     "16 125 5 1 50.00 4.800 15.00 +0.0",
                     "28 -40 outside the window",
                     "28 125 7 0 52.00 8.000 14.86 +0.0"]
    with pytest.raises(tracking.FitError, match="N = 22"):
        tracking.gain_lines(rows, [16, 22])
