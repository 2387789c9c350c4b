.. ======================================================================
.. performance.rst : power, jitter and loop gain at each corner
.. ======================================================================

Power, jitter and loop gain
===========================

The ring has its own supply in the osc bench, which prints its power at
7.0 GHz (ring_power_mw), and the synthesizer's power is read in the loop
bench's transistor run at N = 28 with the 20 fF sampler load. The ring
draws less at ss because 7.0 GHz falls low in band 7 there, at a lower
vctrl (doc/notes/ring-power.md).

The model integrates the phase noise from 10 kHz to 125 MHz at 7.0 GHz,
with the ring shaped by the loop's high-pass, the pump and the filter
resistor through their transfer functions, and the reference at
-130 dBc/Hz at 10 kHz onto a -150 dBc/Hz floor. jitter_ps is the worst
over the passive box, and its sources are given at that point.

The pll bench logs Icp x Kvco / N for every N from 16 to 28 at the band,
lock point and pump code that the controller's replay picks. The GAIN
step aims at a count step per tap, and the taps are fractions of the
supply, so the gain it aims at is 16.5e3 A Hz/V (5.25 MHz with 2.0 kOhm)
at 0.70 V and falls in proportion as the supply rises. The spread is
read against the aim at the corner's supply. What remains of it is the
pump's code step (up to 12% at code 0, where the high-gain lock points
sit) and the GAIN step's parabola, whose middle tap is the one nearest
the lock point (doc/notes/third-tap-side.md, doc/notes/gain-spread.md).
bandwidth and phase margin, which are rows, are judged at these codes.

The loop bench also reads the transistor core's gain at vlock +-10 mV
against the taps-only curve at N = 28 and at the corner's
worst-phase-margin and lowest-bandwidth N (ring_gain_agreement).

.. include:: performance_tables.rst
