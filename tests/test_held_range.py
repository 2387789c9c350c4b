# ======================================================================
# test_held_range.py : held range from band edges on a grid
# ======================================================================

import json
import math
import sys
from pathlib import Path

import pytest

from patched import failing_tests
from model import FitError, held_range

ROOT = Path(__file__).resolve().parents[1]
TEMPS = (-40.0, 0.0, 25.0, 50.0, 75.0, 100.0, 125.0)

# ff band 2's top end (GHz), which bends well below the straight line
# between its two end values
FF_TOP = (6.573, 6.291, 6.173, 6.092, 6.042, 6.016, 6.010)


def edges(low, high):
    return {temp: (a * 1e9, b * 1e9) for temp, a, b in zip(TEMPS, low, high)}


def flat(value):
    return (value,) * len(TEMPS)


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_bent_top_end_warming():
    band = edges(flat(4.5), FF_TOP)
    coldest, warmest = held_range.held_range(6.25e9, band, -40.0)
    assert coldest == -40.0
    assert warmest == pytest.approx(25 * 0.041 / 0.118, abs=1e-6)
    assert held_range.held_range(6.25e9, held_range.ends_only(band), -40.0)[1] == \
        pytest.approx(-40 + 165 * 0.323 / 0.563, abs=1e-6)


def test_dip_below_both_end_values_is_lost():
    top = (5.40, 5.30, 5.25, 5.20, 5.17, 5.161, 5.17)
    band = edges(flat(4.0), top)
    assert held_range.whole(held_range.held_range(5.165e9, held_range.ends_only(band), -40.0))
    held = held_range.held_range(5.165e9, band, -40.0)
    assert held == pytest.approx((-40.0, 75 + 25 * 0.005 / 0.009), abs=1e-6)
    assert not held_range.whole(held)


def test_bent_bottom_end_cooling():
    bottom = (4.60, 4.52, 4.50, 4.49, 4.48, 4.475, 4.47)
    band = edges(bottom, flat(6.0))
    assert held_range.held_range(4.55e9, band, 125.0) == pytest.approx((-15.0, 125.0), abs=1e-6)
    assert held_range.held_range(4.55e9, held_range.ends_only(band), 125.0) == \
        pytest.approx((-40 + 165 * 0.05 / 0.13, 125.0), abs=1e-6)


@pytest.mark.parametrize("low, target, room", [
    (flat(4.9), 5.5e9, (100 * 0.510 / 5.5, 125.0)),
    ((5.0, 5.1, 5.2, 5.25, 5.2, 5.1, 5.0), 5.5e9, (100 * 0.25 / 5.5, 50.0)),
])
def test_least_room_on_the_grid(low, target, room):
    assert held_range.grid_room(target, edges(low, FF_TOP)) == pytest.approx(room, abs=1e-9)


def test_target_outside_at_the_calibration_temperature():
    band = edges(flat(4.5), FF_TOP)
    assert held_range.held_range(6.6e9, band, -40.0) is None
    assert held_range.held_range(4.4e9, band, 25.0) is None


def test_ends_between_grid_temperatures():
    band = edges(flat(4.5), FF_TOP)
    assert held_range.ends_at(band, 25.0)[1] == pytest.approx(6.173e9)
    assert held_range.ends_at(band, 10.0)[1] == pytest.approx((6.291 + 0.4 * (6.173 - 6.291)) * 1e9)


# ----------------------------------------------------------------------
# The nearer of two exits, in both orders and both directions
# ----------------------------------------------------------------------

NARROWING = (
    # top closing first (25 C), bottom later (41.7 C)
    ((4.0, 4.0, 5.8, 5.8, 5.8, 5.8, 5.8), (6.0, 6.0, 5.0, 5.0, 5.0, 5.0, 5.0), 50 * 0.5 / 1.0),
    # bottom closing first (33.3 C), top later (41.7 C)
    ((4.5, 4.5, 6.0, 6.0, 6.0, 6.0, 6.0), (6.0, 6.0, 5.4, 5.4, 5.4, 5.4, 5.4), 50 * 1.0 / 1.5),
)


@pytest.mark.parametrize("low, high, exit", NARROWING)
def test_nearer_exit_warming(low, high, exit):
    band = {temp: (a * 1e9, b * 1e9) for temp, a, b in zip((-40, 0, 50, 60, 75, 100, 125), low, high)}
    assert held_range.held_range(5.5e9, band, -40.0) == pytest.approx((-40.0, exit), abs=1e-6)


@pytest.mark.parametrize("low, high, exit", NARROWING)
def test_nearer_exit_cooling(low, high, exit):
    band = {-temp + 85: (a * 1e9, b * 1e9) for temp, a, b in zip((-40, 0, 50, 60, 75, 100, 125), low, high)}
    assert held_range.held_range(5.5e9, band, 125.0) == pytest.approx((85 - exit, 125.0), abs=1e-6)


# ----------------------------------------------------------------------
# Record and range table
# ----------------------------------------------------------------------

def grid_record(corner="ff", vdd=0.735, temps=TEMPS, top=FF_TOP):
    bands = {}
    for temp, value in zip(temps, top):
        bands[f"{temp:g}"] = {"2": {"0.1500": 4.5e9, "0.3500": 5.5e9, f"{vdd - 0.15:.4f}": value * 1e9}}
    return {"generated": "test", "run": "a test grid",
            "corners": {corner: {"vdd": vdd, "window_v": [0.15, round(vdd - 0.15, 4)], "temps": bands}}}


def range_table(targets=(6.25e9, 5.0e9)):
    return {"process": "ff", "corner_temp": -40.0, "vdd": 0.735, "window_v": [0.15, 0.585], "fref_hz": 250e6,
            "rows": [{"n": round(target / 250e6), "band": 2, "target_hz": target} for target in targets]}


def test_range_lines_from_the_record():
    lines = held_range.range_lines(grid_record(), range_table())
    assert "# grid N = 25, band 2: -40.0 to 8.7 C only (ends alone: -40.0 to 54.7 C only), least room -3.84%" \
        " at 125 C" in lines
    assert "# grid N = 20, band 2: -40.0 to 125.0 C, the whole range (ends alone: -40.0 to 125.0 C, the whole" \
        " range), least room 10.00% at -40 C" in lines
    assert lines[-4:] == ["grid_whole_n = 1", "grid_short_n = 1", "grid_ends_disagree_n = 0",
                          "grid_margin_pct = -3.840"]


def test_command_reads_files(tmp_path, capsys):
    grid, table = tmp_path / "grid.json", tmp_path / "table.json"
    grid.write_text(json.dumps(grid_record()))
    table.write_text(json.dumps(range_table()))
    assert held_range.main(["--grid", str(grid), "--table", str(table)]) == 0
    assert "grid_whole_n = 1" in capsys.readouterr().out


def test_fixed_control_record_is_read_back():
    sys.path.insert(0, str(ROOT / "doc" / "tools"))
    import fixed_control
    results = {}
    for corner in ("tt",):
        for index, temp in enumerate(fixed_control.TEMPS):
            results[(corner, temp)] = {(band, round(0.55 if vctrl is None else vctrl, 4)):
                                       1e9 * (band + 1) * (2.0 if vctrl is None else 1.0) * (1 - 0.01 * index)
                                       for band in range(8) for vctrl in fixed_control.VCTRL}
    record = json.loads(json.dumps(fixed_control.record(results, "a test run", ["tt"])))
    band = held_range.band_edges(record, "tt", 3)
    assert sorted(band) == [float(temp) for temp in fixed_control.TEMPS]
    assert band[0.0] == pytest.approx((4e9 * 0.99, 8e9 * 0.99))


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

def test_fewer_than_five_temperatures_fail():
    record = grid_record(temps=(-40, 25, 50, 125), top=(6.573, 6.173, 6.092, 6.010))
    with pytest.raises(FitError, match="at least 5"):
        held_range.band_edges(record, "ff", 2)


def test_grid_short_of_the_range_fails():
    record = grid_record(temps=(-20, 0, 25, 50, 75, 100, 125))
    with pytest.raises(FitError, match="spans"):
        held_range.band_edges(record, "ff", 2)


@pytest.mark.parametrize("value", [0.0, -6.0, math.nan, 3.0])
def test_garbled_edge_fails(value):
    top = list(FF_TOP)
    top[3] = value
    with pytest.raises(FitError):
        held_range.band_edges(grid_record(top=top), "ff", 2)


def test_missing_band_or_window_end_fails():
    record = grid_record()
    del record["corners"]["ff"]["temps"]["50"]["2"]["0.5850"]
    with pytest.raises(FitError, match="50 C"):
        held_range.band_edges(record, "ff", 2)
    with pytest.raises(FitError, match="band 3"):
        held_range.band_edges(grid_record(), "ff", 3)


def test_table_of_another_supply_fails():
    table = range_table()
    table["vdd"] = 0.70
    with pytest.raises(FitError, match="0.7"):
        held_range.range_lines(grid_record(), table)


def test_command_fails_on_garbled_files(tmp_path, capsys):
    grid, table = tmp_path / "grid.json", tmp_path / "table.json"
    grid.write_text('{"run": "x", "corners": {"ff": ')
    table.write_text(json.dumps(range_table()))
    assert held_range.main(["--grid", str(grid), "--table", str(table)]) == 1
    assert "cannot read the grid" in capsys.readouterr().err
    grid.write_text(json.dumps(grid_record()))
    table.write_text(json.dumps({**range_table(), "rows": []}))
    assert held_range.main(["--grid", str(grid), "--table", str(table)]) == 1
    table.write_text(json.dumps({key: value for key, value in range_table().items() if key != "vdd"}))
    assert held_range.main(["--grid", str(grid), "--table", str(table)]) == 1
    assert "no vdd" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Copies with the interpolation, the exit and the checks broken
# ----------------------------------------------------------------------

BENT = ["test_bent_top_end_warming", "test_dip_below_both_end_values_is_lost", "test_bent_bottom_end_cooling",
        "test_range_lines_from_the_record"]
NEARER = ["test_nearer_exit_warming", "test_nearer_exit_cooling"]
ROOM = ["test_least_room_on_the_grid", "test_range_lines_from_the_record"]
CHECKS = ["test_fewer_than_five_temperatures_fail", "test_grid_short_of_the_range_fails"]


@pytest.mark.parametrize("fault, names", [
    ("held_range_straight", BENT),
    ("held_range_far_exit", NEARER),
    ("held_range_room_far_end", ROOM),
    ("held_range_few_temps", CHECKS),
])
def test_faults_are_caught(tmp_path, fault, names):
    failed = failing_tests(tmp_path, "test_held_range.py", names, ("model", "doc/tools", "rtl"), fault)
    assert failed == set(names)
