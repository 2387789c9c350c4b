# ======================================================================
# jitter.py : integrated phase noise estimate by source
# ======================================================================

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23

BAND_LOW       = 10e3
BAND_HIGH      = 125e6
POINTS_DECADE  = 400

# Reference source: -130 dBc/Hz at 10 kHz, falling at 20 dB per decade
# onto a -150 dBc/Hz floor
REFERENCE_AT_10K = 10 ** (-130 / 10)
REFERENCE_FLOOR  = 10 ** (-150 / 10)


# ----------------------------------------------------------------------
# Source spectra
# ----------------------------------------------------------------------

def reference_noise(frequency):
    """Single-sideband L(f) of the reference, linear, 1/Hz."""
    frequency = np.asarray(frequency, float)
    return (REFERENCE_AT_10K - REFERENCE_FLOOR) * (10e3 / frequency) ** 2 + REFERENCE_FLOOR


@dataclass(frozen=True)
class Ring:
    white:     float
    flicker:   float
    frequency: float

    def noise(self, frequency, carrier):
        """L(f) of the free-running ring moved to carrier, linear, 1/Hz."""
        frequency = np.asarray(frequency, float)
        scale = (carrier / self.frequency) ** 2
        return scale * (self.white / frequency ** 2 + self.flicker / frequency ** 3)


@dataclass(frozen=True)
class Pump:
    white:          float
    flicker_corner: float
    on_time:        float

    def noise(self, frequency, fref):
        """One-sided current density in A^2/Hz, averaged over the cycle."""
        frequency = np.asarray(frequency, float)
        duty = self.on_time * fref
        return self.white * duty * (1 + self.flicker_corner / frequency)


# ----------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------

def grid(low=BAND_LOW, high=BAND_HIGH, points_decade=POINTS_DECADE):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), max(2, int(round(decades * points_decade)) + 1))


def integrate(frequency, density):
    """Trapezoid of a density over frequency, taken in log f."""
    frequency = np.asarray(frequency, float)
    return float(np.trapezoid(np.asarray(density, float) * frequency, np.log(frequency)))


def rms_jitter(phase_variance, carrier):
    return math.sqrt(phase_variance) / (2 * math.pi * carrier)


# ----------------------------------------------------------------------
# Budget at the output
# ----------------------------------------------------------------------
# Each entry is the one-sided output phase density S(f) in rad^2/Hz,
# twice L(f) for the oscillator and reference.

# The pump's noise is given in two parts, the pump's own devices and its
# bias block (the temperature reference, mirrors and taps), which reach
# the filter by the same path.

def output_spectra(loop, ring, pump, bias, temperature_c, frequency):
    carrier = loop.n * loop.fref
    kelvin = temperature_c + 273.15
    return {
        "ring":      2 * ring.noise(frequency, carrier) * np.abs(loop.oscillator_transfer(frequency)) ** 2,
        "pump":      pump.noise(frequency, loop.fref) * np.abs(loop.pump_transfer(frequency)) ** 2,
        "bias":      bias.noise(frequency, loop.fref) * np.abs(loop.pump_transfer(frequency)) ** 2,
        "resistor":  4 * BOLTZMANN * kelvin * loop.r * np.abs(loop.resistor_transfer(frequency)) ** 2,
        "reference": 2 * reference_noise(frequency) * np.abs(loop.reference_transfer(frequency)) ** 2,
    }


def budget(loop, ring, pump, bias, temperature_c, low=BAND_LOW, high=BAND_HIGH):
    """Rms jitter in s of each source and of their sum, over low to high."""
    frequency = grid(low, high)
    carrier = loop.n * loop.fref
    variances = {name: integrate(frequency, density)
                 for name, density in output_spectra(loop, ring, pump, bias, temperature_c, frequency).items()}
    jitter = {name: rms_jitter(variance, carrier) for name, variance in variances.items()}
    jitter["total"] = rms_jitter(sum(variances.values()), carrier)
    return jitter
