# ======================================================================
# tracking.py : the calibrated loop over the rated temperature range
# ======================================================================
# A die is calibrated once, at the temperature it has, and then warms or
# cools through -40 to 125 C.  From the range bench's runs this module
# gives, for each N, the temperatures over which the band that the
# calibration picked still reaches N x fref inside the control window,
# and the loop's bandwidth and phase margin where the drift has moved the
# lock point, with the pump code calibrated at the corner's own
# temperature.
#
# The window's ends of a band are measured at the corner's own
# temperature and at the other end (both ends at tt), and are taken as
# straight lines in temperature between the measured ones.

import argparse
import json
import math
import sys

from model import FitError
from model.loop import Loop
from model.oscillator import Curve
from model.report import BOX, CODE_FINS, BASE_FINS, CODE_STEP_READ, scaled

COLD = -40.0
HOT = 125.0
STEP = 1.0          # temperature grid of the held range, C


# ----------------------------------------------------------------------
# Held range
# ----------------------------------------------------------------------

def ends_at(spans, temp):
    """Window ends (low, high) at temp, straight between the measured
    temperatures; spans maps each measured temperature to its ends."""
    temps = sorted(spans)
    if not temps[0] <= temp <= temps[-1]:
        raise FitError(f"{temp:g} C lies outside the measured {temps[0]:g} to {temps[-1]:g} C")
    for cold, hot in zip(temps, temps[1:]):
        if cold <= temp <= hot:
            share = (temp - cold) / (hot - cold)
            return tuple(a + share * (b - a) for a, b in zip(spans[cold], spans[hot]))
    return spans[temps[0]]


def held_range(target, spans, corner_temp):
    """The span of temperatures, on the grid, that contains the corner's
    own and over which the target stays inside the window: (coldest,
    warmest), or None where the window misses it at the corner's own."""
    missing = sorted({COLD, HOT, corner_temp} - set(spans))
    if missing:
        raise FitError(f"no window ends at {', '.join(f'{temp:g}' for temp in missing)} C")

    def inside(temp):
        low, high = ends_at(spans, temp)
        return low <= target <= high

    if not inside(corner_temp):
        return None
    coldest = warmest = corner_temp
    while coldest - STEP >= COLD - 1e-9 and inside(coldest - STEP):
        coldest -= STEP
    while warmest + STEP <= HOT + 1e-9 and inside(warmest + STEP):
        warmest += STEP
    return coldest, warmest


def whole(held):
    """Held from one end of the range to the other; a band that holds the
    target at one end only is not."""
    return held is not None and held[0] <= COLD + 1e-9 and held[1] >= HOT - 1e-9


def row_spans(row):
    """Window ends of one row of the range table, by temperature: the
    corner's own and each other end."""
    if "own" not in row:
        raise FitError(f"N = {row['n']}: no window ends at the corner's own temperature")
    spans = {float(row["own"]["temp"]): (row["own"]["low_hz"], row["own"]["high_hz"])}
    for entry in row["temps"]:
        spans[float(entry["temp"])] = (entry["low_hz"], entry["high_hz"])
    return spans


def range_lines(table):
    corner_temp = float(table["corner_temp"])
    lines = [f"# held range at {table['process']}, calibrated at {corner_temp:g} C: the temperatures over which"
             f" the picked band reaches N x {table['fref_hz'] / 1e6:g} MHz inside the control window"]
    count = 0
    for row in table["rows"]:
        held = held_range(row["target_hz"], row_spans(row), corner_temp)
        if held is None:
            text = "not reached at the calibration temperature"
        elif whole(held):
            count += 1
            text = f"held from {held[0]:g} to {held[1]:g} C, the whole range"
        else:
            text = f"held from {held[0]:g} to {held[1]:g} C only, not trackable"
        lines.append(f"# track N = {row['n']:2d}, band {row['band']}: {text}")
    lines.append(f"track_whole_n = {count}")
    lines.append(f"track_short_n = {len(table['rows']) - count}")
    return lines


# ----------------------------------------------------------------------
# Loop at the drifted lock point
# ----------------------------------------------------------------------

def worst(table):
    """N, band and temperature of the smallest room of the table."""
    row, entry = min(((row, entry) for row in table["rows"] for entry in row["temps"]),
                     key=lambda pair: pair[1]["room_pct"])
    return row, entry


def pump_current(code):
    """The code's current with the code step that the pump bench reads
    where the loop locks (model.report's nominal pump)."""
    return CODE_STEP_READ * (CODE_FINS * code + BASE_FINS) / CODE_FINS


def drifted_loop(curve, band, target, code, n, r, c1, c2, fref, r_scale=1.0, c_scale=1.0):
    """Lock point, local gain, bandwidth at the corner's passives and over
    the box, and the worst phase margin over the box."""
    vlock = curve.voltage(band, target)
    kvco = curve.gain(band, vlock)
    loop = Loop(icp=pump_current(code), kvco=kvco, n=n, r=r, c1=c1, c2=c2, fref=fref)
    box = {}
    for resistor in BOX:
        for capacitor in BOX:
            corner = scaled(loop, resistor / r_scale, capacitor / c_scale)
            box[resistor, capacitor] = (corner.unity_gain_frequency(), corner.phase_margin())
    return {"vlock": vlock, "kvco": kvco, "icp": loop.icp, "bw": loop.unity_gain_frequency(),
            "pm": loop.phase_margin(), "bw_box": (min(b for b, _ in box.values()), max(b for b, _ in box.values())),
            "pm_box": min(p for _, p in box.values())}


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def read_table(path):
    try:
        with open(path) as file:
            table = json.load(file)
    except (OSError, json.JSONDecodeError) as error:
        raise FitError(f"{path}: cannot read the range table ({error})") from None
    for key in ("process", "corner_temp", "fref_hz", "rows"):
        if key not in table:
            raise FitError(f"{path}: no '{key}'")
    return table


def command_range(arguments):
    return range_lines(read_table(arguments.table))


def command_loop(arguments):
    table = read_table(arguments.table)
    with open(arguments.replay) as file:
        replay = json.load(file)
    row, entry = worst(table)
    n = row["n"]
    calibrated = replay["n"][str(n)]
    curve = Curve.read(arguments.curve)
    if row["band"] not in curve.bands():
        raise FitError(f"{arguments.curve}: no points of band {row['band']}")
    result = drifted_loop(curve, row["band"], row["target_hz"], int(calibrated["pump_code"]), n,
                          arguments.r, arguments.c1, arguments.c2, table["fref_hz"],
                          arguments.r_scale, arguments.c_scale)
    loop = Loop(icp=pump_current(int(calibrated["pump_code"])), kvco=float(calibrated["gain_hz_v"]), n=n,
                r=arguments.r, c1=arguments.c1, c2=arguments.c2, fref=table["fref_hz"])
    own = {"vlock": float(calibrated["vlock"]), "kvco": loop.kvco, "bw": loop.unity_gain_frequency(),
           "pm": loop.phase_margin()}
    if arguments.out:
        record = {"n": n, "band": row["band"], "pump_code": int(calibrated["pump_code"]),
                  "corner_temp": table["corner_temp"], "temp": entry["temp"], "own": own,
                  "drifted": {"vlock": result["vlock"], "kvco": result["kvco"], "bw": result["bw"],
                              "pm": result["pm"], "bw_box": list(result["bw_box"]), "pm_box": result["pm_box"],
                              "icp": result["icp"]}}
        with open(arguments.out, "w") as file:
            json.dump(record, file, indent=1)
    return [f"# loop at the drifted lock point: N = {n}, band {row['band']}, pump code {calibrated['pump_code']}"
            f" calibrated at {table['corner_temp']:g} C, taken to {entry['temp']:g} C",
            f"#   at {table['corner_temp']:g} C: lock {own['vlock']:.4f} V, gain"
            f" {own['kvco'] / 1e9:.3f} GHz/V, bandwidth {own['bw'] / 1e6:.3f} MHz,"
            f" phase margin {own['pm']:.2f} deg",
            f"#   at {entry['temp']:g} C: lock {result['vlock']:.4f} V, gain {result['kvco'] / 1e9:.3f} GHz/V,"
            f" bandwidth {result['bw'] / 1e6:.3f} MHz, phase margin {result['pm']:.2f} deg",
            f"#   over the passive box at {entry['temp']:g} C: bandwidth {result['bw_box'][0] / 1e6:.3f} to"
            f" {result['bw_box'][1] / 1e6:.3f} MHz, worst phase margin {result['pm_box']:.2f} deg"
            f" (pump at {result['icp'] * 1e6:.2f} uA, the code's nominal current)",
            f"drift_n = {n}",
            f"drift_kvco_ghz_v = {result['kvco'] / 1e9:.4f}",
            f"drift_bw_min_mhz = {result['bw_box'][0] / 1e6:.4f}",
            f"drift_bw_max_mhz = {result['bw_box'][1] / 1e6:.4f}",
            f"drift_pm_deg = {result['pm_box']:.4f}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.tracking")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("range", help="held temperature range of every N")
    command.add_argument("--table", required=True, help="range_table.json of the range bench")
    command.set_defaults(function=command_range)

    command = commands.add_parser("loop", help="bandwidth and phase margin at the worst N's drifted lock point")
    command.add_argument("--table", required=True)
    command.add_argument("--replay", required=True)
    command.add_argument("--curve", required=True, help="the worst N's band at the other temperature")
    command.add_argument("--r", type=float, required=True)
    command.add_argument("--c1", type=float, required=True)
    command.add_argument("--c2", type=float, required=True)
    command.add_argument("--r-scale", type=float, default=1.0)
    command.add_argument("--c-scale", type=float, default=1.0)
    command.add_argument("--out", help="the figures as JSON, for the datasheet's tables")
    command.set_defaults(function=command_loop)

    arguments = parser.parse_args(argv)
    try:
        lines = arguments.function(arguments)
    except (FitError, ValueError, KeyError) as error:
        print(f"model.tracking: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
