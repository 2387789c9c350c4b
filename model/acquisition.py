# ======================================================================
# acquisition.py : lock time from cold start, phase domain
# ======================================================================

import bisect
import math
from dataclasses import dataclass

import numpy as np

from model.loop import F_REF

WINDOW        = 256
LOCK_WINDOWS  = 2
# The controller's timing in lock (rtl/sequencer.sv, lock_detector.sv,
# frequency_monitor.sv): the monitor's first boundary comes 3 cycles
# after CLOSE (CLOSE to lock_start, to the detector running, to the
# monitor's start), its windows run back to back, each boundary leaves
# on the falling edge of clk_ref, half a cycle later, and the detector
# reads a window's count 16 cycles after its end (the handshake wait)
# and reports lock one cycle after that.
LOCK_START    = 3
LOCK_REPORT   = 17
GIVE_UP       = 8
START_PHASES  = 8
TABLE_POINTS  = 2001


# ----------------------------------------------------------------------
# Oscillator of the calibrated band
# ----------------------------------------------------------------------
# A dense table of the band's monotone curve, held in plain lists
# because the event loop asks for one point at a time.  Outside the
# band's points the edge slope carries on.

class Oscillator:
    def __init__(self, vctrl, frequency):
        vctrl = np.asarray(vctrl, float)
        frequency = np.asarray(frequency, float)
        if len(vctrl) < 2 or np.any(np.diff(vctrl) <= 0):
            raise ValueError("the oscillator table needs rising control voltages")
        self.vctrl = vctrl.tolist()
        self.frequency = frequency.tolist()
        self.slope = (np.diff(frequency) / np.diff(vctrl)).tolist()

    @classmethod
    def from_curve(cls, curve, band, points=TABLE_POINTS):
        low, high = curve.span(band)
        vctrl = np.linspace(low, high, points)
        return cls(vctrl, [curve.frequency(band, v) for v in vctrl])

    def __call__(self, vctrl):
        """Frequency in Hz and its slope in Hz/V at vctrl."""
        index = bisect.bisect_right(self.vctrl, vctrl) - 1
        index = min(max(index, 0), len(self.slope) - 1)
        slope = self.slope[index]
        return self.frequency[index] + slope * (vctrl - self.vctrl[index]), slope


# ----------------------------------------------------------------------
# Closed loop from the release of hold
# ----------------------------------------------------------------------
# Event loop over reference edges, fb edges and PFD resets.  Between
# events the pump current is constant, the filter is solved exactly
# (total charge Q ramps, the C2 - C1 difference d relaxes with the pole
# time) and the oscillator is linear about the step's start voltage.

@dataclass
class Pump:
    up:    float
    down:  float
    reset: float


@dataclass
class Filter:
    r:  float
    c1: float
    c2: float


def acquire(oscillator, n, pump, loop_filter, vstart, phase, fref=F_REF, give_up=GIVE_UP):
    """Reference cycles from CLOSE, where hold is released, to the
    controller's report of lock after the second exact window back to
    back, or None when the detector gives up, and the fb edge count of
    every window."""
    period = 1 / fref
    capacitance = loop_filter.c1 + loop_filter.c2
    pole = loop_filter.r * loop_filter.c1 * loop_filter.c2 / capacitance
    longest = period / 2

    charge = capacitance * vstart
    difference = 0.0
    phase = float(phase) % 1.0
    time = 0.0
    up = down = False
    reset_at = math.inf
    next_reference = period

    window_length = WINDOW * period
    window_end = (LOCK_START + 0.5) * period + window_length
    fb_edges = []
    counts = []

    while True:
        current = pump.up * up - pump.down * down
        settle = current * pole / loop_filter.c2
        vctrl = (charge + loop_filter.c1 * difference) / capacitance
        frequency, slope = oscillator(vctrl)

        def advance(step):
            decay = math.exp(-step / pole)
            integral = (charge * step + current * step * step / 2
                        + loop_filter.c1 * (settle * step + (difference - settle) * pole * (1 - decay))) / capacitance
            end = (charge + current * step + loop_filter.c1 * (settle + (difference - settle) * decay)) / capacitance
            return phase + (frequency * step + slope * (integral - vctrl * step)) / n, \
                (frequency + slope * (end - vctrl)) / n

        # Next event
        step = min(next_reference, reset_at, time + longest) - time
        target = math.floor(phase) + 1
        reached, _ = advance(step)
        fb_edge = reached >= target
        if fb_edge:
            guess = step * (target - phase) / (reached - phase)
            for _ in range(20):
                value, rate = advance(guess)
                correction = (value - target) / rate
                guess = min(max(guess - correction, 0.0), step)
                if abs(correction) < 1e-16:
                    break
            step = guess

        # State at the event
        decay = math.exp(-step / pole)
        phase, _ = advance(step)
        charge += current * step
        difference = settle + (difference - settle) * decay
        time += step

        if fb_edge:
            phase = float(target)
            fb_edges.append(time)
            down = True
        elif time >= next_reference - 1e-18:
            up = True
            next_reference += period
        if time >= reset_at - 1e-18:
            up = down = False
            reset_at = math.inf
        elif up and down and reset_at == math.inf:
            reset_at = time + pump.reset

        # Lock detector windows
        while time >= window_end:
            first = bisect.bisect_left(fb_edges, window_end - window_length)
            last = bisect.bisect_left(fb_edges, window_end)
            counts.append(last - first)
            if len(counts) >= LOCK_WINDOWS and all(count == WINDOW for count in counts[-LOCK_WINDOWS:]):
                return LOCK_START + WINDOW * len(counts) + LOCK_REPORT, counts
            if len(counts) >= give_up:
                return None, counts
            window_end += window_length


def lock_cycles(oscillator, n, pump, loop_filter, vstart, fref=F_REF, phases=START_PHASES):
    """Worst over evenly spaced fb phases at the release of hold."""
    results = [acquire(oscillator, n, pump, loop_filter, vstart, index / phases, fref)
               for index in range(phases)]
    cycles = [result[0] for result in results]
    if any(cycle is None for cycle in cycles):
        failed = next(result for result in results if result[0] is None)
        return None, failed[1]
    worst = max(range(phases), key=lambda index: cycles[index])
    return cycles[worst], results[worst][1]
