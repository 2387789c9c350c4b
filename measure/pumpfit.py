# ======================================================================
# pumpfit.py : pump and hold fits from the pump fit and hold step runs
# ======================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from measure.waveform import WaveformError, crossings, read_wrdata

F_REF = 250e6
WAIT_CYCLES = 64
CODES = range(8)

# The hold run's vectors: vctrl, vpreset, preset0, preset1, preset2, hold
HOLD_VECTORS = 6

# The reached value is read this long before the end of each wait, so
# that the next code edge never reaches it.
SAMPLE_LEAD = 1e-9

FIGURE = re.compile(r"^\s*(fit_\w+)\s*=\s*(\S+)\s*$", re.M)
LOG_FIGURES = ("fit_vdd_v", "fit_vctrl_v", "fit_i_up_a", "fit_i_dn_a")

# The PFD run's reference and fb edges rise together at about 6 ns.
LOCK_EDGE = 5e-9

# A pulse that clears before it nears the rail is a runt, and its width
# is not the time that both currents flow.  upb and dnb drive the other
# gate of each steering pair, so their low pulses must come as close to
# ground.
FULL_SWING = 0.95

# The PFD run's vectors: up, dn, i(vpin), upb, dnb
PFD_VECTORS = 5

# The whole reference cycle about that edge over which the net charge
# into the filter is read, and the reference period
CHARGE_WINDOW = (4e-9, 8e-9)

# The noise spectrum rises above about 10 MHz, where the loop filter
# removes it, so the white and flicker fit stops there.
NOISE_TOP = 1e7
NOISE_MISFIT = 0.5


class PumpFitError(ValueError):
    pass


# ----------------------------------------------------------------------
# Pump currents and on-time from the run log
# ----------------------------------------------------------------------

def read_figures(text):
    """The 'fit_NAME = number' lines of a pump fit log, each exactly once."""
    figures = {}
    for name, value in FIGURE.findall(text):
        if name in figures:
            raise PumpFitError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise PumpFitError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise PumpFitError(f"{name} is not finite: {value!r}")
        figures[name] = number
    missing = [name for name in LOG_FIGURES if name not in figures]
    if missing:
        raise PumpFitError(f"the log lacks {', '.join(missing)}")
    return figures


def first_pulse(time, value, vdd, after, name, leading):
    """Half-vdd crossings that open and close the first whole pulse of
    value after a time; leading is the opening edge, rise or fall."""
    trailing = "fall" if leading == "rise" else "rise"
    starts = crossings(time, value, 0.5 * vdd, leading)
    ends = crossings(time, value, 0.5 * vdd, trailing)
    starts = starts[starts > after]
    if len(starts) == 0 or not np.any(ends > starts[0]):
        raise PumpFitError(f"no whole {name} pulse after {after * 1e9:.1f} ns")
    return starts[0], ends[ends > starts[0]][0]


def on_time(time, up, dn, vdd, after=LOCK_EDGE):
    """Mean width of the first up and dn pulses after a time, at half vdd.

    Each pulse must reach FULL_SWING of vdd between those crossings.
    """
    time = np.asarray(time, float)
    widths = []
    for name, value in (("up", up), ("dn", dn)):
        value = np.asarray(value, float)
        rise, fall = first_pulse(time, value, vdd, after, name, "rise")
        peak = float(np.max(value[(time >= rise) & (time <= fall)], initial=0.5 * vdd))
        if peak < FULL_SWING * vdd:
            raise PumpFitError(f"the {name} pulse clears at {peak / vdd:.3f} of vdd,"
                               f" short of {FULL_SWING} before it falls")
        widths.append(fall - rise)
    return float(np.mean(widths))


def complement_swing(time, upb, dnb, vdd, after=LOCK_EDGE):
    """Refuse a first upb or dnb low pulse after a time that stays above
    1 - FULL_SWING of vdd between its half-vdd crossings."""
    time = np.asarray(time, float)
    for name, value in (("upb", upb), ("dnb", dnb)):
        value = np.asarray(value, float)
        fall, rise = first_pulse(time, value, vdd, after, name, "fall")
        floor = float(np.min(value[(time >= fall) & (time <= rise)], initial=0.5 * vdd))
        if floor > (1 - FULL_SWING) * vdd:
            raise PumpFitError(f"the {name} pulse clears at {floor / vdd:.3f} of vdd,"
                               f" above {1 - FULL_SWING:.2f} before it rises")


def cycle_charge(time, current, window=CHARGE_WINDOW):
    """Net charge into the filter over one reference cycle with aligned
    edges; current is i(vpin), positive into the pump, so the charge
    into vctrl is its negative integral."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    start, stop = window
    if time[0] > start or time[-1] < stop:
        raise PumpFitError(f"the PFD run spans {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns,"
                           f" not the charge window {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(-np.trapezoid(np.interp(grid, time, current), grid))


def static_error(charge, i_up, i_dn):
    """fb - ref error at which the pulse width that the error adds cancels
    the charge that aligned edges leave: a late fb (positive error) adds
    up current for the error's time."""
    return -charge / (i_up if charge < 0 else i_dn)


# ----------------------------------------------------------------------
# Output noise
# ----------------------------------------------------------------------

def fit_noise(frequency, density):
    """White level and flicker corner of a current noise spectrum.

    density is in A/sqrt(Hz).  The power S = density**2 is fitted as
    W * (1 + fc / f) by least squares of the relative error, and W
    (A^2/Hz, one-sided) and fc are returned.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 4:
        raise PumpFitError(f"{len(frequency)} noise points, too few to fit")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise PumpFitError("noise frequencies must be positive and rising")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise PumpFitError("a noise density is zero, negative or not finite")
    power = density ** 2
    basis = np.column_stack([1 / power, 1 / (power * frequency)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)
    if not white > 0:
        raise PumpFitError(f"the fitted white level is not positive ({white:.3g})")
    flicker = max(flicker, 0.0)
    model = white + flicker / frequency
    worst = float(np.max(np.abs(model / power - 1)))
    return float(white), float(flicker / white), worst


def read_noise(path, low=None, high=None):
    frequency, (density,) = read_wrdata(path, 1)
    keep = np.ones(len(frequency), bool)
    if low is not None:
        keep &= frequency >= low
    if high is not None:
        keep &= frequency <= high
    return frequency[keep], np.abs(density[keep])


# The bias block's devices in the noise run's contributions, and the
# suffixes that ngspice gives to a device's partial generators beside its
# total
BIAS_BLOCK = "xbias"
PARTIAL = ("_1overf", "_corl", "_id", "_igb", "_igbd", "_igbs", "_igd", "_igs", "_rd", "_rg", "_rs")
CONTRIBUTION = re.compile(r"^onoise_[a-z]\.(.+)$")


def read_noise_parts(path):
    """Frequency and each device's output noise density (V/sqrt(Hz)) from
    an ASCII raw file of the noise run's contributions."""
    path = Path(path)
    if not path.is_file():
        raise PumpFitError(f"{path}: no such noise contributions file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise PumpFitError(f"{path}: not an ASCII raw file of noise contributions") from None
    if len(values) != count * points or names[0] != "frequency":
        raise PumpFitError(f"{path}: {len(values)} values for {count} vectors of {points} points")
    data = np.array(values).reshape(points, count)
    devices = {}
    for index, name in enumerate(names):
        match = CONTRIBUTION.match(name)
        if match and name != "onoise_spectrum":
            devices[match.group(1)] = data[:, index]
    totals = {name: density for name, density in devices.items()
              if not (name.endswith(PARTIAL) and name[:name.rindex("_")] in devices)}
    if not totals:
        raise PumpFitError(f"{path}: no device contributions")
    return data[:, 0], totals


def bias_share(frequency, devices, low=None, high=None):
    """The bias block's share of the output noise power, averaged over
    the fit's band on a log frequency scale."""
    keep = np.ones(len(frequency), bool)
    if low is not None:
        keep &= frequency >= low
    if high is not None:
        keep &= frequency <= high
    if keep.sum() < 2:
        raise PumpFitError("fewer than two noise contribution points in the fit's band")
    total = sum(density[keep] ** 2 for density in devices.values())
    bias = [density[keep] ** 2 for name, density in devices.items() if name.startswith(BIAS_BLOCK + ".")]
    if not bias:
        raise PumpFitError(f"no contribution of the {BIAS_BLOCK} block")
    if np.any(total <= 0):
        raise PumpFitError("the summed noise contributions are not positive")
    return float(np.mean(sum(bias) / total))


# ----------------------------------------------------------------------
# Hold steps
# ----------------------------------------------------------------------

def code_changes(time, bits, level):
    """Start time and code of every segment of a 3-bit code waveform."""
    edges = np.sort(np.concatenate(
        [crossings(time, bit, level, edge) for bit in bits for edge in ("rise", "fall")]))
    # The bits of one register edge cross within a few ps of each other.
    groups = []
    for edge in edges:
        if groups and edge - groups[-1][-1] < 0.5e-9:
            groups[-1].append(float(edge))
        else:
            groups.append([float(edge)])
    settled = [float(time[0])] + [group[-1] for group in groups]
    leaving = [group[0] for group in groups] + [float(time[-1])]
    segments = []
    for index, (start, stop) in enumerate(zip(settled, leaving)):
        middle = 0.5 * (start + stop)
        code = sum(int(np.interp(middle, time, bit) > level) << bit_index for bit_index, bit in enumerate(bits))
        segments.append((float(time[0]) if index == 0 else groups[index - 1][0], code))
    return segments


def hold_steps(time, vectors, vdd, fref=F_REF, cycles=WAIT_CYCLES):
    """Every step of the hold run: code, previous code and vctrl reached.

    The first segment is the cold start, with no previous code.  A wait
    shorter than cycles reference periods is refused.
    """
    vctrl, vpreset, *bits, hold = vectors
    if np.min(hold) < 0.5 * vdd:
        raise PumpFitError("hold is not high throughout the run")
    wait = cycles / fref
    segments = code_changes(time, bits, 0.5 * vdd)
    steps = []
    for index, (start, code) in enumerate(segments):
        end = segments[index + 1][0] if index + 1 < len(segments) else float(time[-1])
        if end - start < wait - SAMPLE_LEAD:
            raise PumpFitError(f"code {code} is held {(end - start) * 1e9:.1f} ns, "
                               f"less than {cycles} reference cycles")
        sample = start + wait - SAMPLE_LEAD
        steps.append({"code": code,
                      "from": segments[index - 1][1] if index else None,
                      "time_s": round(sample, 12),
                      "vctrl": float(np.interp(sample, time, vctrl)),
                      "vpreset": float(np.interp(sample, time, vpreset))})
    return steps


def reached(steps):
    """vctrl reached at each code, stepping from a neighbour code.

    The cold start stands for its own code.  The first such step of a
    code counts, and every code must have one.  Values are kept to
    0.1 mV, the oscillator sweep's step, so that the sweep's points sit
    exactly on the taps.
    """
    values = {}
    for step in steps:
        neighbour = step["from"] is None or abs(step["from"] - step["code"]) == 1
        if neighbour and step["code"] not in values:
            values[step["code"]] = step["vctrl"]
    missing = [code for code in CODES if code not in values]
    if missing:
        raise PumpFitError(f"no step to code {', '.join(map(str, missing))} from a neighbour")
    return {str(code): round(values[code], 4) for code in CODES}


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2) + "\n")


def currents(arguments):
    path = Path(arguments.log)
    if not path.is_file():
        raise PumpFitError(f"{path}: no such log")
    figures = read_figures(path.read_text(errors="replace"))
    frequency, density = read_noise(arguments.noise, arguments.low, arguments.high)
    white, corner, worst = fit_noise(frequency, density)
    if worst > NOISE_MISFIT:
        raise PumpFitError(f"the noise fit is {100 * worst:.0f}% off the spectrum at worst")
    share = bias_share(*read_noise_parts(arguments.parts), arguments.low, arguments.high)
    time, (up, dn, pin, upb, dnb) = read_wrdata(arguments.pfd, PFD_VECTORS)
    complement_swing(time, upb, dnb, figures["fit_vdd_v"])
    charge = cycle_charge(time, pin)
    data = {"code": arguments.code,
            "vctrl": round(figures["fit_vctrl_v"], 6),
            "i_up_a": figures["fit_i_up_a"],
            "i_dn_a": figures["fit_i_dn_a"],
            "noise_a2_hz": white * (1 - share),
            "bias_noise_a2_hz": white * share,
            "flicker_corner_hz": corner,
            "on_time_s": on_time(time, up, dn, figures["fit_vdd_v"]),
            "charge_c": charge}
    if not data["i_up_a"] > 0 or not data["i_dn_a"] > 0:
        raise PumpFitError(f"a pump current is not positive: up {data['i_up_a']}, dn {data['i_dn_a']}")
    data["static_error_s"] = static_error(charge, data["i_up_a"], data["i_dn_a"])
    if not data["on_time_s"] > 0:
        raise PumpFitError("the PFD gave no on-time in lock")
    write_json(arguments.out, data)
    return [f"pump_i_up_ua = {data['i_up_a'] * 1e6:.4f}",
            f"pump_i_dn_ua = {data['i_dn_a'] * 1e6:.4f}",
            f"pump_noise_a2_hz = {white:.4e}",
            f"pump_flicker_corner_hz = {corner:.4e}",
            f"pump_bias_noise_share = {share:.4e}",
            f"pfd_on_time_ps = {data['on_time_s'] * 1e12:.2f}",
            f"pump_cycle_charge_fc = {charge * 1e15:.4f}",
            f"pump_static_error_ps = {data['static_error_s'] * 1e12:.3f}",
            f"# noise fit within {100 * worst:.1f}% of the simulated spectrum"]


def hold(arguments):
    time, vectors = read_wrdata(arguments.wave, HOLD_VECTORS)
    steps = hold_steps(time, vectors, arguments.vdd, arguments.fref, arguments.cycles)
    data = {"corner": arguments.corner, "vdd": arguments.vdd, "reached": reached(steps),
            "steps": [{key: step[key] for key in ("code", "from", "vctrl", "vpreset")} for step in steps]}
    write_json(arguments.out, data)
    lines = []
    for step in steps:
        lines.append(f"# hold step {step['from'] if step['from'] is not None else 'cold'} -> {step['code']}: "
                     f"vctrl {step['vctrl'] * 1e3:.2f} mV, {(step['vctrl'] - step['vpreset']) * 1e3:+.2f} mV "
                     f"from its tap")
    worst = max(abs(step["vctrl"] - step["vpreset"]) for step in steps)
    lines.append(f"hold_error_mv = {worst * 1e3:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.pumpfit")
    commands = parser.add_subparsers(dest="command", required=True)

    pump = commands.add_parser("currents", help="pump.json from the pump fit run")
    pump.add_argument("--log", required=True)
    pump.add_argument("--noise", required=True)
    pump.add_argument("--parts", required=True, help="ASCII raw file of the noise run's device contributions")
    pump.add_argument("--pfd", required=True, help="wrdata file of up, dn and the pump's output current in lock")
    pump.add_argument("--code", type=int, required=True)
    pump.add_argument("--low", type=float, default=None, help="lowest noise frequency fitted, Hz")
    pump.add_argument("--high", type=float, default=NOISE_TOP, help="highest noise frequency fitted, Hz")
    pump.add_argument("--out", required=True)

    steps = commands.add_parser("hold", help="hold.json from the hold step run")
    steps.add_argument("--wave", required=True)
    steps.add_argument("--vdd", type=float, required=True)
    steps.add_argument("--corner", required=True)
    steps.add_argument("--fref", type=float, default=F_REF)
    steps.add_argument("--cycles", type=int, default=WAIT_CYCLES)
    steps.add_argument("--out", required=True)

    arguments = parser.parse_args(argv)
    try:
        lines = currents(arguments) if arguments.command == "currents" else hold(arguments)
    except (PumpFitError, WaveformError) as error:
        print(f"pumpfit: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
