# ======================================================================
# held_range.py : held temperature range from band edges on a grid
# ======================================================================
# The window's ends of a band bend in temperature, so between two grid
# temperatures they are interpolated, never extended from the range's
# ends.  The crossing temperatures are exact for those straight pieces.

import argparse
import json
import math
import sys

from model import FitError
from model.tracking import ends_at

COLD = -40.0
HOT = 125.0
LEAST_TEMPS = 5


# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------

def band_edges(grid, corner, band):
    """Window ends (low, high) in Hz of one band, by temperature."""
    if corner not in grid["corners"]:
        raise FitError(f"the grid has no corner {corner}")
    entry = grid["corners"][corner]
    low_v, high_v = (f"{value:.4f}" for value in entry["window_v"])
    edges = {}
    for temp, bands in entry["temps"].items():
        points = bands.get(str(band))
        if points is None or low_v not in points or high_v not in points:
            raise FitError(f"{corner} at {temp} C: band {band} has no points at {low_v} and {high_v} V")
        edges[float(temp)] = (float(points[low_v]), float(points[high_v]))
    check_edges(edges, f"{corner} band {band}")
    return edges


def check_edges(edges, what):
    temps = sorted(edges)
    if len(temps) < LEAST_TEMPS:
        raise FitError(f"{what}: {len(temps)} grid temperatures, at least {LEAST_TEMPS} are needed")
    if temps[0] > COLD or temps[-1] < HOT:
        raise FitError(f"{what}: the grid spans {temps[0]:g} to {temps[-1]:g} C, not {COLD:g} to {HOT:g} C")
    for temp in temps:
        low, high = edges[temp]
        if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
            raise FitError(f"{what} at {temp:g} C: window ends {low} to {high} Hz")


# ----------------------------------------------------------------------
# Held range
# ----------------------------------------------------------------------

def first_exit(target, edges, start, stop):
    """The first temperature from start towards stop at which the target
    leaves the window, or stop when it never does."""
    direction = 1 if stop > start else -1
    nodes = sorted({temp for temp in edges if (temp - start) * direction > 0 and (stop - temp) * direction >= 0}
                   | {stop}, key=lambda temp: temp * direction)
    here = start
    for there in nodes:
        (low_a, high_a), (low_b, high_b) = ends_at(edges, here), ends_at(edges, there)
        exits = []
        for margin_a, margin_b in ((high_a - target, high_b - target), (target - low_a, target - low_b)):
            if margin_b < 0 <= margin_a:
                exits.append(here + (there - here) * margin_a / (margin_a - margin_b))
        if exits:
            return min(exits) if direction > 0 else max(exits)
        here = there
    return stop


def held_range(target, edges, corner_temp):
    """(coldest, warmest) temperatures of the span about the corner's own
    over which the target stays inside the window, or None where it lies
    outside at the corner's own."""
    low, high = ends_at(edges, corner_temp)
    if not low <= target <= high:
        return None
    return first_exit(target, edges, corner_temp, COLD), first_exit(target, edges, corner_temp, HOT)


def grid_room(target, edges):
    """Smallest room over the grid temperatures, in percent of the
    target, to the nearer window end, and the temperature where it lies.
    Both ends are straight between grid temperatures, so the least room
    lies on one of them."""
    rooms = [(100 * min(high - target, target - low) / target, temp)
             for temp, (low, high) in sorted(edges.items())]
    return min(rooms, key=lambda room: room[0])


def ends_only(edges):
    """The same edges known at the range's ends alone, as straight lines."""
    return {COLD: ends_at(edges, COLD), HOT: ends_at(edges, HOT)}


def whole(held):
    return held is not None and held[0] <= COLD + 1e-9 and held[1] >= HOT - 1e-9


# ----------------------------------------------------------------------
# Range table of a range bench run
# ----------------------------------------------------------------------

def corner_of(grid, table):
    corner = table["process"]
    if corner not in grid["corners"]:
        raise FitError(f"the grid has no corner {corner}")
    entry = grid["corners"][corner]
    if abs(entry["vdd"] - float(table["vdd"])) > 1e-9:
        raise FitError(f"the grid runs {corner} at {entry['vdd']} V, the range table at {table['vdd']} V")
    if any(abs(a - float(b)) > 1e-4 for a, b in zip(entry["window_v"], table["window_v"])):
        raise FitError(f"the grid's window {entry['window_v']} V differs from the table's {table['window_v']} V")
    return corner


def rows(grid, table):
    """Held range of each N of the table on the grid and from the grid's
    ends alone."""
    corner = corner_of(grid, table)
    corner_temp = float(table["corner_temp"])
    result = []
    for row in table["rows"]:
        edges = band_edges(grid, corner, row["band"])
        target = float(row["target_hz"])
        result.append({"n": int(row["n"]), "band": int(row["band"]), "target_hz": target,
                       "grid": held_range(target, edges, corner_temp), "room": grid_room(target, edges),
                       "ends": held_range(target, ends_only(edges), corner_temp)})
    if not result:
        raise FitError("the range table has no rows")
    return result


def text(held):
    if held is None:
        return "not reached at the calibration temperature"
    span = f"{held[0]:.1f} to {held[1]:.1f} C"
    return f"{span}, the whole range" if whole(held) else f"{span} only"


def range_lines(grid, table):
    found = rows(grid, table)
    lines = [f"# held range on the grid of {grid['run']}, {table['process']} calibrated at"
             f" {float(table['corner_temp']):g} C, edges interpolated between"
             f" {len(grid['corners'][table['process']]['temps'])} temperatures"]
    for row in found:
        lines.append(f"# grid N = {row['n']:2d}, band {row['band']}: {text(row['grid'])}"
                     f" (ends alone: {text(row['ends'])}), least room {row['room'][0]:.2f}%"
                     f" at {row['room'][1]:g} C")
    count = sum(whole(row["grid"]) for row in found)
    lines.append(f"grid_whole_n = {count}")
    lines.append(f"grid_short_n = {len(found) - count}")
    lines.append(f"grid_ends_disagree_n = {sum(whole(row['grid']) != whole(row['ends']) for row in found)}")
    lines.append(f"grid_margin_pct = {min(row['room'][0] for row in found):.3f}")
    return lines


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def read_json(path, what, keys):
    try:
        with open(path) as file:
            value = json.load(file)
    except (OSError, json.JSONDecodeError) as error:
        raise FitError(f"{path}: cannot read the {what} ({error})") from None
    missing = [key for key in keys if key not in value]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.held_range")
    parser.add_argument("--grid", required=True, help="make fixed-control's record (json)")
    parser.add_argument("--table", required=True, help="range_table.json of a range bench run")
    arguments = parser.parse_args(argv)
    try:
        grid = read_json(arguments.grid, "grid", ("run", "corners"))
        table = read_json(arguments.table, "range table", ("process", "corner_temp", "vdd", "window_v", "rows"))
        lines = range_lines(grid, table)
    except (FitError, KeyError, TypeError, ValueError) as error:
        print(f"held_range: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
