# ======================================================================
# oscillator.py : monotone band curves of the ring oscillator
# ======================================================================

import json
import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from model import FitError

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
    for name, text in (("frequency", "frequency of one band at one vctrl"),
                       ("gain", "local gain of one band at one vctrl")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--curve", required=True)
        command.add_argument("--band", type=int, required=True)
        command.add_argument("--vctrl", type=float, required=True)
    command = commands.add_parser("voltage", help="vctrl of one band at one frequency")
    command.add_argument("--curve", required=True)
    command.add_argument("--band", type=int, required=True)
    command.add_argument("--frequency", type=float, required=True)
    arguments = parser.parse_args(argv)
    try:
        curve = Curve.read(arguments.curve)
        if arguments.command == "table":
            print(", ".join(f"{v:.5f},{f:.6e}" for v, f in curve.table(arguments.band)))
        elif arguments.command == "voltage":
            print(f"vctrl_v {curve.voltage(arguments.band, arguments.frequency):.6f}")
        elif arguments.command == "gain":
            print(f"gain_hz_v {curve.gain(arguments.band, arguments.vctrl):.6e}")
        else:
            print(f"frequency_hz {curve.frequency(arguments.band, arguments.vctrl):.6e}")
    except (FitError, ValueError) as error:
        print(f"oscillator {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
