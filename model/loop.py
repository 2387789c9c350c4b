# ======================================================================
# loop.py : charge-pump loop gain, margins and step response
# ======================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.signal import lfilter

F_REF = 250e6


# ----------------------------------------------------------------------
# Type 2, third order loop
# ----------------------------------------------------------------------
# The frequency-domain figures use G(s) = Icp Kvco Z(s) / (N s) times
# exp(-s T/2), the PFD's sampling delay taken as half a reference
# period.  The exact sampled form (sampled_open_loop) reads about 3 deg
# more phase margin at the nominal point, so the rows use the delay form
# to stay on the cautious side.

@dataclass(frozen=True)
class Loop:
    icp:  float
    kvco: float
    n:    int
    r:    float
    c1:   float
    c2:   float
    fref: float = F_REF

    @property
    def period(self):
        return 1.0 / self.fref

    @property
    def gain(self):
        """Icp Kvco / N in A Hz/V."""
        return self.icp * self.kvco / self.n

    @property
    def capacitance(self):
        return self.c1 + self.c2

    @property
    def zero_time(self):
        return self.r * self.c1

    @property
    def pole_time(self):
        return self.r * self.c1 * self.c2 / self.capacitance

    def impedance(self, s):
        return (1 + s * self.zero_time) / (s * self.capacitance * (1 + s * self.pole_time))

    def open_loop(self, frequency, delay=True):
        s = 2j * np.pi * np.asarray(frequency, float)
        gain = self.gain * self.impedance(s) / s
        return gain * np.exp(-s * self.period / 2) if delay else gain

    def unity_gain_frequency(self, delay=True):
        magnitude = lambda f: math.log(abs(self.open_loop(f, delay)))
        low, high = 1.0, 20 * self.fref
        if magnitude(low) <= 0 or magnitude(high) >= 0:
            raise ValueError(f"the loop gain does not cross unity between {low:g} and {high:g} Hz")
        return brentq(magnitude, low, high, xtol=1e-3, rtol=1e-12)

    def phase_margin(self, delay=True):
        """Degrees, wrapped into (-180, 180]."""
        phase = math.degrees(np.angle(self.open_loop(self.unity_gain_frequency(delay), delay)))
        return (phase + 360) % 360 - 180

    # Closed loop
    def reference_transfer(self, frequency):
        """Output phase over reference phase, N G / (1 + G)."""
        gain = self.open_loop(frequency)
        return self.n * gain / (1 + gain)

    def oscillator_transfer(self, frequency):
        """Output phase over free-running oscillator phase, 1 / (1 + G)."""
        return 1 / (1 + self.open_loop(frequency))

    def pump_transfer(self, frequency):
        """Output phase in rad over pump noise current in A."""
        return 2 * np.pi / self.icp * self.reference_transfer(frequency)

    def resistor_transfer(self, frequency):
        """Output phase in rad over the filter resistor's noise voltage."""
        s = 2j * np.pi * np.asarray(frequency, float)
        divider = (self.c1 / self.capacitance) / (1 + s * self.pole_time)
        return 2 * np.pi * self.kvco / s * divider * self.oscillator_transfer(frequency)

    # ------------------------------------------------------------------
    # Sampled loop, as the PFD sees it
    # ------------------------------------------------------------------
    # A pump pulse of charge Icp e_k at edge k advances the fb edges that
    # follow by K T g(t), with g(t) the step response of Z(s)/s:
    #   g(t) = (t + (tz - tp)(1 - exp(-t/tp))) / C
    # Summed over the later edges this gives L(z) = B(u) / A(u) with
    # u = 1/z, a one-cycle delay included.

    def sampled_polynomials(self):
        period, zero, pole = self.period, self.zero_time, self.pole_time
        decay = math.exp(-period / pole)
        scale = self.gain * period / self.capacitance
        ramp = (zero - pole) * (1 - decay)
        numerator = scale * np.array([0.0, period + ramp, -(period * decay + ramp), 0.0])
        denominator = np.convolve([1.0, -2.0, 1.0], [1.0, -decay])
        return numerator, denominator

    def sampled_open_loop(self, frequency):
        numerator, denominator = self.sampled_polynomials()
        u = np.exp(-2j * np.pi * np.asarray(frequency, float) * self.period)
        return np.polynomial.polynomial.polyval(u, numerator) / np.polynomial.polynomial.polyval(u, denominator)

    def sampled_phase_margin(self):
        magnitude = lambda f: math.log(abs(self.sampled_open_loop(f)))
        crossing = brentq(magnitude, 1.0, self.fref / 2, xtol=1e-3, rtol=1e-12)
        phase = math.degrees(np.angle(self.sampled_open_loop(crossing)))
        return (phase + 360) % 360 - 180

    def step_response(self, cycles):
        """fb-minus-ref error at each of the first cycles reference edges
        after a unit step of the error, edge 0 being the first edge moved."""
        numerator, denominator = self.sampled_polynomials()
        return lfilter(denominator, denominator + numerator, np.ones(int(cycles)))
