# ======================================================================
# oscillator.py : band curves, calibration replay and lock point
# ======================================================================

import json
import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from model import FitError

from measure.waveform import WaveformError

F_REF = 250e6
WINDOW_EDGE = 0.15
PRESET_STEP = 0.05
CODE_UNIT = 10e-6
CODE_OFFSET = 4
CODES = 16

# Loop gain Icp * Kvco / N for a 4.5 MHz unity-gain frequency with the
# loop filter's 2.0 kOhm.  The pump calibration returns the loop to it.
# It sits below the middle of the 3 to 8 MHz window, because the local
# gain at the lock point runs up to 30% above the gain that calibration
# measures across the mid-window preset.
LOOP_GAIN_TARGET = 2 * math.pi * 4.5e6 / 2.0e3

CURVE = re.compile(r"^\s*curve\s+band=(\d+)\s+vctrl=(\S+)\s+f_ghz=(\S+)\s*$", re.M)


# ----------------------------------------------------------------------
# Band curves from the oscillator bench
# ----------------------------------------------------------------------

@dataclass
class Band:
    code: int
    vctrl: np.ndarray
    frequency: np.ndarray

    def __call__(self, vctrl):
        return float(np.interp(vctrl, self.vctrl, self.frequency))

    def polynomial(self, degree=3):
        """Least-squares fit of frequency in Hz against vctrl in V."""
        return np.polynomial.Polynomial.fit(self.vctrl, self.frequency, min(degree, len(self.vctrl) - 1)).convert()

    def gain(self, vctrl, step=PRESET_STEP):
        return (self(vctrl + step) - self(vctrl - step)) / (2 * step)


def read_curves(text):
    """Bands from the oscillator bench's 'curve band= vctrl= f_ghz=' lines."""
    points = {}
    for band, vctrl, frequency in CURVE.findall(text):
        try:
            points.setdefault(int(band), []).append((float(vctrl), float(frequency) * 1e9))
        except ValueError:
            raise WaveformError(f"garbled curve line for band {band}") from None
    if sorted(points) != list(range(8)):
        raise WaveformError(f"curves for bands {sorted(points)}, expected 0 to 7")
    bands = []
    for code in range(8):
        table = np.array(sorted(points[code]))
        if len(table) < 3 or not np.all(np.isfinite(table)) or np.any(table[:, 1] <= 0):
            raise WaveformError(f"band {code} has too few or bad points")
        if np.any(np.diff(table[:, 0]) <= 0):
            raise WaveformError(f"band {code} repeats a control voltage")
        bands.append(Band(code, table[:, 0], table[:, 1]))
    return bands


# ----------------------------------------------------------------------
# Calibration replay
# ----------------------------------------------------------------------

def search_band(bands, target, vmid):
    """Binary search from band 4 at the mid-window preset, then the
    neighbour whose frequency is nearest the target."""
    band, step = 4, 2
    while step:
        band += step if bands[band](vmid) < target else -step
        step //= 2
    band = min(max(band, 0), 7)
    near = [code for code in (band - 1, band, band + 1) if 0 <= code <= 7]
    return min(near, key=lambda code: abs(bands[code](vmid) - target))


def pump_code(gain_hz_per_v, n):
    """Code whose current times the measured gain is nearest the target."""
    currents = CODE_UNIT * (np.arange(CODES) + CODE_OFFSET)
    return int(np.argmin(np.abs(currents * gain_hz_per_v / n - LOOP_GAIN_TARGET)))


def lock_point(band, target, vdd):
    """Control voltage at which the band runs at target, inside the window."""
    low, high = WINDOW_EDGE, vdd - WINDOW_EDGE
    grid = np.linspace(low, high, 401)
    frequency = np.array([band(v) for v in grid])
    if not (frequency.min() <= target <= frequency.max()):
        raise WaveformError(f"band {band.code} spans {frequency.min() / 1e9:.3f} to "
                            f"{frequency.max() / 1e9:.3f} GHz over the window, not {target / 1e9:.3f} GHz")
    return float(np.interp(target, frequency, grid))


def calibrate(bands, n, vdd):
    target = n * F_REF
    vmid = vdd / 2
    code = search_band(bands, target, vmid)
    band = bands[code]
    gain = band.gain(vmid)
    return {
        "band": code,
        "vmid": vmid,
        "vlock": lock_point(band, target, vdd),
        "gain_hz_per_v": gain,
        "icp_code": pump_code(gain, n),
        "f_mid_hz": band(vmid),
    }


# ----------------------------------------------------------------------
# Monotone oscillator curve
# ----------------------------------------------------------------------
# One description of the oscillator serves the settling run, the model
# and the calibration replay.  Each band is a shape-preserving cubic
# (PCHIP) through the bench's points, so it is monotone where the points
# are and passes through every one of them.

class Curve:
    def __init__(self, points, vdd, corner=""):
        self.vdd = float(vdd)
        self.corner = corner
        table = {}
        for point in points:
            try:
                band = int(point["band"])
                vctrl = float(point["vctrl"])
                frequency = float(point["f_hz"])
            except (KeyError, TypeError, ValueError):
                raise FitError(f"oscillator point {point!r} lacks band, vctrl or f_hz") from None
            if not (math.isfinite(vctrl) and math.isfinite(frequency)) or frequency <= 0:
                raise FitError(f"oscillator point {point!r} is not a positive frequency")
            table.setdefault(band, {})[vctrl] = frequency
        if not table:
            raise FitError("the oscillator curve has no points")
        self.points = {}
        self.shapes = {}
        for band, pairs in sorted(table.items()):
            vctrl = np.array(sorted(pairs))
            frequency = np.array([pairs[v] for v in vctrl])
            if len(vctrl) >= 2 and np.any(np.diff(frequency) <= 0):
                raise FitError(f"band {band} frequency does not rise with vctrl: "
                               + " ".join(f"{v:.4f}:{f / 1e9:.4f}" for v, f in zip(vctrl, frequency)))
            self.points[band] = (vctrl, frequency)
            if len(vctrl) >= 2:
                self.shapes[band] = PchipInterpolator(vctrl, frequency, extrapolate=False)

    @classmethod
    def read(cls, path):
        try:
            with open(path) as file:
                data = json.load(file)
        except FileNotFoundError:
            raise FitError(f"{path}: no oscillator curve") from None
        except json.JSONDecodeError as error:
            raise FitError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict) or "points" not in data or "vdd" not in data:
            raise FitError(f"{path}: needs 'vdd' and 'points'")
        return cls(data["points"], data["vdd"], data.get("corner", ""))

    def write(self, path):
        points = [{"band": band, "vctrl": float(v), "f_hz": float(f)}
                  for band, (vctrl, frequency) in self.points.items() for v, f in zip(vctrl, frequency)]
        with open(path, "w") as file:
            json.dump({"corner": self.corner, "vdd": self.vdd, "points": points}, file, indent=1)

    def bands(self):
        return sorted(self.points)

    def span(self, band):
        vctrl = self.band_points(band)[0]
        return float(vctrl[0]), float(vctrl[-1])

    def band_points(self, band):
        if band not in self.points:
            raise FitError(f"the oscillator curve has no band {band}")
        return self.points[band]

    def frequency(self, band, vctrl):
        points = self.band_points(band)
        low, high = self.span(band)
        if not low - 1e-9 <= vctrl <= high + 1e-9:
            raise ValueError(f"vctrl {vctrl:.4f} V is outside band {band}'s points ({low:.3f} to {high:.3f} V)")
        if band not in self.shapes:
            return float(points[1][0])
        return float(self.shapes[band](min(max(vctrl, low), high)))

    def gain(self, band, vctrl):
        if band not in self.shapes:
            raise FitError(f"band {band} has one point, so no gain")
        low, high = self.span(band)
        if not low - 1e-9 <= vctrl <= high + 1e-9:
            raise ValueError(f"vctrl {vctrl:.4f} V is outside band {band}'s points ({low:.3f} to {high:.3f} V)")
        return float(self.shapes[band].derivative()(min(max(vctrl, low), high)))

    def voltage(self, band, frequency):
        vctrl, table = self.band_points(band)
        if band not in self.shapes or not table[0] <= frequency <= table[-1]:
            raise ValueError(f"band {band} spans {table[0] / 1e9:.4f} to {table[-1] / 1e9:.4f} GHz "
                             f"over its points, not {frequency / 1e9:.4f} GHz")
        return float(brentq(lambda v: self.shapes[band](v) - frequency, vctrl[0], vctrl[-1], xtol=1e-9))

    def table(self, band, step=0.005):
        """Points of the band's curve every step volts over its points,
        and straight on at the end slopes to 0 V and to the supply."""
        low, high = self.span(band)
        grid = np.unique(np.append(np.arange(low, high, step), high))
        frequency = [self.frequency(band, v) for v in grid]
        pairs = list(zip(grid, frequency))
        if low > 0:
            pairs.insert(0, (0.0, frequency[0] - self.gain(band, low) * low))
        if high < self.vdd:
            pairs.append((self.vdd, frequency[-1] + self.gain(band, high) * (self.vdd - high)))
        return [(float(v), max(float(f), 1e8)) for v, f in pairs]


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python3 -m model.oscillator")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("table", help="pwl pairs of one band for the settling run")
    command.add_argument("--curve", required=True)
    command.add_argument("--band", type=int, required=True)
    arguments = parser.parse_args(argv)
    try:
        curve = Curve.read(arguments.curve)
        pairs = curve.table(arguments.band)
    except (FitError, ValueError) as error:
        print(f"oscillator table: {error}", file=sys.stderr)
        return 1
    print(", ".join(f"{v:.5f},{f:.6e}" for v, f in pairs))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
