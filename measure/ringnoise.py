# ======================================================================
# ringnoise.py : kick responses and noise tables of the ring
# ======================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from measure import waveform
from measure.waveform import WaveformError
from model import FitError
from model.ring_noise import NOISE_FREQUENCY, coefficients, periodic, phase_noise

# Edges this many periods after a kick still carry its transient, so
# the phase fit leaves them out.
SETTLE_PERIODS = 1.5

# The ring is still starting up in the first few cycles of the run, so
# the fit begins this many periods ahead of the first kick.
LEAD_PERIODS = 8

ISF_LINE = re.compile(r"^isf\s+(.*)$", re.M)
PAIR = re.compile(r"(\w+)=(\S+)")


# ----------------------------------------------------------------------
# Run log of the kick bench
# ----------------------------------------------------------------------

def read_isf_log(path):
    """period, power, first, spacing and kicks from the 'isf' log lines."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such log")
    values = {}
    for line in ISF_LINE.findall(path.read_text(errors="replace")):
        for name, text in PAIR.findall(line):
            try:
                values[name] = float(text)
            except ValueError:
                raise WaveformError(f"{path}: {name}={text} is not a number") from None
    missing = {"period", "power", "first", "spacing", "kicks"} - set(values)
    if missing:
        raise WaveformError(f"{path}: no {', '.join(sorted(missing))} in the isf lines")
    if values["period"] <= 0 or values["spacing"] <= values["period"]:
        raise WaveformError(f"{path}: period {values['period']:.4g} s and spacing "
                            f"{values['spacing']:.4g} s cannot place the kicks")
    values["kicks"] = int(values["kicks"])
    return values


# ----------------------------------------------------------------------
# Phase shift of each kick
# ----------------------------------------------------------------------

def kick_response(edges, kick_times, period):
    """Phase of each kick in the cycle (0 to 1) and the delay it left.

    Every settled edge n is fitted as a + n T + c n^2 plus the delays of
    the kicks before it, so the unkicked ring is extrapolated across each
    kick.  The quadratic term takes up a slow drift of the period.
    """
    edges = np.asarray(edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if len(kick_times) < 2:
        raise WaveformError("fewer than two kicks")
    edges = edges[edges > kick_times[0] - LEAD_PERIODS * period]
    if len(edges) < 4 or edges[0] >= kick_times[0] - period:
        raise WaveformError("no settled edge ahead of the first kick")
    if edges[-1] < kick_times[-1] + (SETTLE_PERIODS + 1) * period:
        raise WaveformError("the run ends before the last kick has settled")

    count = np.arange(len(edges), dtype=float)
    count -= count.mean()
    columns = [np.ones_like(count), count, count**2]
    kept = np.ones(len(edges), dtype=bool)
    for time in kick_times:
        columns.append((edges > time).astype(float))
        kept &= ~((edges > time) & (edges < time + SETTLE_PERIODS * period))
    bounds = list(kick_times) + [math.inf]
    for index, time in enumerate(kick_times):
        if not np.any(kept & (edges > time) & (edges < bounds[index + 1])):
            raise WaveformError(f"no settled edge between kick {index} and the next")
    if not np.any(kept & (edges < kick_times[0])):
        raise WaveformError("no settled edge ahead of the first kick")
    matrix = np.column_stack(columns)[kept]
    solution, *_ = np.linalg.lstsq(matrix, edges[kept], rcond=None)
    delays = solution[3:]

    phases = []
    for time in kick_times:
        earlier = edges[edges <= time]
        if not len(earlier):
            raise WaveformError(f"no edge ahead of the kick at {time:.4g} s")
        phases.append(((time - earlier[-1]) / period) % 1.0)
    return np.array(phases), delays


def sensitivity(delays, period, charge):
    """Phase step per coulomb (rad/C) from edge delays; a delay is a lag."""
    if charge == 0:
        raise WaveformError("kick charge is zero")
    return -2 * math.pi * np.asarray(delays) / period / charge


def isf_from_wave(path, log):
    """Kick phases and sensitivities (rad/C) from the kick run."""
    time, (ring,) = waveform.read_wrdata(path, 1)
    level = 0.5 * (np.max(ring) + np.min(ring))
    edges = waveform.crossings(time, ring, level, "rise")
    kicks = log["first"] + log["spacing"] * np.arange(log["kicks"])
    phases, delays = kick_response(edges, kicks, log["period"])
    return phases, sensitivity(delays, log["period"], log["charge"])


# ----------------------------------------------------------------------
# ngspice ASCII raw files of the noise runs
# ----------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ASCII raw file: dict of name to real array."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    names, count, points, start = [], None, None, None
    for number, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise WaveformError(f"{path}: complex vectors, expected real")
        elif line.startswith("Variables:"):
            if count is None:
                raise WaveformError(f"{path}: variables before their count")
            for entry in lines[number + 1:number + 1 + count]:
                words = entry.split()
                if len(words) < 3:
                    raise WaveformError(f"{path}: garbled variable line '{entry.strip()}'")
                names.append(words[1])
        elif line.startswith("Values:"):
            start = number + 1
            break
    if not names or points is None or start is None:
        raise WaveformError(f"{path}: not an ASCII raw file")
    words = " ".join(lines[start:]).split()
    expected = points * (count + 1)
    if len(words) != expected:
        raise WaveformError(f"{path}: {len(words)} words of values, expected {expected}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise WaveformError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    # A device can name two generators alike (drain thermal noise twice),
    # so their densities add.
    vectors = {}
    for index, name in enumerate(names):
        if name in vectors:
            vectors[name] = vectors[name] + table[:, index]
        else:
            vectors[name] = table[:, index].copy()
    return vectors


# One device's flicker generator, e.g. onoise_n.xvco.nsrc3_p_1overf
FLICKER = re.compile(r"^onoise_(n\.\S+)_1overf$")


def noise_point(vectors, frequency):
    """White density and each device's flicker coefficient at one bias.

    White is the whole output density less every flicker generator at the
    given frequency (A^2/Hz); a device's flicker coefficient K is its
    density there times the frequency (A^2).
    """
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise WaveformError(f"the noise run holds no {name}")
    grid = vectors["frequency"]
    matches = np.flatnonzero(np.isclose(grid, frequency, rtol=1e-6))
    if not len(matches):
        raise WaveformError(f"the noise run has no point at {frequency:.4g} Hz")
    at = matches[0]
    flicker = {}
    for name, values in vectors.items():
        found = FLICKER.match(name)
        if found:
            flicker[found.group(1)] = float(values[at]) * frequency
    if not flicker:
        raise WaveformError("the noise run holds no flicker generator")
    white = float(vectors["onoise_spectrum"][at]) - sum(flicker.values()) / frequency
    if white < 0:
        raise WaveformError(f"negative white density {white:.3g} A^2/Hz")
    return white, flicker


BIAS_LINE = re.compile(r"^bias\s+index=(\d+)\s+phase=(\S+)\s*$", re.M)


def read_noise_runs(folder, log, frequency):
    """Phases, white densities and flicker tables of the noise bench."""
    folder = Path(folder)
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else None
    if text is None:
        raise WaveformError(f"{log}: no such log")
    points = []
    for index, phase in BIAS_LINE.findall(text):
        try:
            phase = float(phase)
        except ValueError:
            raise WaveformError(f"{log}: phase {phase} is not a number") from None
        white, flicker = noise_point(read_raw(folder / f"noise_{int(index):02d}.raw"), frequency)
        points.append((phase, white, flicker))
    if len(points) < 16:
        raise WaveformError(f"{log}: {len(points)} bias points, expected 16 or more")
    return points


# ----------------------------------------------------------------------
# Fit file of the ring noise runs
# ----------------------------------------------------------------------
# The kick responses and the noise runs, read here, give the model's
# impulse sensitivity and device sources (model/ring_noise.py).

def fit(isf_wave, isf_log, noise_folder, noise_log, charge, band, vctrl):
    try:
        log = read_isf_log(isf_log)
        log["charge"] = charge
        phases, values = isf_from_wave(isf_wave, log)
        points = read_noise_runs(noise_folder, noise_log, NOISE_FREQUENCY)
    except (WaveformError, OSError) as error:
        raise FitError(str(error)) from None
    a, b = coefficients(periodic(phases, values), points)
    return {"band": int(band), "vctrl": float(vctrl), "f_osc_hz": 1 / log["period"],
            "power_w": log["power"], "l_white": a, "l_flicker": b}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.ringnoise")
    parser.add_argument("--isf-wave", required=True)
    parser.add_argument("--isf-log", required=True)
    parser.add_argument("--noise-folder", required=True)
    parser.add_argument("--noise-log", required=True)
    parser.add_argument("--charge", type=float, required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        result = fit(arguments.isf_wave, arguments.isf_log, arguments.noise_folder,
                     arguments.noise_log, arguments.charge, arguments.band, arguments.vctrl)
    except FitError as error:
        print(f"ring_noise: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(json.dumps(result, indent=1) + "\n")
    for key, value in result.items():
        print(f"{key} {value:.6g}")
    for offset in (1e5, 1e6, 1e7):
        level = 10 * math.log10(phase_noise(result["l_white"], result["l_flicker"], offset))
        print(f"l_dbc_{int(offset)} {level:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
