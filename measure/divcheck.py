# ======================================================================
# divcheck.py : divider bench figures from its waveform
# ======================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import waveform
from measure.waveform import WaveformError

STEP = re.compile(r"^schedule\s+n=(\S+)\s+from=(\S+)$")

# pointer order of the quadrature phases, and the select of each
PHASES = ("i", "q", "ib", "qb")
SELECTS = ("seli", "selq", "selib", "selqb")
STOP = re.compile(r"^schedule\s+stop=(\S+)$")


# ----------------------------------------------------------------------
# Code schedule from the run log
# ----------------------------------------------------------------------

def read_schedule(text):
    """Code steps [(N, time)] in time order and the stop time, from the
    'schedule n= from=' and 'schedule stop=' lines of the log."""
    steps, stops = [], []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("schedule"):
            continue
        step, stop = STEP.match(line), STOP.match(line)
        try:
            if step:
                steps.append((int(step.group(1)), float(step.group(2))))
            elif stop:
                stops.append(float(stop.group(1)))
            else:
                raise ValueError
        except ValueError:
            raise WaveformError(f"garbled schedule line '{line[:80]}'") from None
    if not steps:
        raise WaveformError("no schedule line in the log")
    if len(stops) != 1:
        raise WaveformError(f"{len(stops)} schedule stop lines in the log, expected one")
    times = [time for _, time in steps]
    if not all(np.isfinite(times)) or not np.isfinite(stops[0]):
        raise WaveformError("a schedule time is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError("the schedule's code steps are not in time order")
    moduli = [n for n, _ in steps]
    if len(set(moduli)) != len(moduli):
        raise WaveformError("a modulus appears twice in the schedule")
    if stops[0] <= times[-1]:
        raise WaveformError("the schedule stops before its last code step")
    return steps, stops[0]


# ----------------------------------------------------------------------
# Judging every fb period
# ----------------------------------------------------------------------

def modulus_in_force(begin, steps):
    """The N whose code was in force when a period began.  A code that
    arrives later in the period is taken at the load edge that ends it,
    as the holding register hands it to the counters, so the period must
    still count the old N."""
    if begin < steps[0][1]:
        raise WaveformError(f"an fb period begins at {begin:.4g} s, before the first code")
    return [n for n, time in steps if time <= begin][-1]


def judge(counts, feedback_edges, steps):
    """Verdict of every fb period and of every modulus.

    A period must count the N in force when it began.  A modulus is good
    when every period that began under it counts it and there is at least
    one such period.
    """
    if len(counts) != len(feedback_edges) - 1:
        raise WaveformError(f"{len(counts)} counts for {len(feedback_edges) - 1} fb periods")
    periods = []
    for count, begin, end in zip(counts, feedback_edges[:-1], feedback_edges[1:]):
        expected = modulus_in_force(begin, steps)
        arrived = [n for n, time in steps if begin < time < end]
        periods.append(dict(begin=begin, end=end, count=int(count), expected=expected,
                            arrived=arrived, ok=int(count) == expected))
    verdicts = {}
    for n, _ in steps:
        involved = [period for period in periods if period["expected"] == n]
        verdicts[n] = bool(involved) and all(period["ok"] for period in involved)
    return periods, verdicts


def describe(period):
    text = (f"# fb period from {period['begin'] * 1e9:.3f} ns to {period['end'] * 1e9:.3f} ns"
            f" counts {period['count']}, expected {period['expected']}")
    if period["arrived"] and period["count"] in period["arrived"]:
        text += ", the new code's N a period early"
    return text


# ----------------------------------------------------------------------
# Pointer at each fb edge and the held moduli
# ----------------------------------------------------------------------

def swallows(n):
    """S of a modulus, N = 4 P + S with P from 4 to 7."""
    if not 16 <= n <= 31:
        raise WaveformError(f"modulus {n} lies outside 16 to 31")
    return n % 4


def pointer_at(time, selects, level, moments):
    """Pointer position (index into PHASES) at each moment: the select
    that rose last before it, or, before any select has risen, the one
    above level."""
    rises = [waveform.crossings(time, select, level, "rise") for select in selects]
    positions = []
    for moment in moments:
        last = [(edges[edges < moment][-1], index) for index, edges in enumerate(rises) if np.any(edges < moment)]
        if last:
            positions.append(max(last)[1])
            continue
        high = [index for index, select in enumerate(selects) if np.interp(moment, time, select) > level]
        if len(high) != 1:
            raise WaveformError(f"{len(high)} selects high at {moment:.4g} s, before any select rose")
        positions.append(high[0])
    return positions


def held_starts(periods, positions):
    """Start positions of the periods that follow a period of the same
    swallowing modulus, by modulus."""
    held = {}
    for before, period, position in zip(periods, periods[1:], positions[1:]):
        n = period["expected"]
        if before["expected"] == n and swallows(n):
            held.setdefault(n, []).append(position)
    return held


# ----------------------------------------------------------------------
# Phase switch margin
# ----------------------------------------------------------------------

def switch_margins(time, phases, selects, level):
    """Lead of the new select over the old phase at every pointer advance.

    Every rising crossing of a select through level is an advance onto its
    phase, whose predecessor in PHASES is the old phase.  The lead runs from
    that crossing to the fall through level that ends the old phase's high
    pulse in progress, or the last one begun before it.  It is negative when
    the old phase had already fallen, so pout would have dropped.  Returns
    (time, old phase, new phase, lead, delay) for each advance, where delay
    runs from the new phase's last rise before the select to the select.
    """
    if len(phases) != 4 or len(selects) != 4:
        raise WaveformError("the switch margin needs four phases and four selects")
    rises = [waveform.crossings(time, phase, level, "rise") for phase in phases]
    falls = [waveform.crossings(time, phase, level, "fall") for phase in phases]
    advances = []
    for new, select in enumerate(selects):
        old = (new - 1) % 4
        for moment in waveform.crossings(time, select, level, "rise"):
            begun = rises[old][rises[old] < moment]
            arrived = rises[new][rises[new] < moment]
            if not len(begun) or not len(arrived):
                raise WaveformError(f"{SELECTS[new]} rises at {moment:.4g} s before {PHASES[old]} and"
                                    f" {PHASES[new]} have both risen")
            ends = falls[old][falls[old] > begun[-1]]
            if not len(ends):
                raise WaveformError(f"{PHASES[old]} never falls after {SELECTS[new]} rises at {moment:.4g} s")
            advances.append((moment, PHASES[old], PHASES[new], ends[0] - moment, moment - arrived[-1]))
    advances.sort()
    seen = {new for _, _, new, _, _ in advances}
    missing = [name for name in PHASES if name not in seen]
    if missing:
        raise WaveformError(f"no advance onto {', '.join(missing)} in the run")
    return advances


def supply_power(time, current, vdd, begin, end):
    """Mean power drawn from a supply over [begin, end], whose source
    current (into its positive node) is current."""
    if not time[0] <= begin < end <= time[-1]:
        raise WaveformError(f"the power window {begin:.4g} to {end:.4g} s lies outside the waveform")
    charge = np.concatenate([[0], np.cumsum(np.diff(time) * 0.5 * (current[1:] + current[:-1]))])
    drawn = -np.diff(np.interp([begin, end], time, charge))[0]
    return vdd * drawn / (end - begin)


# ----------------------------------------------------------------------
# Post-processor of the div bench
# ----------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if not np.isfinite(vdd):
            raise WaveformError("SIGNOFF_VDD is not set")
        log = folder / "run.log"
        if not log.is_file():
            raise WaveformError(f"{log}: no log")
        steps, stop = read_schedule(log.read_text(errors="replace"))
        time, (clock, pout, feedback) = waveform.read_wrdata(folder / "div_wave.txt", 3)
        # ngspice echoes six significant digits, so the stop may read high
        if time[-1] < stop * (1 - 1e-5):
            raise WaveformError(f"the waveform ends at {time[-1]:.4g} s, before the run's stop at {stop:.4g} s")
        level = 0.5 * vdd
        clock_edges = waveform.crossings(time, clock, level, "rise")
        feedback_edges = waveform.crossings(time, feedback, level, "rise")
        counts = waveform.cycles_per_period(clock_edges, feedback_edges)
        periods, verdicts = judge(counts, feedback_edges, steps)
        narrowest = waveform.narrowest_pulse(time, pout, level, "low")

        switch_time, switch = waveform.read_wrdata(folder / "div_switch.txt", 9)
        if not np.array_equal(switch_time, time):
            raise WaveformError("div_switch.txt and div_wave.txt differ in time points")
        advances = switch_margins(time, switch[0:4], switch[4:8], level)

        # The bench must hold a swallowing modulus over periods that start
        # from every pointer position, each after a whole count of it.
        positions = pointer_at(time, switch[4:8], level, feedback_edges[:-1])
        held = held_starts(periods, positions)
        if not any(len(set(starts)) == 4 for starts in held.values()):
            raise WaveformError("no swallowing modulus is held over periods that start from every pointer"
                                " position after a count of its own")

        # Power over whole fb periods from the second fb edge, clear of
        # the start state's settling
        if len(feedback_edges) < 3:
            raise WaveformError("fewer than two whole fb periods for the power")
        power = supply_power(time, switch[8], vdd, feedback_edges[1], feedback_edges[-1])
        cycle = np.mean(np.diff(clock_edges))
        overlap = [waveform.narrowest_pulse(time, phase, level, "high") / cycle for phase in switch[0:4]]
    except (OSError, WaveformError) as error:
        print(f"divcheck: {error}", file=sys.stderr)
        return 1

    print(f"# fb periods in input cycles: {' '.join(str(period['count']) for period in periods)}")
    for period in periods:
        if not period["ok"]:
            print(describe(period))
    print(f"# pointer at each fb period's start: {' '.join(PHASES[position] for position in positions)}")
    for n, starts in held.items():
        inside = [period for before, period in zip(periods, periods[1:])
                  if before["expected"] == period["expected"] == n]
        print(f"# N = {n} after a count of its own, from {' '.join(PHASES[start] for start in starts)}:"
              f" {' '.join(str(period['count']) for period in inside)}")
        moves = [advance for advance in advances
                 if any(period["begin"] <= advance[0] < period["end"] for period in inside)]
        if moves:
            lead = min(moves, key=lambda advance: advance[3])
            print(f"# N = {n} after a count of its own: {len(moves)} advances, least lead {lead[3] * 1e12:.1f} ps,"
                  f" {lead[1]} to {lead[2]} at {lead[0] * 1e9:.3f} ns")
    for n, _ in steps:
        seen = sum(1 for period in periods if period["count"] == n)
        print(f"# modulus {n}: {'ok' if verdicts[n] else 'WRONG'}, periods counting it {seen}")
    print(f"n_ok = {sum(verdicts.values())}")
    print(f"pout_low_min_ps = {narrowest * 1e12:.2f}")
    for index in range(4):
        old, new = PHASES[index], PHASES[(index + 1) % 4]
        moves = [advance for advance in advances if advance[1] == old]
        if moves:
            lead = min(moves, key=lambda advance: advance[3])
            print(f"# {old} to {new}: {len(moves)} advances, least lead {lead[3] * 1e12:.1f} ps at"
                  f" {lead[0] * 1e9:.3f} ns, select {lead[4] * 1e12:.1f} ps after {new} rose")
    print(f"# phases high for at least {' '.join(f'{width:.3f}' for width in overlap)} input cycles (i q ib qb)")
    print(f"switch_margin_ps = {min(advance[3] for advance in advances) * 1e12:.2f}")
    print(f"div_power_uw = {power * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
