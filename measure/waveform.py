# ======================================================================
# waveform.py : edge, count, charge and power measurements
# ======================================================================

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


# ----------------------------------------------------------------------
# Reading ngspice wrdata files
# ----------------------------------------------------------------------

def read_wrdata(path, vectors):
    """Time and one array for each vector of an ngspice wrdata file.

    wrdata writes a (time, value) column pair for every vector.  Every row
    must hold exactly that many numbers, and the time columns must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 * vectors:
            raise WaveformError(f"{path}:{number}: {len(words)} columns, expected {2 * vectors}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a sample is not finite")
    time = table[:, 0]
    for column in range(2, 2 * vectors, 2):
        if not np.allclose(table[:, column], time, rtol=0, atol=1e-18):
            raise WaveformError(f"{path}: time columns disagree")
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return time, [table[:, column] for column in range(1, 2 * vectors, 2)]


# ----------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = value[index], value[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def periods(edges):
    return np.diff(np.asarray(edges, float))


def mean_frequency(edges):
    """Whole periods between the first and last edge over their span."""
    edges = np.asarray(edges, float)
    if len(edges) < 2:
        raise WaveformError("fewer than two edges, so no period")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def cycles_per_period(clock_edges, frame_edges, tolerance=0.25):
    """Clock cycles in each frame [frame_k, frame_k+1): the frame's length
    over the mean clock period inside it, rounded.

    A divided clock lands about one clock period after the edge that made
    it, so its edges sit on clock edges and an edge count flips by one
    with a few ps of skew.  The length ratio does not.  A frame that is
    not within tolerance of a whole number of periods reads as 0.
    """
    clock_edges = np.asarray(clock_edges, float)
    frame_edges = np.asarray(frame_edges, float)
    if len(frame_edges) < 2:
        raise WaveformError("fewer than two frame edges, so no whole period")
    counts = []
    for begin, end in zip(frame_edges[:-1], frame_edges[1:]):
        inside = clock_edges[(clock_edges >= begin) & (clock_edges < end)]
        if len(inside) < 2:
            raise WaveformError(f"fewer than two clock edges in the frame from {begin:.4g} s")
        cycles = (end - begin) / np.mean(np.diff(inside))
        whole = round(cycles)
        counts.append(whole if abs(cycles - whole) <= tolerance else 0)
    return np.array(counts)


def narrowest_pulse(time, value, level, polarity="low"):
    """Width of the narrowest whole pulse below (low) or above (high) level."""
    falls = crossings(time, value, level, "fall")
    rises = crossings(time, value, level, "rise")
    starts, ends = (falls, rises) if polarity == "low" else (rises, falls)
    widths = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
    if not widths:
        raise WaveformError(f"no whole {polarity} pulse")
    return min(widths)


# ----------------------------------------------------------------------
# Loop measurements
# ----------------------------------------------------------------------

def phase_errors(reference_edges, feedback_edges):
    """fb edge time less the nearest reference edge, one value a reference edge.

    Positive means the reference leads, so the pump must add charge.
    """
    reference_edges = np.asarray(reference_edges, float)
    feedback_edges = np.asarray(feedback_edges, float)
    if len(reference_edges) == 0 or len(feedback_edges) == 0:
        raise WaveformError("no reference or feedback edge")
    index = np.clip(np.searchsorted(feedback_edges, reference_edges), 1, len(feedback_edges) - 1)
    if len(feedback_edges) == 1:
        nearest = np.zeros(len(reference_edges), int)
    else:
        left, right = feedback_edges[index - 1], feedback_edges[index]
        nearest = np.where(np.abs(reference_edges - left) <= np.abs(right - reference_edges), index - 1, index)
    return feedback_edges[nearest] - reference_edges


def window_charges(time, charge, boundaries):
    """Net charge added in each window between successive boundaries."""
    time, charge = np.asarray(time, float), np.asarray(charge, float)
    boundaries = np.asarray(boundaries, float)
    if len(boundaries) < 2:
        raise WaveformError("fewer than two window boundaries")
    if boundaries[0] < time[0] or boundaries[-1] > time[-1]:
        raise WaveformError("a charge window lies outside the waveform")
    return np.diff(np.interp(boundaries, time, charge))


def correction_opposes(charges, errors):
    """True where every window's net charge has the sign of its phase error."""
    charges, errors = np.asarray(charges, float), np.asarray(errors, float)
    if len(charges) == 0 or len(charges) != len(errors):
        raise WaveformError(f"{len(charges)} charges against {len(errors)} errors")
    return bool(np.all(np.sign(charges) == np.sign(errors)) and np.all(errors != 0))


def settled(errors, bound, spread):
    """True when every error is within bound and their spread within spread."""
    errors = np.asarray(errors, float)
    if len(errors) == 0:
        raise WaveformError("no phase error to judge")
    return bool(np.max(np.abs(errors)) <= bound and np.ptp(errors) <= spread)


def settling_time(times, errors, bound):
    """First time after which every error stays within bound, or nan."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    outside = np.nonzero(np.abs(errors) > bound)[0]
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(errors) - 1:
        return math.nan
    return float(times[outside[-1] + 1])


def average_power(time, current, vdd):
    """Mean power drawn from a supply whose source current is current.

    ngspice gives a source's current flowing into its positive node, so the
    current drawn from it is the negative of that.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    span = time[-1] - time[0]
    if span <= 0:
        raise WaveformError("an empty power window")
    return float(-vdd * np.trapezoid(current, time) / span)
