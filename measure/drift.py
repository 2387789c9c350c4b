# ======================================================================
# drift.py : calibrated bands at the other end of the temperature range
# ======================================================================

import argparse
import json
import math
import re
import sys

from measure.sweep import SweepError, read_points

COLD = -40.0
HOT = 125.0
FREF = 250e6
WINDOW = 0.15

# The review's cases by process: the moduli read at the other end
CASES = {"ff": (17, 21, 25), "ss": (20, 25), "tt": (17, 20, 21, 25)}

TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+)")
POINT = re.compile(r"^point\s")
READBACK = re.compile(r"^readback\s+(.*)$")


class DriftError(ValueError):
    pass


# ----------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------

def other_ends(temp):
    """Ends of the rated range away from the corner's own temperature."""
    if not COLD - 0.5 <= temp <= HOT + 0.5:
        raise DriftError(f"{temp:g} C lies outside the rated {COLD:g} to {HOT:g} C")
    return [end for end in (COLD, HOT) if abs(end - temp) > 0.5]


def side(corner_temp, temp):
    """Which way the die was taken from the corner's own temperature."""
    if temp == corner_temp:
        raise DriftError(f"{temp} C is the corner's own temperature")
    return "hot" if temp > corner_temp else "cold"


def room(target, low, high):
    """Percent of the target between it and the nearer window end;
    negative when the target lies outside the window.  The ring's rising
    source can over-correct, so that a band runs faster when warm at some
    corner, and the side of the drift is then not known from the
    temperature alone: the room is taken to the nearer end."""
    if not (low > 0 and high > low and target > 0):
        raise DriftError(f"window {low} to {high} Hz cannot hold {target} Hz")
    return 100 * min(high - target, target - low) / target


def band_code(levels, vdd):
    """Band from the three code inputs as the simulator held them."""
    return held_code(levels, vdd, "band")


def held_code(levels, vdd, name):
    """A code from its inputs as the simulator held them, lowest bit first."""
    code = 0
    for bit, level in enumerate(levels):
        if abs(level) < 0.1 * vdd:
            continue
        if abs(level - vdd) < 0.1 * vdd:
            code |= 1 << bit
            continue
        raise DriftError(f"{name} bit {bit} sat at {level:.4f} V, neither 0 nor {vdd} V")
    return code


# ----------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------
# Every point of the oscillator control is one transient, so one
# temperature line of ngspice's must come between two points.

def read_run(text, temp, vdd, source="log"):
    points = []
    reported = None
    pending = None
    for line in text.splitlines():
        match = TEMPERATURE.match(line)
        if match:
            try:
                reported = float(match.group(1))
            except ValueError:
                raise DriftError(f"{source}: garbled temperature line '{line.strip()}'") from None
            continue
        if POINT.match(line):
            if pending is not None:
                raise DriftError(f"{source}: no read-back after band {pending['band']}, vctrl {pending['vctrl']}")
            try:
                [point] = read_points(line, source)
            except SweepError as error:
                raise DriftError(str(error)) from None
            if reported is None:
                raise DriftError(f"{source}: no temperature reported for band {point['band']}, "
                                 f"vctrl {point['vctrl']}")
            if abs(reported - temp) > 0.01:
                raise DriftError(f"{source}: band {point['band']}, vctrl {point['vctrl']} ran at "
                                 f"{reported:g} C, not {temp:g} C")
            point["temp"] = reported
            reported = None
            pending = point
            continue
        match = READBACK.match(line)
        if match:
            if pending is None:
                raise DriftError(f"{source}: read-back with no point: '{line.strip()}'")
            fields = dict(pair.split("=", 1) for pair in match.group(1).split() if "=" in pair)
            try:
                levels = [float(fields[f"band{bit}"]) for bit in range(3)]
                vctrl = float(fields["vctrl"])
            except (KeyError, ValueError):
                raise DriftError(f"{source}: cannot read '{line.strip()}'") from None
            band = band_code(levels, vdd)
            if band != pending["band"]:
                raise DriftError(f"{source}: band {pending['band']} was asked and band {band} ran")
            if abs(vctrl - pending["vctrl"]) > 1e-3:
                raise DriftError(f"{source}: vctrl {pending['vctrl']} V was asked and {vctrl:.4f} V ran")
            points.append(pending)
            pending = None
    if pending is not None:
        raise DriftError(f"{source}: no read-back after band {pending['band']}, vctrl {pending['vctrl']}")
    return points


def window_ends(points, bands, vdd, source="log"):
    """Frequencies at both window ends of each band, by band."""
    low, high = WINDOW, vdd - WINDOW
    ends = {}
    for point in points:
        if abs(point["vctrl"] - low) < 5e-4:
            ends.setdefault(point["band"], {})["low"] = point["f_hz"]
        elif abs(point["vctrl"] - high) < 5e-4:
            ends.setdefault(point["band"], {})["high"] = point["f_hz"]
        else:
            raise DriftError(f"{source}: vctrl {point['vctrl']} V is neither window end")
    for band in bands:
        if set(ends.get(band, {})) != {"low", "high"}:
            raise DriftError(f"{source}: band {band} lacks a window end")
    extra = set(ends) - set(bands)
    if extra:
        raise DriftError(f"{source}: bands {sorted(extra)} were not asked for")
    return {band: (ends[band]["low"], ends[band]["high"]) for band in bands}


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def picked(replay):
    table = {}
    for key, entry in replay["n"].items():
        if entry.get("failed"):
            raise DriftError(f"the calibration replay fails at N = {key}")
        table[int(key)] = (int(entry["band"]), float(entry["vlock"]))
    return dict(sorted(table.items()))


def picked_bands(replay):
    return sorted({band for band, _ in picked(replay).values()})


def table(replay, corner_temp, runs, fref=FREF, own=None):
    """Rows by N: band, lock point, the window's ends at the corner's own
    temperature when measured, and for each other temperature the
    window's ends, the drift's side and the room."""
    rows = []
    for n, (band, vlock) in picked(replay).items():
        target = n * fref
        row = {"n": n, "band": band, "vlock": vlock, "target_hz": target, "temps": []}
        if own is not None:
            row["own"] = {"temp": corner_temp, "low_hz": own[band][0], "high_hz": own[band][1]}
        for temp, ends in sorted(runs.items()):
            low, high = ends[band]
            direction = side(corner_temp, temp)
            row["temps"].append({"temp": temp, "side": direction, "low_hz": low, "high_hz": high,
                                 "room_pct": room(target, low, high)})
        rows.append(row)
    return rows


def margin(rows):
    return min(entry["room_pct"] for row in rows for entry in row["temps"])


def where(target, entry):
    if target > entry["high_hz"]:
        return "above the band's top"
    if target < entry["low_hz"]:
        return "below the band's bottom"
    return "inside the window"


def lines(rows, process, corner_temp):
    temps = [entry["temp"] for entry in rows[0]["temps"]]
    text = [f"# range at {process}, calibrated at {corner_temp:g} C, window {WINDOW} V to vdd - {WINDOW} V,"
            f" window ends and room at {' and '.join(f'{temp:g} C' for temp in temps)}"]
    heading = "#    N  band  lock (V)"
    for temp in temps:
        heading += f"  {temp:4g} C low  high (GHz)  room (%)"
    text.append(heading)
    for row in rows:
        line = f"#   {row['n']:2d}  {row['band']:4d}  {row['vlock']:8.4f}"
        for entry in row["temps"]:
            line += f"  {entry['low_hz'] / 1e9:10.3f}  {entry['high_hz'] / 1e9:10.3f}  {entry['room_pct']:8.2f}"
        text.append(line)
    spans = {}
    for row in rows:
        for entry in row["temps"]:
            spans[(entry["temp"], row["band"])] = (entry["low_hz"], entry["high_hz"])
    for (temp, band), (low, high) in sorted(spans.items()):
        text.append(f"# band {band} at {temp:g} C: {low / 1e9:.3f} to {high / 1e9:.3f} GHz")
    by_n = {row["n"]: row for row in rows}
    for n in CASES.get(process, ()):
        row = by_n.get(n)
        if row is None:
            continue
        for entry in row["temps"]:
            text.append(f"# case {process} N = {n} taken to {entry['temp']:g} C: band {row['band']} spans "
                        f"{entry['low_hz'] / 1e9:.3f} to {entry['high_hz'] / 1e9:.3f} GHz against "
                        f"{row['target_hz'] / 1e9:.3f} GHz, {where(row['target_hz'], entry)}, "
                        f"room {entry['room_pct']:.2f} %")
    text.append(f"drift_margin_pct = {margin(rows):.3f}")
    return text


# ----------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------

def command_ends(arguments):
    return [" ".join(f"{temp:g}" for temp in other_ends(arguments.temp))]


def command_bands(arguments):
    with open(arguments.replay) as file:
        return [" ".join(map(str, picked_bands(json.load(file))))]


def command_table(arguments):
    with open(arguments.replay) as file:
        replay = json.load(file)
    bands = picked_bands(replay)
    runs = {}
    for entry in arguments.run:
        temp, _, path = entry.partition("=")
        try:
            temp = float(temp)
        except ValueError:
            raise DriftError(f"--run {entry}: no temperature") from None
        with open(path) as file:
            points = read_run(file.read(), temp, arguments.vdd, path)
        runs[temp] = window_ends(points, bands, arguments.vdd, path)
    expected = set(arguments.other) if arguments.other else set(other_ends(arguments.temp))
    if set(runs) != expected:
        raise DriftError(f"runs at {sorted(runs)} C, expected {sorted(expected)} C")
    own = None
    if arguments.own:
        with open(arguments.own) as file:
            points = read_run(file.read(), arguments.temp, arguments.vdd, arguments.own)
        own = window_ends(points, bands, arguments.vdd, arguments.own)
    rows = table(replay, arguments.temp, runs, arguments.fref, own)
    with open(arguments.out, "w") as file:
        json.dump({"process": arguments.process, "corner_temp": arguments.temp, "vdd": arguments.vdd,
                   "window_v": [WINDOW, arguments.vdd - WINDOW], "fref_hz": arguments.fref,
                   "drift_margin_pct": margin(rows), "rows": rows}, file, indent=1)
    return lines(rows, arguments.process, arguments.temp)


# ----------------------------------------------------------------------
# Points about the drifted lock points
# ----------------------------------------------------------------------
# Each N's lock point at the other temperature is first guessed from the
# band's curve at the corner's own temperature, taken as the shape of the
# curve at the other one: the own curve is mapped onto the other
# temperature's window ends by a straight line in frequency, and the
# target's vctrl is read from it.  A straight line between the window's
# ends alone put ff's N = 23 55 mV from its lock point, because the curve
# bends.  Two points 10 mV either side of the guess, with the other N's
# points in the same band and the window's ends, make the band's curve
# there.  An N whose target lies outside the window there gets none.
SIDES = (-0.01, 0.01)
EDGE = 0.005


def drifted_guess(curve, band, target, own, other, window):
    """vctrl at which the own curve, mapped onto the other temperature's
    window ends, reaches the target."""
    (own_low, own_high), (low, high) = own, other
    scale = (high - low) / (own_high - own_low)
    shape = own_low + (target - low) / scale
    bottom, top = window
    if shape <= own_low:
        return bottom
    if shape >= own_high:
        return top
    vctrl, table = curve.band_points(band)
    points = sorted({(bottom, own_low), (top, own_high)} | set(zip(map(float, vctrl), map(float, table))))
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if f0 <= shape <= f1:
            return v0 + (shape - f0) * (v1 - v0) / (f1 - f0) if f1 > f0 else v0
    raise DriftError(f"band {band}'s own curve is not monotone about {shape / 1e9:.4f} GHz")


def inside(row, entry):
    return entry["low_hz"] <= row["target_hz"] <= entry["high_hz"]


def side_points(data, curve):
    """By other temperature, (N, band, points) for every N whose target
    lies inside the window there."""
    bottom, top = data["window_v"]
    result = {}
    for row in data["rows"]:
        if "own" not in row:
            raise DriftError(f"N = {row['n']}: no window ends at the corner's own temperature")
        for entry in row["temps"]:
            points = []
            if inside(row, entry):
                guess = drifted_guess(curve, row["band"], row["target_hz"],
                                      (row["own"]["low_hz"], row["own"]["high_hz"]),
                                      (entry["low_hz"], entry["high_hz"]), (bottom, top))
                points = sorted({round(min(max(guess + side, bottom + EDGE), top - EDGE), 4) for side in SIDES})
            result.setdefault(float(entry["temp"]), []).append((row["n"], row["band"], points))
    return result


def command_sides(arguments):
    from model.oscillator import Curve
    with open(arguments.table) as file:
        data = json.load(file)
    curve = Curve.read(arguments.curve)
    lines = []
    for temp, entries in sorted(side_points(data, curve).items()):
        for n, band, points in entries:
            lines.append(f"{n} {band} {temp:g} {' '.join(f'{point:.4f}' for point in points)}".rstrip())
    return lines


def command_curve(arguments):
    """Every band's points at one temperature, as an oscillator curve."""
    from model.oscillator import Curve
    points = []
    for path in arguments.log:
        with open(path) as file:
            points += read_run(file.read(), arguments.temp, arguments.vdd, path)
    if not points:
        raise DriftError(f"no points at {arguments.temp:g} C")
    Curve([{"band": point["band"], "vctrl": point["vctrl"], "f_hz": point["f_hz"]} for point in points],
          arguments.vdd, arguments.process).write(arguments.out)
    bands = sorted({point["band"] for point in points})
    return [f"points {len(points)} in bands {' '.join(map(str, bands))}"]


# ----------------------------------------------------------------------
# Pump currents at each N's code and lock point
# ----------------------------------------------------------------------
# One pump deck a temperature runs, for each N, the static pump at the
# N's code and vctrl with up and then dn switched on, and echoes the code
# inputs and vctrl as the simulator held them.

PUMP_POINT = re.compile(r"^pump_point\s+(.*)$")
PUMP_FIELDS = {"n", "code", "vctrl", "read_vctrl", "icp0", "icp1", "icp2", "icp3", "i_up", "i_dn"}
LEAST_CURRENT = 1e-7


def read_pump(text, temp, vdd, source="log"):
    """Pump points by N.  Each point's three operating points must each
    report the temperature asked for."""
    points = {}
    temps = []
    for line in text.splitlines():
        match = TEMPERATURE.match(line)
        if match:
            try:
                temps.append(float(match.group(1)))
            except ValueError:
                raise DriftError(f"{source}: garbled temperature line '{line.strip()}'") from None
            continue
        match = PUMP_POINT.match(line)
        if not match:
            continue
        fields = dict(pair.split("=", 1) for pair in match.group(1).split() if "=" in pair)
        if set(fields) != PUMP_FIELDS:
            raise DriftError(f"{source}: cannot read '{line.strip()}'")
        try:
            n, code = int(fields["n"]), int(fields["code"])
            values = {key: float(fields[key]) for key in PUMP_FIELDS - {"n", "code"}}
        except ValueError:
            raise DriftError(f"{source}: garbled pump point '{line.strip()}'") from None
        if len(temps) != 2:
            raise DriftError(f"{source}: N = {n} reported {len(temps)} temperatures, not one for each of"
                             f" its 2 operating points")
        wrong = [reported for reported in temps if abs(reported - temp) > 0.01]
        if wrong:
            raise DriftError(f"{source}: N = {n} ran at {wrong[0]:g} C, not {temp:g} C")
        temps = []
        held = held_code([values[f"icp{bit}"] for bit in range(4)], vdd, "pump code")
        if held != code:
            raise DriftError(f"{source}: pump code {code} was asked and code {held} ran at N = {n}")
        if abs(values["read_vctrl"] - values["vctrl"]) > 1e-3:
            raise DriftError(f"{source}: vctrl {values['vctrl']} V was asked and {values['read_vctrl']:.4f} V"
                             f" ran at N = {n}")
        for name in ("i_up", "i_dn"):
            if not (math.isfinite(values[name]) and values[name] > LEAST_CURRENT):
                raise DriftError(f"{source}: the pump does not start at {temp:g} C: {name} = {values[name]:.4g} A"
                                 f" at code {code}, vctrl {values['vctrl']} V (N = {n})")
        if n in points:
            raise DriftError(f"{source}: N = {n} ran twice")
        points[n] = {"code": code, "vctrl": values["vctrl"], "i_up_a": values["i_up"], "i_dn_a": values["i_dn"]}
    if not points:
        raise DriftError(f"{source}: no pump point")
    return dict(sorted(points.items()))


def command_pump(arguments):
    with open(arguments.log) as file:
        points = read_pump(file.read(), arguments.temp, arguments.vdd, arguments.log)
    expected = set(arguments.n)
    if set(points) != expected:
        raise DriftError(f"{arguments.log}: pump points at N = {sorted(points)}, expected {sorted(expected)}")
    with open(arguments.out, "w") as file:
        json.dump({"temp": arguments.temp, "points": {str(n): point for n, point in points.items()}}, file, indent=1)
    return [f"pump at {arguments.temp:g} C, N = {n}: code {point['code']}, vctrl {point['vctrl']:.4f} V,"
            f" up {point['i_up_a'] * 1e6:.3f} uA, dn {point['i_dn_a'] * 1e6:.3f} uA" for n, point in points.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.drift")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("ends", help="other ends of the temperature range")
    command.add_argument("--temp", type=float, required=True)
    command.set_defaults(function=command_ends)

    command = commands.add_parser("bands", help="distinct bands that the replay picks")
    command.add_argument("--replay", required=True)
    command.set_defaults(function=command_bands)

    command = commands.add_parser("table", help="room of every N at the other temperatures")
    command.add_argument("--replay", required=True)
    command.add_argument("--process", required=True)
    command.add_argument("--temp", type=float, required=True)
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--fref", type=float, default=FREF)
    command.add_argument("--run", action="append", required=True, metavar="TEMP=LOG")
    command.add_argument("--own", help="run of the picked bands' window ends at the corner's own temperature")
    command.add_argument("--other", type=float, action="append",
                         help="a temperature run in place of the other ends, for a record outside the rows")
    command.add_argument("--out", required=True)
    command.set_defaults(function=command_table)

    command = commands.add_parser("sides", help="points about every N's drifted lock point, by temperature")
    command.add_argument("--table", required=True)
    command.add_argument("--curve", required=True, help="the calibration's oscillator curve at the corner's own temperature")
    command.set_defaults(function=command_sides)

    command = commands.add_parser("curve", help="every band's points at one temperature, as an oscillator curve")
    command.add_argument("--temp", type=float, required=True)
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--process", required=True)
    command.add_argument("--log", action="append", required=True)
    command.add_argument("--out", required=True)
    command.set_defaults(function=command_curve)

    command = commands.add_parser("pump", help="pump currents at each N's code and vctrl at one temperature")
    command.add_argument("--log", required=True)
    command.add_argument("--temp", type=float, required=True)
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--n", type=int, action="append", required=True, help="an N that the deck must hold")
    command.add_argument("--out", required=True)
    command.set_defaults(function=command_pump)

    arguments = parser.parse_args(argv)
    try:
        output = arguments.function(arguments)
    except (DriftError, OSError, KeyError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    for line in output:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
