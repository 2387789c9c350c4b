# ======================================================================
# tracking.py : the calibrated loop over the rated temperature range
# ======================================================================
# A die is calibrated once, at the temperature it has, and then warms or
# cools through -40 to 125 C.  From the range bench's runs this module
# gives, for each N, the temperatures over which the band that the
# calibration picked still reaches N x fref inside the control window,
# and the loop's bandwidth and phase margin where the drift has moved the
# lock point, with the pump code calibrated at the corner's own
# temperature and the pump's current at the other.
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
from model.report import BOX, scaled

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
# Loop at the drifted lock point of every N
# ----------------------------------------------------------------------
# The pump keeps the code calibrated at the corner's own temperature, and
# its current at the other temperature is the pump deck's, run there at
# the drifted lock point.  The ring's gain there is the slope of the
# band's curve at the other temperature, measured about that point.

N_BANDWIDTH = 28
WIDEST = 0.025      # widest span of measured points about a lock point, V
SIDES = (-0.01, 0.01)
EDGE = 0.005


def pump_mean(point):
    return (point["i_up_a"] + point["i_dn_a"]) / 2


def box_figures(loop, r_scale, c_scale):
    """Least and greatest bandwidth and the worst phase margin over the
    passive box, each point taken relative to the corner's own scales."""
    bandwidths, margins = [], []
    for resistor in BOX:
        for capacitor in BOX:
            corner = scaled(loop, resistor / r_scale, capacitor / c_scale)
            bandwidths.append(corner.unity_gain_frequency())
            margins.append(corner.phase_margin())
    return min(bandwidths), max(bandwidths), min(margins)


def lock_points(table, curves):
    """Drifted lock point of every N at each other temperature, None where
    the target lies outside the window there."""
    result = {}
    for row in table["rows"]:
        for entry in row["temps"]:
            temp = float(entry["temp"])
            if not entry["low_hz"] <= row["target_hz"] <= entry["high_hz"]:
                result[row["n"], temp] = None
                continue
            if temp not in curves:
                raise FitError(f"no oscillator curve at {temp:g} C")
            result[row["n"], temp] = curves[temp].voltage(row["band"], row["target_hz"])
    return result


def bracket(curve, band, vctrl):
    """Measured points of the band either side of vctrl, V."""
    points = [float(v) for v in curve.band_points(band)[0]]
    below = max((v for v in points if v <= vctrl), default=None)
    above = min((v for v in points if v >= vctrl), default=None)
    if below is None or above is None:
        raise FitError(f"band {band}: {vctrl:.4f} V lies outside its points")
    return below, above


def refine_points(table, curves):
    """(N, band, temperature, points) for every drifted lock point that
    the measured points leave more than WIDEST wide: two points 10 mV
    either side of it as the curve now puts it."""
    bottom, top = table["window_v"]
    bands = {row["n"]: row["band"] for row in table["rows"]}
    result = []
    for (n, temp), vlock in sorted(lock_points(table, curves).items(), key=lambda item: (item[0][1], item[0][0])):
        if vlock is None:
            continue
        below, above = bracket(curves[temp], bands[n], vlock)
        if above - below > WIDEST:
            points = sorted({round(min(max(vlock + side, bottom + EDGE), top - EDGE), 4) for side in SIDES})
            result.append((n, bands[n], temp, points))
    return result


def drift_rows(table, replay, curves, pumps, r, c1, c2, r_scale=1.0, c_scale=1.0):
    """One row for each N and other temperature: the calibrated point at
    the corner's own temperature, the drifted one, and the loop over the
    passive box there."""
    corner_temp = float(table["corner_temp"])
    if corner_temp not in pumps:
        raise FitError(f"no pump run at the corner's own {corner_temp:g} C")
    locks = lock_points(table, curves)
    rows = []
    for row in table["rows"]:
        n = row["n"]
        calibrated = replay["n"][str(n)]
        if int(calibrated["band"]) != row["band"]:
            raise FitError(f"N = {n}: the replay picks band {calibrated['band']}, the range table band {row['band']}")
        code = int(calibrated["pump_code"])
        own_pump = pumps[corner_temp].get(n)
        if own_pump is None or own_pump["code"] != code:
            raise FitError(f"N = {n}: no pump point at code {code} at {corner_temp:g} C")
        for entry in row["temps"]:
            temp = float(entry["temp"])
            record = {"n": n, "band": row["band"], "pump_code": code, "own_temp": corner_temp, "other_temp": temp,
                      "side": "hot" if temp > corner_temp else "cold", "target_hz": row["target_hz"],
                      "vlock_own": float(calibrated["vlock"]), "kvco_own": float(calibrated["gain_hz_v"]),
                      "icp_own": pump_mean(own_pump), "room_pct": entry["room_pct"], "locked": False,
                      "vlock_drifted": None, "kvco_drifted": None, "icp_other": None, "bracket_v": None,
                      "bw_min": None, "bw_max": None, "pm_worst": None, "bw_own": None}
            vlock = locks[n, temp]
            if vlock is not None:
                pump = pumps.get(temp, {}).get(n)
                if pump is None or pump["code"] != code:
                    raise FitError(f"N = {n}: no pump point at code {code} at {temp:g} C")
                if abs(pump["vctrl"] - vlock) > 1e-3:
                    raise FitError(f"N = {n}: the pump ran at {pump['vctrl']:.4f} V at {temp:g} C, and the drifted"
                                   f" lock point is {vlock:.4f} V")
                below, above = bracket(curves[temp], row["band"], vlock)
                if above - below > WIDEST:
                    raise FitError(f"N = {n} at {temp:g} C: the lock point {vlock:.4f} V lies between points"
                                   f" {below:.4f} and {above:.4f} V, more than {WIDEST * 1e3:g} mV apart")
                kvco = curves[temp].gain(row["band"], vlock)
                loop = Loop(icp=pump_mean(pump), kvco=kvco, n=n, r=r, c1=c1, c2=c2, fref=table["fref_hz"])
                low, high, margin = box_figures(loop, r_scale, c_scale)
                record.update(locked=True, vlock_drifted=vlock, kvco_drifted=kvco, icp_other=loop.icp,
                              bracket_v=[below, above],
                              bw_min=low, bw_max=high, pm_worst=margin, bw_own=loop.unity_gain_frequency())
            rows.append(record)
    return rows


def drift_figures(rows):
    """drift_bw_mhz, least and greatest over the box at N = 28 and every
    other temperature, drift_bw_own_mhz, the same at the corner's own
    passives, and drift_pm_deg, the worst over every N; an N whose drifted
    target lies outside the window adds a value that fails."""
    bandwidth = [row for row in rows if row["n"] == N_BANDWIDTH]
    if not bandwidth:
        raise FitError(f"no row at N = {N_BANDWIDTH}")
    figures = []
    locked = [row for row in bandwidth if row["locked"]]
    if locked:
        figures += [("drift_bw_mhz", min(row["bw_min"] for row in locked) / 1e6),
                    ("drift_bw_mhz", max(row["bw_max"] for row in locked) / 1e6),
                    ("drift_bw_own_mhz", min(row["bw_own"] for row in locked) / 1e6),
                    ("drift_bw_own_mhz", max(row["bw_own"] for row in locked) / 1e6)]
    figures += [(name, math.nan) for row in bandwidth if not row["locked"]
                for name in ("drift_bw_mhz", "drift_bw_own_mhz")]
    locked = [row for row in rows if row["locked"]]
    if locked:
        figures.append(("drift_pm_deg", min(row["pm_worst"] for row in locked)))
    figures += [("drift_pm_deg", math.nan) for row in rows if not row["locked"]]
    return figures


def drift_lines(rows, process):
    lines = [f"# drifted loop at {process}: band and pump code calibrated at {rows[0]['own_temp']:g} C, pump"
             f" current from the pump deck and ring gain from the band's curve at each temperature, model over"
             f" the +-20% passive box",
             "#    N  band  code   own  other  lock own  drifted  gain own  drifted  icp own  other"
             "  bw least  greatest  bw own  pm worst  room",
             "#                      (C)    (C)       (V)      (V)   (GHz/V)  (GHz/V)     (uA)   (uA)"
             "     (MHz)     (MHz)   (MHz)     (deg)   (%)"]
    for row in rows:
        text = (f"#   {row['n']:2d}  {row['band']:4d}  {row['pump_code']:4d}  {row['own_temp']:4g}  {row['other_temp']:5g}"
                f"  {row['vlock_own']:8.4f}")
        if row["locked"]:
            text += (f"  {row['vlock_drifted']:7.4f}  {row['kvco_own'] / 1e9:8.3f}  {row['kvco_drifted'] / 1e9:7.3f}"
                     f"  {row['icp_own'] * 1e6:7.2f}  {row['icp_other'] * 1e6:5.2f}  {row['bw_min'] / 1e6:8.3f}"
                     f"  {row['bw_max'] / 1e6:8.3f}  {row['bw_own'] / 1e6:6.3f}  {row['pm_worst']:8.2f}"
                     f"  {row['room_pct']:5.2f}")
        else:
            text += (f"  outside the window at {row['other_temp']:g} C (room {row['room_pct']:.2f} %), no lock point,"
                     f" so its figures fail")
        lines.append(text)
    largest = max(rows, key=gain_change)
    smallest = min(rows, key=lambda row: row["room_pct"])
    lines.append(f"# largest gain change: N = {largest['n']} taken to {largest['other_temp']:g} C")
    lines.append(f"# smallest room: N = {smallest['n']} taken to {smallest['other_temp']:g} C,"
                 f" {smallest['room_pct']:.2f} %")
    return lines


def gain_change(row):
    """Size of the ring's gain change at the drifted lock point, as the
    magnitude of its logarithm; an N that loses lock ranks first."""
    if not row["locked"]:
        return math.inf
    return abs(math.log(row["kvco_drifted"] / row["kvco_own"]))


def settle_cases(rows):
    """(N, temperature, reasons) of the settling runs at the other end:
    the N with the largest gain change and the N with the smallest room,
    one run where they coincide."""
    if not rows:
        raise FitError("no drifted rows")
    largest = max(rows, key=gain_change)
    smallest = min(rows, key=lambda row: row["room_pct"])
    cases = {}
    for row, reason in ((largest, "largest gain change"), (smallest, "smallest room")):
        cases.setdefault((row["n"], row["other_temp"]), []).append(reason)
    return [(n, temp, reasons) for (n, temp), reasons in cases.items()]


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


def pairs(entries, what):
    result = {}
    for entry in entries or ():
        temp, _, path = entry.partition("=")
        try:
            result[float(temp)] = path
        except ValueError:
            raise FitError(f"--{what} {entry}: no temperature") from None
        if not path:
            raise FitError(f"--{what} {entry}: no file")
    return result


def read_curves(arguments):
    return {temp: Curve.read(path) for temp, path in pairs(arguments.curve, "curve").items()}


def read_pumps(arguments):
    pumps = {}
    for temp, path in pairs(arguments.pump, "pump").items():
        try:
            with open(path) as file:
                data = json.load(file)
        except (OSError, json.JSONDecodeError) as error:
            raise FitError(f"{path}: cannot read the pump points ({error})") from None
        if float(data.get("temp", math.nan)) != temp:
            raise FitError(f"{path}: pump points at {data.get('temp')} C, not {temp:g} C")
        pumps[temp] = {int(n): point for n, point in data["points"].items()}
    return pumps


def command_locks(arguments):
    table = read_table(arguments.table)
    with open(arguments.replay) as file:
        replay = json.load(file)
    lines = []
    for (n, temp), vlock in sorted(lock_points(table, read_curves(arguments)).items(), key=lambda item: item[0][::-1]):
        if vlock is not None:
            lines.append(f"{temp:g} {n} {replay['n'][str(n)]['pump_code']} {vlock:.4f}")
    return lines


def command_refine(arguments):
    table = read_table(arguments.table)
    return [f"{n} {band} {temp:g} {' '.join(f'{point:.4f}' for point in points)}"
            for n, band, temp, points in refine_points(table, read_curves(arguments))]


def command_drift(arguments):
    table = read_table(arguments.table)
    with open(arguments.replay) as file:
        replay = json.load(file)
    rows = drift_rows(table, replay, read_curves(arguments), read_pumps(arguments), arguments.r, arguments.c1,
                      arguments.c2, arguments.r_scale, arguments.c_scale)
    with open(arguments.out, "w") as file:
        json.dump({"process": table["process"], "corner_temp": table["corner_temp"], "fref_hz": table["fref_hz"],
                   "filter": {"r": arguments.r, "c1": arguments.c1, "c2": arguments.c2,
                              "r_scale": arguments.r_scale, "c_scale": arguments.c_scale},
                   "rows": rows}, file, indent=1)
    return drift_lines(rows, table["process"]) + [f"{name} = {value:.4f}" for name, value in drift_figures(rows)]


def gain_lines(rows, ns):
    """Icp Kvco / N of each N at the corner's own temperature and at every
    other one run, the codes held from the one calibration, as the rows
    of an RST list-table."""
    chosen = {}
    for row in rows:
        if row["n"] in ns:
            chosen.setdefault(row["n"], []).append(row)
    missing = [n for n in ns if n not in chosen]
    if missing:
        raise FitError(f"no drifted rows for N = {', '.join(map(str, missing))}")
    lines = []
    for n in ns:
        first = chosen[n][0]
        own = first["icp_own"] * first["kvco_own"] / n
        cells = [(first["own_temp"], first["icp_own"], first["kvco_own"], own)]
        for row in chosen[n]:
            if not row["locked"]:
                cells.append((row["other_temp"], None, None, None))
                continue
            cells.append((row["other_temp"], row["icp_other"], row["kvco_drifted"],
                          row["icp_other"] * row["kvco_drifted"] / n))
        for temp, icp, kvco, gain in sorted(cells, key=lambda cell: cell[0]):
            if gain is None:
                lines.append(f"{n} {temp:g} outside the window")
                continue
            lines.append(f"{n} {temp:g} {first['band']} {first['pump_code']} {icp * 1e6:.2f} {kvco / 1e9:.3f}"
                         f" {gain / 1e3:.2f} {100 * (gain / own - 1):+.1f}")
    return lines


def read_rows(path):
    """The drifted rows of a drift_loop.json."""
    try:
        with open(path) as file:
            return json.load(file)["rows"]
    except (OSError, json.JSONDecodeError, KeyError) as error:
        raise FitError(f"{path}: cannot read the drifted rows ({error})") from None


def command_gains(arguments):
    return gain_lines(read_rows(arguments.loop), arguments.n)


def command_cases(arguments):
    return [f"{n} {temp:g} {', '.join(reasons)}" for n, temp, reasons in settle_cases(read_rows(arguments.loop))]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.tracking")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("range", help="held temperature range of every N")
    command.add_argument("--table", required=True, help="range_table.json of the range bench")
    command.set_defaults(function=command_range)

    command = commands.add_parser("locks", help="drifted lock point of every N that the window still holds")
    command.add_argument("--table", required=True)
    command.add_argument("--replay", required=True)
    command.add_argument("--curve", action="append", required=True, metavar="TEMP=CURVE")
    command.set_defaults(function=command_locks)

    command = commands.add_parser("refine", help="points about every drifted lock point left between wide points")
    command.add_argument("--table", required=True)
    command.add_argument("--curve", action="append", required=True, metavar="TEMP=CURVE")
    command.set_defaults(function=command_refine)

    command = commands.add_parser("gains", help="Icp Kvco / N of some N at every temperature run")
    command.add_argument("--loop", required=True, help="drift_loop.json")
    command.add_argument("--n", type=int, action="append", required=True)
    command.set_defaults(function=command_gains)

    command = commands.add_parser("drift", help="the loop at every N's drifted lock point, over the passive box")
    command.add_argument("--table", required=True)
    command.add_argument("--replay", required=True)
    command.add_argument("--curve", action="append", required=True, metavar="TEMP=CURVE",
                         help="every picked band at an other temperature")
    command.add_argument("--pump", action="append", required=True, metavar="TEMP=POINTS",
                         help="pump points at the corner's own temperature and at each other one")
    command.add_argument("--r", type=float, required=True)
    command.add_argument("--c1", type=float, required=True)
    command.add_argument("--c2", type=float, required=True)
    command.add_argument("--r-scale", type=float, default=1.0)
    command.add_argument("--c-scale", type=float, default=1.0)
    command.add_argument("--out", required=True, help="the rows as JSON, for the datasheet's tables")
    command.set_defaults(function=command_drift)

    command = commands.add_parser("cases", help="N and temperature of the settling runs at the other end")
    command.add_argument("--loop", required=True, help="drift_loop.json of the drifted rows")
    command.set_defaults(function=command_cases)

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
