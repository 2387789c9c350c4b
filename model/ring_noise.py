# ======================================================================
# ring_noise.py : ring phase noise from impulse sensitivity
# ======================================================================

import json
import math
from pathlib import Path

import numpy as np

from model import FitError

STAGES = 3

# Devices whose noise reaches every stage at once (the bias replica), so
# their flicker adds coherently over the three nodes.
SHARED = ("n.xvco.nrep",)

# Flicker coefficients and white densities are read here, near the loop
# bandwidth, where the ring's noise matters most.
NOISE_FREQUENCY = 1e6


# ----------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------

def periodic(phases, values):
    """Periodic linear interpolation of a sampled function of phase."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if len(phases) < 4 or len(phases) != len(values):
        raise FitError(f"{len(phases)} sensitivity points, expected 4 or more")
    if not np.all(np.isfinite(values)):
        raise FitError("a sensitivity is not finite")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise FitError("two kicks fell on the same phase")

    def sensitivity(at):
        return np.interp(np.asarray(at) % 1.0, phases, values, period=1.0)
    return sensitivity


# ----------------------------------------------------------------------
# Phase noise coefficients
# ----------------------------------------------------------------------

def coefficients(sensitivity, points, stages=STAGES, shared=SHARED):
    """a and b of L(df) = a/df^2 + b/df^3 (1/Hz) for a ring of equal nodes.

    sensitivity(phase) is the phase step per coulomb injected into one
    node (rad/C).  points holds (phase, white A^2/Hz, {device: K A^2})
    for the noise current into that node at evenly spread phases.  The
    white part averages sensitivity squared times density over the cycle
    (Gamma_rms); each device's flicker is a slow current whose weight is
    the cycle average of sensitivity times its amplitude (Gamma_dc).
    """
    if len(points) < 16:
        raise FitError(f"{len(points)} bias points, expected 16 or more")
    phases = np.array([point[0] for point in points])
    white = np.array([point[1] for point in points])
    if np.any(white < 0) or not np.all(np.isfinite(white)):
        raise FitError("a white density is negative or not finite")
    weight = sensitivity(phases)
    a = stages * np.mean(weight**2 * white) / (8 * math.pi**2)

    devices = sorted(set().union(*(point[2] for point in points)))
    b = 0.0
    for device in devices:
        amplitude = np.sqrt([max(point[2].get(device, 0.0), 0.0) for point in points])
        average = np.mean(weight * amplitude)
        copies = stages**2 if device.startswith(shared) else stages
        b += copies * average**2 / (8 * math.pi**2)
    return a, b


def phase_noise(a, b, offset):
    """L(df) in 1/Hz."""
    offset = np.asarray(offset, dtype=float)
    return a / offset**2 + b / offset**3


# ----------------------------------------------------------------------
# Fit file
# ----------------------------------------------------------------------

def read(path):
    """A ring_noise.json, checked."""
    path = Path(path)
    try:
        fit_values = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    keys = ("band", "vctrl", "f_osc_hz", "power_w", "l_white", "l_flicker")
    if not isinstance(fit_values, dict) or any(key not in fit_values for key in keys):
        raise FitError(f"{path}: expected the keys {', '.join(keys)}")
    for key in keys:
        value = fit_values[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise FitError(f"{path}: {key} = {value!r} is not a finite, non-negative number")
    return fit_values
