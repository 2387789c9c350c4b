# ======================================================================
# pump_mc.py : net charge and static phase error of pump_mc seeds
# ======================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from measure import waveform
from measure.waveform import WaveformError

WINDOW = re.compile(r"^window\s+(\w+)\s+from=(\S+)\s+to=(\S+)$")
NAMES = ("charge", "dn")

# The pump must be idle at the end of the charge window and dn steady
# over its window, or the figures would hang on where the windows sit.
# Both are read as means, because trapezoidal integration leaves the
# sense current ringing from one step to the next by about 1.5 uA.
IDLE_SHARE   = 0.02        # of the dn current
IDLE_SPAN    = 20e-12
STEADY_SHARE = 0.02


# ----------------------------------------------------------------------
# Windows from the run log
# ----------------------------------------------------------------------

def read_windows(text):
    """{'charge': (from, to), 'dn': (from, to)} from the log's window lines."""
    windows = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("window"):
            continue
        match = WINDOW.match(line)
        try:
            if not match or match.group(1) not in NAMES:
                raise ValueError
            start, stop = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise WaveformError(f"garbled window line '{line[:80]}'") from None
        if match.group(1) in windows:
            raise WaveformError(f"two {match.group(1)} windows in the log")
        if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
            raise WaveformError(f"the {match.group(1)} window ends before it begins")
        windows[match.group(1)] = (start, stop)
    missing = [name for name in NAMES if name not in windows]
    if missing:
        raise WaveformError(f"no {' or '.join(missing)} window in the log")
    return windows


# ----------------------------------------------------------------------
# Charge, dn current and phase error
# ----------------------------------------------------------------------

def _inside(time, start, stop):
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the run"
                            f" ({time[0]:.4g} to {time[-1]:.4g} s)")


def integral(time, value, start, stop):
    """Trapezoid integral of value from start to stop, ends interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    _inside(time, start, stop)
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inner],
                             [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def dn_current(time, current, start, stop):
    """Mean dn current (A, positive) over its window.  The sense current
    is positive into the control node, so dn reads negative."""
    mean = integral(time, current, start, stop) / (stop - start)
    if not mean < 0:
        raise WaveformError(f"the sense current over the dn window is {mean:.4g} A,"
                            " not negative: dn is off or the sense is swapped")
    middle = 0.5 * (start + stop)
    first = integral(time, current, start, middle) / (middle - start)
    second = integral(time, current, middle, stop) / (stop - middle)
    if abs(second - first) > STEADY_SHARE * abs(mean):
        raise WaveformError(f"dn current not steady over its window: its halves read"
                            f" {-first:.4g} and {-second:.4g} A")
    return -mean


def seed_figures(time, current, windows):
    """Net charge (C), dn current (A) and static phase error (s).

    The error is the fb delay at which the edge pair's net charge would
    be zero, -Q / Icp, with fb late counted positive.
    """
    icp = dn_current(time, current, *windows["dn"])
    start, stop = windows["charge"]
    charge = integral(time, current, start, stop)
    end = integral(time, current, stop - IDLE_SPAN, stop) / IDLE_SPAN
    if abs(end) > IDLE_SHARE * icp:
        raise WaveformError(f"the pump still drives {end:.3g} A at the end of the charge window")
    return charge, icp, -charge / icp


def summary(errors):
    """Mean, sample sigma and worst (largest magnitude, with its sign)."""
    errors = np.asarray(errors, float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise WaveformError("a summary needs two or more finite errors")
    worst = errors[np.argmax(np.abs(errors))]
    return float(np.mean(errors)), float(np.std(errors, ddof=1)), float(worst)


def read_seed(folder, wave="pump_mc_wave.txt"):
    folder = Path(folder)
    logs = sorted(folder.glob("*.log"))
    if len(logs) != 1:
        raise WaveformError(f"{folder}: {len(logs)} logs, expected one")
    windows = read_windows(logs[0].read_text(errors="replace"))
    time, (current,) = waveform.read_wrdata(folder / wave, 1)
    return seed_figures(time, current, windows)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.pump_mc",
                                     description="static phase error of each seed's run folder")
    parser.add_argument("folders", nargs="+")
    arguments = parser.parse_args(argv)
    errors = []
    try:
        for folder in arguments.folders:
            charge, icp, error = read_seed(folder)
            errors.append(error)
            print(f"# {Path(folder).name}: net charge {charge * 1e15:+.4f} fC,"
                  f" dn current {icp * 1e6:.2f} uA")
            print(f"spe_ps = {error * 1e12:.3f}")
        if len(errors) > 1:
            mean, sigma, worst = summary(errors)
            print(f"# {len(errors)} seeds: mean {mean * 1e12:+.3f} ps, sigma {sigma * 1e12:.3f} ps,"
                  f" worst {worst * 1e12:+.3f} ps")
    except (OSError, WaveformError) as error:
        print(f"pump_mc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
