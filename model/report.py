# ======================================================================
# report.py : model figures of the pll bench
# ======================================================================

import argparse
import json
import math
import sys
from pathlib import Path

from model import FitError
from model.calibration import FREF, GAIN_TARGET
from model.acquisition import GIVE_UP, START_PHASES, WINDOW, Filter, Oscillator, Pump, lock_cycles
from model.jitter import Pump as PumpNoise, Ring, budget
from model.loop import Loop
from model.oscillator import Curve

N_RANGE     = range(16, 29)
N_BANDWIDTH = 28
BOX         = (0.8, 1.0, 1.2)

# Pump DAC and the GAIN step's arithmetic: a base of 25 fins of the n
# source and 3 fins (5 uA) a code step
CODE_UNIT    = 5e-6
BASE_FINS    = 25
CODE_FINS    = 3
CODES        = 16
TAPS         = 14
GAIN_WINDOW  = 1024

# Design loop gain Icp Kvco / N: the GAIN step's aim (the controller's
# count target) with the 5.25 uA a code step that the pump bench reads
# where the loop locks at tt and 25 C, against the 5 uA of the design
# unit, and the 50 mV tap step there.  With T = 643 it is 16.5e3 A Hz/V,
# a 5.25 MHz unity gain with the nominal 2.0 kOhm.  Both the code step
# and the tap step follow the pump's reference current, so at another
# corner or temperature the count step that the controller aims at
# stands for the code step over the tap step that the benches read
# there, and the spread over N is read against that aim.
CODE_STEP_READ   = 5.25e-6
TAP_STEP_NOMINAL = 0.05
R_NOMINAL        = 2.0e3


# ----------------------------------------------------------------------
# Fit files
# ----------------------------------------------------------------------

def read_json(path):
    try:
        with open(path) as file:
            data = json.load(file)
    except FileNotFoundError:
        raise FitError(f"{path}: no such fit file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FitError(f"{path}: not readable JSON ({error})") from None
    if not isinstance(data, dict):
        raise FitError(f"{path}: expected a JSON object")
    return data


def number(data, key, where, low=-math.inf, high=math.inf, integer=False):
    if key not in data:
        raise FitError(f"{where}: no '{key}'")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FitError(f"{where}: '{key}' is {value!r}, not a number")
    if integer and value != int(value):
        raise FitError(f"{where}: '{key}' is {value!r}, not a whole number")
    if not (math.isfinite(value) and low <= value <= high):
        raise FitError(f"{where}: '{key}' = {value!r} is outside {low:g} to {high:g}")
    return int(value) if integer else float(value)


def read_replay(path):
    data = read_json(path)
    fref = number(data, "fref", path, 1e6, 1e10)
    replay = {"fref": fref, "vdd": number(data, "vdd", path, 0.3, 1.5),
              "target": number(data, "target", path, 1, 1e6, integer=True),
              "tap_step": number(data, "tap_step_v", path, 0.01, 0.2), "n": {}}
    table = data.get("n")
    if not isinstance(table, dict):
        raise FitError(f"{path}: no 'n' table")
    for n in N_RANGE:
        if str(n) not in table or not isinstance(table[str(n)], dict):
            raise FitError(f"{path}: no calibration for N = {n}")
        entry, where = table[str(n)], f"{path}, N = {n}"
        if entry.get("failed") is not False:
            raise FitError(f"{where}: calibration failed (failed = {entry.get('failed')!r}), so there is no calibrated point")
        replay["n"][n] = {
            "band":      number(entry, "band", where, 0, 7, integer=True),
            "pump_code": number(entry, "pump_code", where, 0, CODES - 1, integer=True),
            "vlock":     number(entry, "vlock", where, 0, 1.5),
            "vpreset":   number(entry, "vpreset", where, 0, 1.5),
            "gain_hz_v": number(entry, "gain_hz_v", where, 1e6, 1e12),
            "cycles":    number(entry, "cycles", where, 1, 1e7, integer=True),
        }
    return replay


def read_pump(path):
    data = read_json(path)
    return {
        "code":              number(data, "code", path, 0, CODES - 1, integer=True),
        "i_up_a":            number(data, "i_up_a", path, 1e-7, 1e-2),
        "i_dn_a":            number(data, "i_dn_a", path, 1e-7, 1e-2),
        "noise_a2_hz":       number(data, "noise_a2_hz", path, 0, 1e-15),
        "bias_noise_a2_hz":  number(data, "bias_noise_a2_hz", path, 0, 1e-15),
        "flicker_corner_hz": number(data, "flicker_corner_hz", path, 0, 1e10),
        "on_time_s":         number(data, "on_time_s", path, 1e-13, 2e-9),
    }


def read_ring(path):
    data = read_json(path)
    return Ring(white=number(data, "l_white", path, 0, 1e12),
                flicker=number(data, "l_flicker", path, 0, 1e20),
                frequency=number(data, "f_osc_hz", path, 1e8, 1e11))


# ----------------------------------------------------------------------
# Calibrated loop at each N
# ----------------------------------------------------------------------

def pump_current(pump, code):
    """Mean of up and down at code, scaled from the code the pump bench ran."""
    mean = (pump["i_up_a"] + pump["i_dn_a"]) / 2
    return mean * (CODE_FINS * code + BASE_FINS) / (CODE_FINS * pump["code"] + BASE_FINS)


def gain_aim(target, fref, tap_step):
    """Icp Kvco / N that the GAIN step aims at with the nominal code
    unit and the given tap step, in A Hz/V."""
    return CODE_UNIT * target * fref / (GAIN_WINDOW * tap_step)


def loop_gain_target(target, fref, tap_step, code_step=CODE_STEP_READ):
    """Icp Kvco / N that a count target stands for with the tap step and
    code step read where the loop locks, in A Hz/V."""
    return gain_aim(target, fref, tap_step) * code_step / CODE_UNIT


def code_step(pump):
    """Current of one code step from the pump bench's code."""
    return (pump["i_up_a"] + pump["i_dn_a"]) / 2 * CODE_FINS / (CODE_FINS * pump["code"] + BASE_FINS)


LOOP_GAIN_TARGET = loop_gain_target(GAIN_TARGET, FREF, TAP_STEP_NOMINAL)


def loops(replay, pump, r, c1, c2):
    result = {}
    for n, entry in replay["n"].items():
        icp = pump_current(pump, entry["pump_code"])
        result[n] = Loop(icp=icp, kvco=entry["gain_hz_v"], n=n, r=r, c1=c1, c2=c2, fref=replay["fref"])
    return result


def scaled(loop, resistor, capacitor):
    return Loop(loop.icp, loop.kvco, loop.n, loop.r * resistor, loop.c1 * capacitor, loop.c2 * capacitor, loop.fref)


def judged_points(replay, pump, r, c1, c2, r_scale=1.0, c_scale=1.0):
    """The N of the worst phase margin over the passive box and the N of
    the lowest bandwidth at the corner's passives, where the rows are
    judged."""
    nominal = loops(replay, pump, r, c1, c2)
    margins = {}
    for n, loop in nominal.items():
        for resistor in BOX:
            for capacitor in BOX:
                margins[n, resistor, capacitor] = scaled(loop, resistor / r_scale, capacitor / c_scale).phase_margin()
    bandwidths = {n: loop.unity_gain_frequency() for n, loop in nominal.items()}
    return min(margins, key=margins.get)[0], min(bandwidths, key=bandwidths.get)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def evaluate(fits, r, c1, c2, temperature, r_scale=1.0, c_scale=1.0, with_ring=True):
    folder = Path(fits)
    replay = read_replay(folder / "replay.json")
    pump = read_pump(folder / "pump.json")
    ring = read_ring(folder / "ring_noise.json") if with_ring else None
    curve = Curve.read(folder / "osc_curve.json")
    fref = replay["fref"]
    aim = gain_aim(replay["target"], fref, replay["tap_step"])
    target = loop_gain_target(replay["target"], fref, replay["tap_step"], code_step(pump))
    nominal = loops(replay, pump, r, c1, c2)
    log = []

    # Calibrated point and margins at each N
    log.append(f"calibrated loop, passives at this corner R = {r:.4g} Ohm, C1 = {c1:.4g} F, C2 = {c2:.4g} F (R x {r_scale:g} and C x {c_scale:g} of nominal);"
               f" gain target {target:.4g} A Hz/V with a {1e3 * replay['tap_step']:.2f} mV tap step and a"
               f" {1e6 * code_step(pump):.3f} uA code step ({target * R_NOMINAL / (2 * math.pi) / 1e6:.2f} MHz at"
               f" {R_NOMINAL / 1e3:.1f} kOhm; {LOOP_GAIN_TARGET:.4g} A Hz/V at the nominal steps), which"
               f" T = {replay['target']} aims at as {aim:.4g} A Hz/V with a 5 uA unit")
    log.append(f"{'N':>3} {'band':>4} {'code':>4} {'vlock_v':>8} {'kvco_ghz_v':>10} {'icp_ua':>7}"
               f" {'gain_a_hz_v':>11} {'spread_pct':>10} {'bw_mhz':>7} {'pm_deg':>7}")
    spreads, bandwidths, margins = {}, {}, {}
    for n, loop in nominal.items():
        entry = replay["n"][n]
        spreads[n] = 100 * (loop.gain / target - 1)
        bandwidths[n] = loop.unity_gain_frequency() / 1e6
        log.append(f"{n:>3} {entry['band']:>4} {entry['pump_code']:>4} {entry['vlock']:>8.4f}"
                   f" {loop.kvco / 1e9:>10.3f} {loop.icp * 1e6:>7.2f} {loop.gain:>11.4g}"
                   f" {spreads[n]:>+10.1f} {bandwidths[n]:>7.3f} {loop.phase_margin():>7.2f}")
    log.append(f"gain spread over N = 16 to 28: {min(spreads.values()):+.1f} to {max(spreads.values()):+.1f}%")

    # The box is +-20% about the nominal passives, and the corner's own
    # res_scale and cap_scale are one of its points, so each point is
    # taken relative to the corner's values.
    for n, loop in nominal.items():
        for resistor in BOX:
            for capacitor in BOX:
                margins[(n, resistor, capacitor)] = scaled(loop, resistor / r_scale, capacitor / c_scale).phase_margin()
    worst = min(margins, key=margins.get)
    log.append(f"worst phase margin {margins[worst]:.2f} deg at N = {worst[0]},"
               f" R x {worst[1]}, C x {worst[2]} of nominal")

    box = {}
    for resistor in BOX:
        for capacitor in BOX:
            loop = scaled(nominal[N_BANDWIDTH], resistor / r_scale, capacitor / c_scale)
            box[(resistor, capacitor)] = loop.unity_gain_frequency() / 1e6
            log.append(f"N = {N_BANDWIDTH}, R x {resistor}, C x {capacitor} of nominal:"
                       f" bw {box[(resistor, capacitor)]:.3f} MHz, pm {margins[(N_BANDWIDTH, resistor, capacitor)]:.2f} deg")

    # Jitter at 7.0 GHz
    if ring is not None:
        jitter = jitter_at_worst(nominal[N_BANDWIDTH], ring, pump, temperature, r_scale, c_scale, log)

    # Lock time from cold start
    lock_times = {}
    loop_filter = Filter(r, c1, c2)
    log.append("lock time from cold start: cycles to CLOSE from the replay, then the phase-domain"
               f" acquisition to two exact {WINDOW}-cycle windows, worst of {START_PHASES} fb phases")
    for n, entry in replay["n"].items():
        oscillator = Oscillator.from_curve(curve, entry["band"])
        icp = nominal[n].icp
        ratio = icp / ((pump["i_up_a"] + pump["i_dn_a"]) / 2)
        currents = Pump(up=pump["i_up_a"] * ratio, down=pump["i_dn_a"] * ratio, reset=pump["on_time_s"])
        cycles, counts = lock_cycles(oscillator, n, currents, loop_filter, entry["vpreset"], fref)
        if cycles is None:
            lock_times[n] = math.nan
            log.append(f"  N = {n}: no lock within the detector's {GIVE_UP} windows, counts {counts}")
        else:
            lock_times[n] = (entry["cycles"] + cycles) / fref * 1e6
            log.append(f"  N = {n}: {entry['cycles']} cycles to CLOSE, {cycles:.1f} to lock,"
                       f" {lock_times[n]:.3f} us, counts {counts}")

    figures = [
        ("bw_mhz", min(box.values())),
        ("bw_mhz", max(box.values())),
        ("pm_deg", margins[worst]),
        ("bw_all_mhz", min(bandwidths.values())),
        ("bw_all_mhz", max(bandwidths.values())),
        ("jitter_ps", jitter["total"] * 1e12 if ring is not None else None),
        ("lock_time_us", math.nan if any(map(math.isnan, lock_times.values())) else max(lock_times.values())),
    ]
    return [(name, value) for name, value in figures if value is not None], log


def pump_noise(pump):
    """The pump's own noise and its bias block's, with one flicker corner
    and the on-time in lock."""
    return tuple(PumpNoise(white=pump[key], flicker_corner=pump["flicker_corner_hz"], on_time=pump["on_time_s"])
                 for key in ("noise_a2_hz", "bias_noise_a2_hz"))


def jitter_at_worst(loop, ring, pump, temperature, r_scale, c_scale, log):
    """The jitter budget at the passive box's worst point, logged with
    its sources.  The figure is the worst over the box, as bandwidth and
    phase margin are: the box moves the bandwidth, and with it the share
    of ring noise that the loop removes."""
    noise, bias = pump_noise(pump)
    jitters = {}
    for resistor in BOX:
        for capacitor in BOX:
            jitters[(resistor, capacitor)] = budget(scaled(loop, resistor / r_scale, capacitor / c_scale),
                                                    ring, noise, bias, temperature)
    own = budget(loop, ring, noise, bias, temperature)
    point = max(jitters, key=lambda key: jitters[key]["total"])
    jitter = jitters[point]
    carrier = loop.n * loop.fref
    if abs(ring.frequency / carrier - 1) > 1e-3:
        log.append(f"ring noise taken at {ring.frequency / 1e9:.4f} GHz and moved to {carrier / 1e9:.4f} GHz as f squared")
    log.append(f"jitter estimate over the passive box, 10 kHz to 125 MHz at {carrier / 1e9:.2f} GHz, {temperature:g} C"
               f" (reference -130 dBc/Hz at 10 kHz onto a -150 dBc/Hz floor): worst {jitter['total'] * 1e12:.4f} ps"
               f" at R x {point[0]}, C x {point[1]} of nominal, {own['total'] * 1e12:.4f} ps at the corner's own passives;"
               f" by source at the worst point:")
    for name in ("ring", "pump", "bias", "resistor", "reference"):
        share = 100 * (jitter[name] / jitter["total"]) ** 2
        log.append(f"  {name:<9} {jitter[name] * 1e12:>7.4f} ps rms, {share:>5.1f}% of the variance")
    return jitter


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.report")
    parser.add_argument("--fits", required=True, help="folder of replay.json, pump.json, ring_noise.json, osc_curve.json")
    parser.add_argument("--r", type=float, required=True, help="filter resistor at the corner, Ohm")
    parser.add_argument("--c1", type=float, required=True, help="integrating capacitor at the corner, F")
    parser.add_argument("--c2", type=float, required=True, help="ripple capacitor at the corner, F")
    parser.add_argument("--temp", type=float, help="temperature, C (not with --points)")
    parser.add_argument("--r-scale", type=float, default=1.0, help="the corner's resistor scale against nominal")
    parser.add_argument("--c-scale", type=float, default=1.0, help="the corner's capacitor scale against nominal")
    parser.add_argument("--no-ring", action="store_true",
                        help="leave out the jitter, which needs the ring noise fit")
    parser.add_argument("--points", action="store_true",
                        help="print only the N of the worst phase margin and of the lowest bandwidth (replay and pump fits)")
    arguments = parser.parse_args(argv)
    if not arguments.points and arguments.temp is None:
        parser.error("--temp is required")

    try:
        for name in ("r", "c1", "c2", "r_scale", "c_scale"):
            value = getattr(arguments, name)
            if not (math.isfinite(value) and value > 0):
                raise FitError(f"--{name} must be a positive number, not {value}")
        if arguments.points:
            folder = Path(arguments.fits)
            worst, lowest = judged_points(read_replay(folder / "replay.json"), read_pump(folder / "pump.json"),
                                          arguments.r, arguments.c1, arguments.c2, arguments.r_scale,
                                          arguments.c_scale)
            print(f"worst_margin_n {worst}\nlowest_bandwidth_n {lowest}")
            return 0
        figures, log = evaluate(arguments.fits, arguments.r, arguments.c1, arguments.c2,
                                arguments.temp, arguments.r_scale, arguments.c_scale,
                                with_ring=not arguments.no_ring)
    except (FitError, ValueError) as error:
        print(f"model.report: {error}", file=sys.stderr)
        return 1

    for line in log:
        print(f"# {line}")
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
