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

SCHEDULE = re.compile(r"^\s*schedule\s+n=(\S+)\s+from=(\S+)\s+to=(\S+)\s*$", re.M)


def read_schedule(text):
    """(N, from, to) of each 'schedule n= from= to=' line, in time order."""
    schedule = []
    for n, start, stop in SCHEDULE.findall(text):
        try:
            entry = (int(n), float(start), float(stop))
        except ValueError:
            raise WaveformError(f"garbled schedule line n={n} from={start} to={stop}") from None
        if entry[2] <= entry[1]:
            raise WaveformError(f"schedule for N = {n} ends before it starts")
        schedule.append(entry)
    if not schedule:
        raise WaveformError("no schedule line in the log")
    return sorted(schedule, key=lambda entry: entry[1])


def moduli_ok(clock_edges, feedback_edges, schedule):
    """{N: every fb period inside its window held N clock edges}, and the
    number of periods checked for each N."""
    counts = waveform.cycles_per_period(clock_edges, feedback_edges)
    verdicts, checked = {}, {}
    for n, start, stop in schedule:
        inside = [count for count, begin, end in zip(counts, feedback_edges[:-1], feedback_edges[1:])
                  if begin >= start and end <= stop]
        checked[n] = checked.get(n, 0) + len(inside)
        verdicts[n] = verdicts.get(n, True) and bool(inside) and all(count == n for count in inside)
    return verdicts, checked


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if not np.isfinite(vdd):
            raise WaveformError("SIGNOFF_VDD is not set")
        log = folder / "run.log"
        if not log.is_file():
            raise WaveformError(f"{log}: no log")
        schedule = read_schedule(log.read_text(errors="replace"))
        time, (clock, pout, feedback) = waveform.read_wrdata(folder / "div_wave.txt", 3)
        if time[-1] < schedule[-1][2]:
            raise WaveformError(f"the waveform ends at {time[-1]:.4g} s, before the last window")
        level = 0.5 * vdd
        clock_edges = waveform.crossings(time, clock, level, "rise")
        feedback_edges = waveform.crossings(time, feedback, level, "rise")
        verdicts, checked = moduli_ok(clock_edges, feedback_edges, schedule)
        narrowest = waveform.narrowest_pulse(time, pout, level, "low")
    except (OSError, WaveformError) as error:
        print(f"divcheck: {error}", file=sys.stderr)
        return 1
    for n in sorted(verdicts):
        print(f"modulus {n}: {'ok' if verdicts[n] else 'WRONG'} over {checked[n]} periods")
    print(f"n_ok = {sum(verdicts.values())}")
    print(f"pout_low_min_ps = {narrowest * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
