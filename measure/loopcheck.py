# ======================================================================
# loopcheck.py : figures of the settling and transistor loop runs
# ======================================================================

import argparse
import sys

import numpy as np

from measure import waveform
from measure.waveform import WaveformError

F_REF = 250e6

# Settled: every phase error of the last 100 reference cycles within
# 50 ps, and their spread within 10 ps.
SETTLED_CYCLES = 100
SETTLED_BOUND = 50e-12
SETTLED_SPREAD = 10e-12
CORRECTION_CYCLES = 10


def levels(vdd):
    return 0.5 * vdd


# ----------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------

def settle(arguments):
    time, vectors = waveform.read_wrdata(arguments.wave, arguments.vectors)
    if arguments.vectors == 3:
        reference, feedback, vctrl = vectors
    else:
        reference, feedback, _, vctrl, _, _ = vectors
    level = levels(arguments.vdd)
    reference_edges = waveform.crossings(time, reference, level, "rise")
    feedback_edges = waveform.crossings(time, feedback, level, "rise")
    if arguments.until is not None:
        reference_edges = reference_edges[reference_edges < arguments.until]
    if len(reference_edges) < SETTLED_CYCLES + 10:
        raise WaveformError(f"only {len(reference_edges)} reference edges")
    errors = waveform.phase_errors(reference_edges[1:-1], feedback_edges)
    last = errors[-SETTLED_CYCLES:]
    locked = waveform.settled(last, SETTLED_BOUND, SETTLED_SPREAD)
    settling = waveform.settling_time(reference_edges[1:-1], errors, SETTLED_BOUND)
    return [f"locked {int(locked)}",
            f"lock_time_us {settling * 1e6:.4f}" if locked else "lock_time_us nan",
            f"phase_error_first_ps {errors[0] * 1e12:.2f}",
            f"phase_error_final_ps {np.mean(last) * 1e12:.3f}",
            f"phase_error_spread_ps {np.ptp(last) * 1e12:.3f}",
            f"vctrl_final_v {vctrl[np.searchsorted(time, reference_edges[-1]) - 1]:.5f}"]


# ----------------------------------------------------------------------
# Whole-transistor run against the settling run
# ----------------------------------------------------------------------
# The lock rows at every corner rest on the settling run (phase-domain
# oscillator and divider), so the whole-transistor run is read against
# it cycle by cycle.  Both count their cycles from their own first
# reference edge, and both start with fb 200 ps late (the transistor
# run places its reference from its first-edge pass), so they are read
# from cycle 2, through the acquisition, where the transistor ring and
# divider would differ most.  The largest difference from cycle 50, after
# the acquisition, is printed beside it.
COMPARE_FROM = 2
COMPARE_LATE = 50


def run_errors(path, vectors, vdd, until=None):
    time, values = waveform.read_wrdata(path, vectors)
    reference, feedback = values[0], values[1]
    vctrl = values[2] if vectors == 3 else values[3]
    level = levels(vdd)
    reference_edges = waveform.crossings(time, reference, level, "rise")
    feedback_edges = waveform.crossings(time, feedback, level, "rise")
    if until is not None:
        reference_edges = reference_edges[reference_edges < until]
    if len(reference_edges) < 3:
        raise WaveformError(f"{path}: only {len(reference_edges)} reference edges")
    edges = reference_edges[1:-1]
    errors = waveform.phase_errors(edges, feedback_edges)
    return edges - reference_edges[0], errors, np.interp(edges, time, vctrl)


def largest(difference, start):
    """The largest difference in magnitude, signed, and its cycle."""
    worst = int(np.argmax(np.abs(difference)))
    return difference[worst], start + worst


def compare(arguments):
    _, full, _ = run_errors(arguments.wave, 6, arguments.vdd)
    _, settling, _ = run_errors(arguments.settle, 3, arguments.vdd, arguments.until)
    cycles = min(len(full), len(settling))
    late = max(arguments.late_cycle, arguments.from_cycle)
    if cycles <= late:
        raise WaveformError(f"{cycles} cycles in common, none from cycle {late}")
    difference = full[:cycles] - settling[:cycles]
    worst, worst_cycle = largest(difference[arguments.from_cycle:], arguments.from_cycle)
    late_worst, late_cycle = largest(difference[late:], late)
    return [f"compared_from {arguments.from_cycle}", f"compared_to {cycles - 1}",
            f"largest_difference_ps {worst * 1e12:+.2f}",
            f"largest_difference_cycle {worst_cycle}",
            f"full_error_at_from_ps {full[arguments.from_cycle] * 1e12:+.2f}",
            f"settle_error_at_from_ps {settling[arguments.from_cycle] * 1e12:+.2f}",
            f"late_from {late}",
            f"late_largest_difference_ps {late_worst * 1e12:+.2f}",
            f"late_largest_difference_cycle {late_cycle}",
            f"full_error_last_ps {full[cycles - 1] * 1e12:+.2f}",
            f"settle_error_last_ps {settling[cycles - 1] * 1e12:+.2f}"]


# ----------------------------------------------------------------------
# Transistor runs started in lock
# ----------------------------------------------------------------------

# The ring slows by about 2% over its first 20 cycles from the parked
# state, so its frequency is taken from the last ten periods ahead of
# the first fb edge.  An even count spans the quadrature divider's
# alternate loading of the clock.
FREQUENCY_PERIODS = 10


def drift_pct(edges):
    """Drift of the period-by-period frequency over the given edges, in %
    a period, from a straight-line fit."""
    each = 1 / np.diff(edges)
    return 100 * np.polyfit(np.arange(len(each)), each, 1)[0] / np.mean(each)


def first_edge(arguments):
    """First fb rising edge of a run with the reference held, the delay of
    the reference driver (from its dummy copy), and the oscillator's
    frequency over the last periods ahead of that fb edge."""
    time, (feedback, source, driven) = waveform.read_wrdata(arguments.probe, 3)
    level = levels(arguments.vdd)
    feedback_edges = waveform.crossings(time, feedback, level, "rise")
    source_edges = waveform.crossings(time, source, level, "rise")
    driven_edges = waveform.crossings(time, driven, level, "rise")
    if len(feedback_edges) == 0 or len(source_edges) == 0 or len(driven_edges) == 0:
        raise WaveformError("no fb edge, or no edge through the reference driver")
    time, vectors = waveform.read_wrdata(arguments.wave, 6)
    clock_edges = waveform.crossings(time, vectors[2], level, "rise")
    clock_edges = clock_edges[clock_edges < feedback_edges[0]]
    if len(clock_edges) < 2 * FREQUENCY_PERIODS:
        raise WaveformError(f"only {len(clock_edges)} oscillator edges ahead of the first fb edge")
    frequency = waveform.mean_frequency(clock_edges[-FREQUENCY_PERIODS - 1:])
    # The core's settling ahead of the fb edge: the first periods'
    # frequency, and the drift over the last periods
    drift = drift_pct(clock_edges[-2 * FREQUENCY_PERIODS - 1:])
    return [f"t_fb {feedback_edges[0]:.6e}", f"driver_delay {driven_edges[0] - source_edges[0]:.6e}",
            f"frequency_hz {frequency:.6e}",
            f"frequency_first_hz {waveform.mean_frequency(clock_edges[:FREQUENCY_PERIODS + 1]):.6e}",
            f"drift_pct_per_period {drift:+.5f}", f"periods {len(clock_edges) - 1}"]


def ring_gain(arguments):
    """The core's local gain from two runs with the reference held, at
    the lock point less and plus step, against the curve's gain there."""
    frequencies = []
    for path in (arguments.lo, arguments.hi):
        values = {}
        try:
            lines = open(path).read().splitlines()
        except OSError as error:
            raise WaveformError(f"{path}: {error}") from None
        for line in lines:
            words = line.split()
            if len(words) == 2:
                values[words[0]] = words[1]
        if "frequency_hz" not in values:
            raise WaveformError(f"{path}: no frequency_hz")
        frequencies.append(float(values["frequency_hz"]))
    if not arguments.step > 0 or not arguments.curve_gain > 0:
        raise WaveformError("the step and the curve's gain must be positive")
    core = (frequencies[1] - frequencies[0]) / (2 * arguments.step)
    error = 100 * (core / arguments.curve_gain - 1)
    return [f"core_gain_hz_v {core:.6e}", f"curve_gain_hz_v {arguments.curve_gain:.6e}",
            f"ring_gain_error_pct {error:+.3f}"]


# A run without an fb edge to wait for (the ring-gain side runs) reads
# its clock after the start's first periods, over an even count.
CORE_SKIP = 3
CORE_PERIODS = 8


def core_frequency(arguments):
    """The core's frequency over the last periods of a short run with the
    reference held, after its first periods, and its drift."""
    time, vectors = waveform.read_wrdata(arguments.wave, 6)
    clock_edges = waveform.crossings(time, vectors[2], levels(arguments.vdd), "rise")[CORE_SKIP:]
    if len(clock_edges) < CORE_PERIODS + 1:
        raise WaveformError(f"only {len(clock_edges)} oscillator edges after the first {CORE_SKIP}")
    clock_edges = clock_edges[-CORE_PERIODS - 1:]
    return [f"frequency_hz {waveform.mean_frequency(clock_edges):.6e}",
            f"drift_pct_per_period {drift_pct(clock_edges):+.5f}", f"periods {CORE_PERIODS}"]


# The core's supply pins, in the order in which the deck writes their
# source currents.  The lock wave's supply vector is their sum.
SUPPLIES = ("ring", "buffer", "divider", "pump")
POWER_TOLERANCE = 1e-3


def block_powers(path, start, vdd):
    """Mean power of each supply pin from start to the run's end."""
    time, currents = waveform.read_wrdata(path, len(SUPPLIES))
    if start < time[0] or start >= time[-1]:
        raise WaveformError(f"{path}: the power window from {start:.6e} s lies outside the run")
    first = np.searchsorted(time, start)
    return {block: waveform.average_power(time[first:], current[first:], vdd)
            for block, current in zip(SUPPLIES, currents)}


def lock_run(arguments):
    time, (reference, feedback, clock, vctrl, filter_node, supply) = waveform.read_wrdata(arguments.wave, 6)
    level = levels(arguments.vdd)
    reference_edges = waveform.crossings(time, reference, level, "rise")
    feedback_edges = waveform.crossings(time, feedback, level, "rise")
    clock_edges = waveform.crossings(time, clock, level, "rise")
    if len(reference_edges) < CORRECTION_CYCLES + 1 or len(feedback_edges) < CORRECTION_CYCLES + 1:
        raise WaveformError(f"{len(reference_edges)} reference and {len(feedback_edges)} fb edges, "
                            f"fewer than {CORRECTION_CYCLES + 1}")

    counts = waveform.cycles_per_period(clock_edges, feedback_edges)
    count_ok = bool(np.all(counts == arguments.n))

    period = 1 / F_REF
    edges = reference_edges[:CORRECTION_CYCLES]
    boundaries = np.append(edges - period / 2, edges[-1] + period / 2)
    charge = arguments.c1 * filter_node + arguments.c2 * vctrl
    charges = waveform.window_charges(time, charge, boundaries)
    errors = waveform.phase_errors(edges, feedback_edges)
    sign_ok = waveform.correction_opposes(charges, errors)
    if np.any(np.sign(errors) != np.sign(arguments.imposed)):
        sign_ok = False

    start = np.searchsorted(time, reference_edges[0])
    power = waveform.average_power(time[start:], supply[start:], arguments.vdd)
    blocks = block_powers(arguments.supplies, reference_edges[0], arguments.vdd)
    if abs(sum(blocks.values()) - power) > POWER_TOLERANCE * power:
        raise WaveformError(f"{arguments.supplies}: the blocks draw {sum(blocks.values()) * 1e3:.4f} mW"
                            f" against {power * 1e3:.4f} mW from the summed supplies")
    return [f"count_ok {int(count_ok)}", f"sign_ok {int(sign_ok)}", f"power_mw {power * 1e3:.4f}",
            *(f"power_{block}_mw {blocks[block] * 1e3:.4f}" for block in SUPPLIES),
            f"counts {','.join(map(str, counts))}",
            f"errors_ps {','.join(f'{error * 1e12:.1f}' for error in errors)}",
            f"charges_fc {','.join(f'{charge * 1e15:.2f}' for charge in charges)}"]


# ----------------------------------------------------------------------
# Divider headroom
# ----------------------------------------------------------------------

HEADROOM_SKIP = 5
HEADROOM_PERIODS = 5


def frequency(arguments):
    """Mean frequency of the rising edges after the first few."""
    time, (clock,) = waveform.read_wrdata(arguments.wave, 1)
    edges = waveform.crossings(time, clock, levels(arguments.vdd), "rise")[HEADROOM_SKIP:]
    if len(edges) < 4:
        raise WaveformError(f"only {len(edges)} rising edges after the first {HEADROOM_SKIP}")
    return [f"frequency_hz {waveform.mean_frequency(edges):.6e}"]


def modulus_schedule(moduli, changes):
    if not moduli or len(set(moduli)) != len(moduli) or min(moduli) < 2:
        raise WaveformError(f"moduli {moduli}: give distinct moduli of at least 2")
    if len(changes) != len(moduli) - 1:
        raise WaveformError(f"{len(changes)} code changes for {len(moduli)} moduli")
    if not all(np.isfinite(changes)) or any(later <= earlier for earlier, later in zip(changes, changes[1:])):
        raise WaveformError("the code changes are not finite and in time order")


def headroom(arguments):
    """Every whole fb period after the first counts the modulus in force
    when it began, and each modulus is read over HEADROOM_PERIODS periods
    at least."""
    moduli, changes = arguments.n, arguments.change
    modulus_schedule(moduli, changes)
    time, (clock, feedback) = waveform.read_wrdata(arguments.wave, 2)
    level = levels(arguments.vdd)
    clock_edges = waveform.crossings(time, clock, level, "rise")
    feedback_edges = waveform.crossings(time, feedback, level, "rise")[1:]

    # A divider that stops or runs slow leaves too few fb edges, which
    # is a failed count, not a failed run.
    read = {n: [] for n in moduli}
    if len(feedback_edges) >= 2:
        counts = waveform.cycles_per_period(clock_edges, feedback_edges)
        for begin, count in zip(feedback_edges[:-1], counts):
            read[moduli[np.searchsorted(changes, begin, side="right")]].append(int(count))
    exact = {n: len(read[n]) >= HEADROOM_PERIODS and all(count == n for count in read[n]) for n in moduli}
    lines = [f"div_top_ok {int(all(exact.values()))}"]
    for n in moduli:
        lines += [f"ok_{n} {int(exact[n])}", f"counts_{n} {','.join(map(str, read[n])) or 'none'}"]
    return lines


# A sweep of the input frequency looks for the highest frequency that
# each modulus counts, on a fixed grid, by halving the bracket between
# the highest pass and the lowest failure.  A pass above a failure
# leaves that modulus unclosed, so the record shows it.
HEADROOM_GRID_GHZ = tuple(7.0 + 0.25 * step for step in range(48))


def read_runs(path, moduli):
    """Runs of a sweep: frequency in GHz and a 0 or 1 for each modulus."""
    runs = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: {error}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 1 + len(moduli) or any(word not in ("0", "1") for word in words[1:]):
                raise ValueError
            frequency_ghz = float(words[0])
        except ValueError:
            raise WaveformError(f"{path}:{number}: expected a frequency and {len(moduli)} flags, "
                                f"read '{line.strip()[:60]}'") from None
        if frequency_ghz not in HEADROOM_GRID_GHZ:
            raise WaveformError(f"{path}:{number}: {frequency_ghz} GHz is not on the grid")
        runs.append((frequency_ghz, [word == "1" for word in words[1:]]))
    return runs


def bracket(runs, column):
    """Grid indices of the highest pass below the lowest failure (-1 for
    none) and of that failure (the grid's length for none), and whether
    a pass lies above the failure."""
    grid = HEADROOM_GRID_GHZ
    passed = [grid.index(run[0]) for run in runs if run[1][column]]
    failed = [grid.index(run[0]) for run in runs if not run[1][column]]
    high = min(failed, default=len(grid))
    low = max((index for index in passed if index < high), default=-1)
    return low, high, any(index > high for index in passed)


def grid(arguments):
    return [" ".join(f"{frequency:g}" for frequency in HEADROOM_GRID_GHZ)]


def search(arguments):
    runs = read_runs(arguments.runs, arguments.n)
    grid = HEADROOM_GRID_GHZ
    lines, gaps = [], []
    for column, n in enumerate(arguments.n):
        low, high, above = bracket(runs, column)
        closed = high - low == 1 and not above
        lines += [f"highest_{n} {grid[low] if low >= 0 else 'none'}",
                  f"failed_{n} {grid[high] if high < len(grid) else 'none'}",
                  f"closed_{n} {int(closed)}", f"monotonic_{n} {int(not above)}"]
        if not above and high - low > 1:
            gaps.append((high - low, (low + high) // 2))
    more = gaps and len(runs) < arguments.limit
    return lines + [f"runs {len(runs)}", f"next {grid[max(gaps)[1]] if more else 'none'}"]


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loopcheck")
    commands = parser.add_subparsers(dest="command", required=True)

    waveform = argparse.ArgumentParser(add_help=False)
    waveform.add_argument("--wave", required=True)
    waveform.add_argument("--vdd", type=float, required=True)

    command = commands.add_parser("settle", parents=[waveform])
    command.add_argument("--vectors", type=int, choices=(3, 6), default=3,
                         help="3 for the settling run, 6 for a transistor run's wave")
    command.add_argument("--until", type=float, help="read the reference edges ahead of this time only")
    command.set_defaults(function=settle)

    command = commands.add_parser("first-edge", parents=[waveform])
    command.add_argument("--probe", required=True)
    command.set_defaults(function=first_edge)

    command = commands.add_parser("lock", parents=[waveform])
    command.add_argument("--n", type=int, required=True)
    command.add_argument("--c1", type=float, required=True)
    command.add_argument("--c2", type=float, required=True)
    command.add_argument("--imposed", type=float, required=True)
    command.add_argument("--supplies", required=True,
                         help="wrdata file of the ring, buffer, divider and pump supply currents")
    command.set_defaults(function=lock_run)

    command = commands.add_parser("core-frequency", parents=[waveform],
                                  help="the clock's frequency over the last periods of a short run")
    command.set_defaults(function=core_frequency)

    command = commands.add_parser("ring-gain", help="the core's gain from two first-edge records against the curve's")
    command.add_argument("--lo", required=True, help="first-edge record at the lock point less the step")
    command.add_argument("--hi", required=True, help="first-edge record at the lock point plus the step")
    command.add_argument("--step", type=float, required=True, help="the step either side, V")
    command.add_argument("--curve-gain", type=float, required=True, help="the curve's gain at the lock point, Hz/V")
    command.set_defaults(function=ring_gain)

    command = commands.add_parser("compare", parents=[waveform],
                                  help="whole-transistor run (--wave) against the settling run (--settle)")
    command.add_argument("--settle", required=True)
    command.add_argument("--until", type=float, help="the settling run's reference step; edges ahead of it only")
    command.add_argument("--from-cycle", type=int, default=COMPARE_FROM)
    command.add_argument("--late-cycle", type=int, default=COMPARE_LATE,
                         help="the cycle from which the late largest difference is read")
    command.set_defaults(function=compare)

    command = commands.add_parser("frequency", parents=[waveform])
    command.set_defaults(function=frequency)

    command = commands.add_parser("headroom", parents=[waveform])
    command.add_argument("--n", type=int, nargs="+", required=True, help="moduli in the order the run holds them")
    command.add_argument("--change", type=float, nargs="*", default=[],
                         help="time of each code change, s; a period that begins before it counts the modulus ahead")
    command.set_defaults(function=headroom)

    command = commands.add_parser("headroom-search", help="next frequency of a headroom sweep and the highest counted")
    command.add_argument("--runs", required=True, help="one line a run: frequency in GHz and a 0 or 1 a modulus")
    command.add_argument("--n", type=int, nargs="+", required=True)
    command.add_argument("--limit", type=int, required=True, help="runs at most")
    command.set_defaults(function=search)

    command = commands.add_parser("headroom-grid", help="the headroom sweep's input frequencies, GHz")
    command.set_defaults(function=grid)

    arguments = parser.parse_args(argv)
    try:
        lines = arguments.function(arguments)
    except (OSError, WaveformError) as error:
        print(f"loopcheck {arguments.command}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
