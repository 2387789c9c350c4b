# ======================================================================
# calibration.py : replay of the controller's calibration sequence
# ======================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path

from model import FitError
from model.oscillator import Curve

# ----------------------------------------------------------------------
# Controller constants
# ----------------------------------------------------------------------

FREF         = 250e6
TAPS         = 14
TAP_OFFSET   = 4
MIDDLE       = 3
START_BAND   = 4
SHORT        = 256
LONG         = 1024
PULL         = 32
CODES        = 16

# The GAIN step's count target and the band search's are the
# controller's own constants, read from the RTL so that the controller
# and this replay aim at one value each.  The search's stands about 5%
# above the 256-cycle window, so that the search keeps the band whose
# mid-window frequency lies about 5% above N x fref: the lock point then
# sits near the log middle of the band's window, with room for the drift
# either way (doc/notes/range-after-calibration.md).
RTL = Path(__file__).resolve().parent.parent / "rtl" / "pump_calibration.sv"
SEARCH_RTL = Path(__file__).resolve().parent.parent / "rtl" / "band_search.sv"


def rtl_constant(path, name, width, what):
    """The unsigned localparam name of the given width in an RTL file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"{path}: cannot read {what} ({error})") from None
    found = re.findall(rf"localparam\s+logic\s*\[{width - 1}:0\]\s*{name}\s*=\s*{width}'d(\d+)\s*;", text)
    if len(found) != 1:
        raise FitError(f"{path}: expected one {width}-bit {name} localparam, found {len(found)}")
    return int(found[0])


def rtl_gain_target(path=RTL):
    return rtl_constant(path, "GAIN_TARGET", 17, "the controller's gain target")


def rtl_search_target(path=SEARCH_RTL):
    return rtl_constant(path, "TARGET", 12, "the band search's count target")


GAIN_TARGET   = rtl_gain_target()
SEARCH_TARGET = rtl_search_target()

# Pump DAC in fins of the n source: a base of 25 fins and 3 fins a code
# step, so the current is (3 x code + 25) / 3 code steps.
BASE_FINS    = 25
CODE_FINS    = 3
COUNT_FULL   = 4095

BIAS_CYCLES  = 250
HOLD_CYCLES  = 64
SETTLE       = 64
ACK_WAIT     = 16    # a count is taken this long after its window ends
ACK_LIMIT    = 64    # unless its echo is later, and no later than this

# Every window of a calibration that succeeds runs clk_div above 100 MHz
# (band 7 counts at least 224 and lies at most 2.0 times above band 4 in
# every corner's table, and GAIN and lock windows count near 1,024 and
# 256), so its counts are taken at ACK_WAIT and the cycle counts below
# hold.  report_wait gives the later report of a slow software reading.
SCAN_CYCLES  = 16
SLOPE_CYCLES = 62    # the shift-add steps of the slope and the first product (pump_calibration.sv)

# A curve point may stand a few millivolts from a reached preset, so the
# end slope carries a band that far past its points.
REACH = 0.01

# Cycles from a block's start pulse to the edge that takes its first
# window's count, and from a decision to the next window's count.  The
# extra cycles are the registered hand-offs between sequencer, block and
# monitor.
def first_window(length):
    return 3 + length + ACK_WAIT


def next_window(length):
    return SETTLE + 2 + length + ACK_WAIT


def report_wait(frequency_div, fref=FREF):
    """Latest cycle after a window's end at which the controller takes its
    count, for a running clk_div.  The end boundary leaves on the falling
    edge of clk_ref, crosses two clk_div flops, turns the counter on a
    third edge and returns through two clk_ref flops, and the count is
    taken on the edge that sees it, but never before ACK_WAIT.  Below
    about 55.6 MHz the echo sets the wait (up to 3 clk_div periods of
    phase), so the figure is the latest one, and past ACK_LIMIT the
    controller reports no clock."""
    echo = math.ceil(0.5 + 3 * fref / frequency_div) + 2
    return min(max(ACK_WAIT, echo), ACK_LIMIT)


# ----------------------------------------------------------------------
# Oscillator and monitor
# ----------------------------------------------------------------------

def preset_voltage(code, vdd, reached=None):
    if reached is not None and code in reached:
        return reached[code]
    return vdd * (code + TAP_OFFSET) / TAPS


def frequency(curve, band, vctrl):
    vctrl_points, table = curve.band_points(band)
    low, high = float(vctrl_points[0]), float(vctrl_points[-1])
    if low - 1e-9 <= vctrl <= high + 1e-9 and len(vctrl_points) > 1:
        return curve.frequency(band, vctrl)
    if len(vctrl_points) == 1:
        if abs(vctrl - low) <= REACH:
            return float(table[0])
    elif low - REACH <= vctrl < low:
        return curve.frequency(band, low) + curve.gain(band, low) * (vctrl - low)
    elif high < vctrl <= high + REACH:
        return curve.frequency(band, high) + curve.gain(band, high) * (vctrl - high)
    raise FitError(f"the oscillator curve has no point of band {band} near vctrl = {vctrl:.4f} V")


def count(curve, band, vctrl, n, length, fref=FREF):
    """Divider edges in a window of length reference cycles, rounded down
    and held at the counter's top."""
    edges = math.floor(length * frequency(curve, band, vctrl) / (n * fref))
    return min(edges, COUNT_FULL)


# ----------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------

def pump_code(delta, local, target=None):
    """First code whose current in code steps, (3 x code + 25) / 3, times
    the local count step lies nearest the target (the controller's by
    default), with both sides times 6 x delta, as the controller compares
    them."""
    target = GAIN_TARGET if target is None else target
    distances = [abs((CODE_FINS * code + BASE_FINS) * local - 2 * CODE_FINS * target * delta)
                 for code in range(CODES)]
    return distances.index(min(distances))


def replay(curve, n, vdd, fref=FREF, reached=None):
    counts = []
    result = {"band": None, "preset": MIDDLE, "pump_code": None, "vlock": None, "gain_hz_v": None,
              "delta_count": None, "failed": True, "counts": counts, "cycles": None}

    def measure(state, band, preset, length):
        value = count(curve, band, preset_voltage(preset, vdd, reached), n, length, fref)
        counts.append((state, band, preset, length, value))
        return value

    def beyond(band, value):
        return (band == 7 and value < SHORT - PULL) or (band == 0 and value > SHORT + PULL)

    # band search
    cycles = BIAS_CYCLES + HOLD_CYCLES + first_window(SHORT)
    band = START_BAND
    value = measure("SEARCH", band, MIDDLE, SHORT)
    for step in (2, 1):
        band += step if value < SEARCH_TARGET else -step
        cycles += next_window(SHORT)
        value = measure("SEARCH", band, MIDDLE, SHORT)
        if beyond(band, value):
            result["band"] = band
            return result

    best, best_error = band, abs(value - SEARCH_TARGET)
    for neighbour in (band - 1, band + 1):
        if neighbour > 7:
            continue
        cycles += next_window(SHORT)
        value = measure("SEARCH", neighbour, MIDDLE, SHORT)
        if beyond(neighbour, value):
            result["band"] = neighbour
            return result
        if abs(value - SEARCH_TARGET) < best_error:
            best, best_error = neighbour, abs(value - SEARCH_TARGET)
    if best != (band + 1 if band < 7 else band - 1):
        cycles += SETTLE
    band = best
    result["band"] = band

    # gain step between two taps that bracket the target
    cycles += 1 + first_window(LONG)
    preset = MIDDLE
    value = measure("GAIN", band, preset, LONG)
    upward = value < LONG
    while True:
        if (upward and preset == 7) or (not upward and preset == 0):
            result["preset"] = preset
            return result
        last_preset, last_value = preset, value
        preset += 1 if upward else -1
        cycles += next_window(LONG)
        value = measure("GAIN", band, preset, LONG)
        if (value >= LONG) if upward else (value < LONG):
            break

    low_preset, low_value = (last_preset, last_value) if upward else (preset, value)
    high_preset, high_value = (preset, value) if upward else (last_preset, last_value)
    delta = abs(value - last_value)
    chosen = high_preset if high_value - LONG <= LONG - low_value else low_preset

    # Third tap: on the lock point's side of the bracketing pair, so that
    # the middle tap is the pair's tap nearest the lock point and the lock
    # point lies within half a tap of it.  Beyond the walk's last tap
    # when that is the nearer (a window more), else behind the pair: the
    # walk's tap before the pair if it measured it, else a window more.
    # At the rail the walk's tap before the pair stands in.
    walk = [entry[4] for entry in counts if entry[0] == "GAIN"]
    rail = preset == 7 if upward else preset == 0
    if chosen == preset and not rail:
        cycles += next_window(LONG)
        extra = measure("GAIN", band, preset + (1 if upward else -1), LONG)
        a, b, c = (last_value, value, extra) if upward else (extra, value, last_value)
    elif len(walk) >= 3:
        prior = walk[-3]
        a, b, c = (prior, last_value, value) if upward else (value, last_value, prior)
    else:
        cycles += next_window(LONG)
        extra = measure("GAIN", band, last_preset + (-1 if upward else 1), LONG)
        a, b, c = (extra, last_value, value) if upward else (value, last_value, extra)

    # The lock point lies error / delta taps from the middle tap, where a
    # parabola through the three counts has the slope span / 2 + bend x
    # error / delta; local is twice delta times that slope.
    span, bend, error = c - a, c - 2 * b + a, LONG - b
    local = span * delta + 2 * bend * error
    if local <= 0:
        local = 2 * delta * delta
    cycles += SLOPE_CYCLES + SCAN_CYCLES + SETTLE + 1
    target = n * fref
    try:
        vlock = curve.voltage(band, target)
    except ValueError as error:
        raise FitError(f"N = {n}: calibration ends in band {band}, but {error}") from None
    result.update(preset=chosen, pump_code=pump_code(delta, local), delta_count=delta, failed=False,
                  vlock=vlock, gain_hz_v=curve.gain(band, vlock), cycles=cycles)
    return result


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def read_hold(path):
    try:
        with open(path) as file:
            data = json.load(file)
    except FileNotFoundError:
        raise FitError(f"{path}: no hold file") from None
    except json.JSONDecodeError as error:
        raise FitError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("reached"), dict):
        raise FitError(f"{path}: needs 'reached'")
    reached = {}
    for key, value in data["reached"].items():
        try:
            code = int(key)
            voltage = float(value)
        except (TypeError, ValueError):
            raise FitError(f"{path}: garbled reached entry {key!r}: {value!r}") from None
        if not 0 <= code <= 7 or not math.isfinite(voltage):
            raise FitError(f"{path}: reached entry {key!r}: {value!r} is out of range")
        reached[code] = voltage
    return reached


def run(curve, ns, fref=FREF, reached=None):
    table = {}
    for n in ns:
        entry = replay(curve, n, curve.vdd, fref, reached)
        entry["vpreset"] = preset_voltage(entry["preset"], curve.vdd, reached)
        entry.pop("counts")
        table[str(n)] = entry
    tap_step = (preset_voltage(7, curve.vdd, reached) - preset_voltage(0, curve.vdd, reached)) / 7
    return {"fref": fref, "vdd": curve.vdd, "target": GAIN_TARGET, "tap_step_v": round(tap_step, 6), "n": table}


def describe(n, entry):
    if entry["failed"]:
        return f"N = {n}: calibration fails (band {entry['band']}, preset {entry['preset']})"
    return (f"N = {n}: band {entry['band']}, preset {entry['preset']}, pump code {entry['pump_code']}, "
            f"lock at {entry['vlock']:.4f} V, gain {entry['gain_hz_v'] / 1e9:.3f} GHz/V, "
            f"count step {entry['delta_count']}, {entry['cycles']} cycles to CLOSE")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.calibration")
    parser.add_argument("--curve", required=True)
    parser.add_argument("--hold")
    parser.add_argument("--n", type=int, nargs=2, required=True, metavar=("FIRST", "LAST"))
    parser.add_argument("--fref", type=float, default=FREF)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        curve = Curve.read(arguments.curve)
        reached = read_hold(arguments.hold) if arguments.hold else None
        data = run(curve, range(arguments.n[0], arguments.n[1] + 1), arguments.fref, reached)
    except (FitError, ValueError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as file:
        json.dump(data, file, indent=1)
    for n, entry in data["n"].items():
        print(describe(n, entry))
    return 0


if __name__ == "__main__":
    sys.exit(main())
