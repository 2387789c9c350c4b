# ======================================================================
# clockcheck.py : duty cycle and edge times of the sampling clock
# ======================================================================

import argparse
import sys

import numpy as np

from measure import waveform
from measure.waveform import WaveformError

F_REF = 250e6

# The clock is read over the last four reference cycles of the run, the
# furthest from its parked start, and needs at least this many whole
# periods there (7.0 GHz gives 112).
READ_CYCLES = 4
MINIMUM_PERIODS = 20

LOW = 0.2
MIDDLE = 0.5
HIGH = 0.8


# ----------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------
# Every level's crossing is interpolated linearly between two accepted
# time points of the run, which lie at most 2 ps apart (its maximum
# step, which holds on the clock's edges as well).  The error is then of
# the order of the step squared times the edge's curvature over its
# slope.  On a raised-cosine edge locked to a 2 ps grid it stays within
# 0.08 ps for 20 to 80% times of 11 to 25 ps, whereas the samples alone
# would read each crossing only to within 2 ps.

def edge_times(time, value, vdd, edge):
    """20 to 80% time of each whole edge of the given sense, one value
    for each mid-supply crossing that has both levels either side."""
    start_level, end_level = (LOW, HIGH) if edge == "rise" else (HIGH, LOW)
    other = "fall" if edge == "rise" else "rise"
    middles = waveform.crossings(time, value, MIDDLE * vdd, edge)
    opposite = waveform.crossings(time, value, MIDDLE * vdd, other)
    starts = waveform.crossings(time, value, start_level * vdd, edge)
    ends = waveform.crossings(time, value, end_level * vdd, edge)
    widths = []
    for middle in middles:
        previous = opposite[opposite < middle]
        following = opposite[opposite > middle]
        before = starts[(starts <= middle) & (starts > (previous[-1] if len(previous) else -np.inf))]
        after = ends[(ends >= middle) & (ends < (following[0] if len(following) else np.inf))]
        if len(before) == 0 or len(after) == 0:
            continue
        widths.append(after[0] - before[-1])
    return np.array(widths)


def clock_figures(time, clock, vdd, start):
    """Duty cycle at mid-supply over the whole periods after start, and
    the mean 20 to 80% rise and fall times of the edges there."""
    keep = time >= start
    time, clock = time[keep], clock[keep]
    rises = waveform.crossings(time, clock, MIDDLE * vdd, "rise")
    falls = waveform.crossings(time, clock, MIDDLE * vdd, "fall")
    if len(rises) < MINIMUM_PERIODS + 1:
        raise WaveformError(f"{max(len(rises) - 1, 0)} whole clock periods in the read window,"
                            f" fewer than {MINIMUM_PERIODS}")
    highs = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise WaveformError(f"{len(inside)} falling edges in the period from {begin:.6e} s")
        highs.append(inside[0] - begin)
    periods = np.diff(rises)
    duties = 100 * np.array(highs) / periods

    rise_times = edge_times(time, clock, vdd, "rise")
    fall_times = edge_times(time, clock, vdd, "fall")
    if len(rise_times) < MINIMUM_PERIODS or len(fall_times) < MINIMUM_PERIODS:
        raise WaveformError(f"{len(rise_times)} rising and {len(fall_times)} falling edges reach"
                            f" {LOW:.0%} and {HIGH:.0%} of the supply, fewer than {MINIMUM_PERIODS}")
    return {
        "duty_pct": 100 * np.sum(highs) / np.sum(periods),
        "duty_min_pct": np.min(duties),
        "duty_max_pct": np.max(duties),
        "rise_ps": 1e12 * np.mean(rise_times),
        "fall_ps": 1e12 * np.mean(fall_times),
        "rise_max_ps": 1e12 * np.max(rise_times),
        "fall_max_ps": 1e12 * np.max(fall_times),
        "frequency_ghz": 1e-9 * len(periods) / (rises[-1] - rises[0]),
        "periods": len(periods),
        "from_s": time[0],
        "to_s": time[-1],
    }


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def check(arguments):
    time, (clock,) = waveform.read_wrdata(arguments.wave, 1)
    start = time[-1] - arguments.cycles / F_REF
    if start < time[0]:
        raise WaveformError(f"{arguments.wave}: shorter than {arguments.cycles} reference cycles")
    figures = clock_figures(time, clock, arguments.vdd, start)
    return [f"clkout_duty_pct {figures['duty_pct']:.3f}",
            f"clkout_rise_ps {figures['rise_ps']:.3f}",
            f"clkout_fall_ps {figures['fall_ps']:.3f}",
            f"duty_min_pct {figures['duty_min_pct']:.3f}",
            f"duty_max_pct {figures['duty_max_pct']:.3f}",
            f"rise_max_ps {figures['rise_max_ps']:.3f}",
            f"fall_max_ps {figures['fall_max_ps']:.3f}",
            f"frequency_ghz {figures['frequency_ghz']:.5f}",
            f"periods {figures['periods']}",
            f"from_s {figures['from_s']:.6e}",
            f"to_s {figures['to_s']:.6e}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.clockcheck")
    parser.add_argument("--wave", required=True, help="wrdata file of the clock alone")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--cycles", type=int, default=READ_CYCLES,
                        help="reference cycles read at the run's end")
    arguments = parser.parse_args(argv)
    if not arguments.vdd > 0 or arguments.cycles < 1:
        print("clockcheck: the supply and the cycle count must be positive", file=sys.stderr)
        return 1
    try:
        lines = check(arguments)
    except (OSError, WaveformError) as error:
        print(f"clockcheck: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
