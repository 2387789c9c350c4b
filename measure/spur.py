# ======================================================================
# spur.py : reference spur from the control voltage in lock
# ======================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class SpurError(ValueError):
    pass


# ----------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------

def read_wave(path, column=1):
    """Time and one vector of an ngspice wrdata file of any vector count.

    column counts the vectors from 1.  Every row must hold the same even
    number of values, all finite, and time must never run backwards.
    """
    path = Path(path)
    if not path.is_file():
        raise SpurError(f"{path}: no such waveform file")
    rows = []
    width = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if width is None:
            width = len(words)
            if width % 2:
                raise SpurError(f"{path}:{number}: {width} columns, not time and value pairs")
        if len(words) != width:
            raise SpurError(f"{path}:{number}: {len(words)} columns, expected {width}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SpurError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise SpurError(f"{path}: fewer than two samples")
    if not 1 <= column <= width // 2:
        raise SpurError(f"{path}: no vector {column}, the file holds {width // 2}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SpurError(f"{path}: a sample is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise SpurError(f"{path}: time runs backwards")
    return time, table[:, 2 * column - 1]


# ----------------------------------------------------------------------
# Reference fundamental
# ----------------------------------------------------------------------

def fundamental(time, value, fref, cycles):
    """Amplitude of the fref component over the last whole cycles of a wave.

    The window is cut by interpolation at both ends and resampled evenly.
    A straight line through the mean of each cycle is removed first,
    because a slow drift of vctrl over whole periods still leaks into the
    fundamental, and a cycle's mean holds no periodic part.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not fref > 0 or not math.isfinite(fref):
        raise SpurError(f"the reference frequency must be positive, not {fref}")
    if int(cycles) != cycles or cycles < 1:
        raise SpurError(f"the window must be a whole number of cycles, not {cycles}")
    cycles = int(cycles)
    span = cycles / fref
    stop = time[-1]
    start = stop - span
    if start < time[0] - 1e-6 / fref:
        raise SpurError(f"the wave spans {(time[-1] - time[0]) * fref:.3f} reference cycles, "
                        f"fewer than {cycles}")
    start = max(start, time[0])
    inside = np.count_nonzero((time > start) & (time < stop))
    if inside < 8 * cycles:
        raise SpurError(f"{inside} samples over {cycles} cycles, too few for the fundamental")

    per_cycle = max(200, math.ceil(inside / cycles))
    grid = start + np.arange(cycles * per_cycle) * (span / (cycles * per_cycle))
    wave = np.interp(grid, time, value)
    means = wave.reshape(cycles, per_cycle).mean(axis=1)
    if cycles > 1:
        centres = (np.arange(cycles) + 0.5) / fref
        slope, offset = np.polyfit(centres, means, 1)
        wave = wave - (offset + slope * (grid - start))
    angle = 2 * math.pi * fref * (grid - start)
    return float(2 * abs(np.mean(wave * np.exp(-1j * angle))))


def spur_dbc(amplitude, kvco, fref):
    """Sideband of narrow-band FM by a ripple of amplitude on vctrl."""
    if not kvco > 0 or not math.isfinite(kvco):
        raise SpurError(f"the oscillator gain must be positive, not {kvco}")
    if not amplitude > 0 or not math.isfinite(amplitude):
        raise SpurError(f"no reference component on vctrl (amplitude {amplitude})")
    return 20 * math.log10(kvco * amplitude / (2 * fref))


# ----------------------------------------------------------------------
# Steady state of the read window
# ----------------------------------------------------------------------

# A read window whose error moves by more than this a cycle is not in lock
DRIFT_LIMIT = 0.1e-12


def drift(time, reference, feedback, level, fref, cycles):
    """Slope of the fb - ref error over the reference edges of the last
    whole cycles, in seconds a cycle (a straight-line fit), and the
    errors.  A loop still settling moves its error steadily, and its
    ripple then is no reference spur."""
    time = np.asarray(time, float)
    edges = []
    for name, value in (("reference", reference), ("fb", feedback)):
        value = np.asarray(value, float)
        above = value >= level
        index = np.nonzero(~above[:-1] & above[1:])[0]
        rises = time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
        edges.append(rises)
    reference_edges, feedback_edges = edges
    reference_edges = reference_edges[reference_edges > time[-1] - cycles / fref]
    if len(reference_edges) < 3 or len(feedback_edges) < 2:
        raise SpurError(f"{len(reference_edges)} reference edges in the last {cycles} cycles, too few for the drift")
    nearest = np.abs(feedback_edges[None, :] - reference_edges[:, None]).argmin(axis=1)
    errors = feedback_edges[nearest] - reference_edges
    slope = np.polyfit(np.arange(len(errors)), errors, 1)[0]
    return float(slope), errors


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.spur",
                                     description="reference spur from vctrl in lock")
    parser.add_argument("--wave", required=True, help="wrdata file of the lock run")
    parser.add_argument("--column", type=int, default=1, help="vector of vctrl in the file, from 1")
    parser.add_argument("--fref", type=float, required=True, help="reference frequency in Hz")
    parser.add_argument("--kvco", type=float, required=True, help="local oscillator gain in Hz/V")
    parser.add_argument("--cycles", type=float, required=True, help="whole reference cycles at the end")
    parser.add_argument("--vdd", type=float, help="supply; with it the drift of the fb - ref error over the"
                        " window is read from vectors 1 (reference) and 2 (fb)")
    arguments = parser.parse_args(argv)
    try:
        time, vctrl = read_wave(arguments.wave, arguments.column)
        amplitude = fundamental(time, vctrl, arguments.fref, arguments.cycles)
        result = spur_dbc(amplitude, arguments.kvco, arguments.fref)
        if arguments.vdd is not None:
            _, reference = read_wave(arguments.wave, 1)
            _, feedback = read_wave(arguments.wave, 2)
            slope, errors = drift(time, reference, feedback, arguments.vdd / 2, arguments.fref, arguments.cycles)
    except SpurError as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    print(f"# reference fundamental on vctrl {amplitude * 1e6:.4g} uV over "
          f"{int(arguments.cycles)} cycles, Kvco {arguments.kvco:.4g} Hz/V")
    if arguments.vdd is not None:
        print(f"# fb - ref error over the window: {', '.join(f'{error * 1e12:.2f}' for error in errors)} ps")
        print(f"spur_drift_ps_per_cycle = {slope * 1e12:.4f}")
        print(f"spur_in_lock = {int(abs(slope) <= DRIFT_LIMIT)}")

        # The spur is a figure of the loop in lock only, so a drifting
        # window prints nan, which fails the row, and leaves the bench's
        # other figures standing.
        if abs(slope) > DRIFT_LIMIT:
            print(f"# the window drifts by {slope * 1e12:.4f} ps a cycle, more than {DRIFT_LIMIT * 1e12:g}: not in"
                  f" lock, the ripple's {result:.3f} dBc is not a spur")
            result = math.nan
    print(f"spur_dbc = {result:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
