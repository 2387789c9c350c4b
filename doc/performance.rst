.. ======================================================================
.. performance.rst : power, jitter and loop gain at each corner
.. ======================================================================

Power, jitter and loop gain
===========================

Every figure on this page comes from the clean-clone sign-off run of
commit d2c9eca (.ci/run, doc/runtimes.rst). Power figures are from the
schematic. Jitter and loop gain come from the phase-domain model, fitted
at each corner to the pll bench's own oscillator sweep, hold, pump and
ring noise runs, and the jitter is an estimate.

1. Power
--------

The ring has its own supply in the osc bench, which prints its power at
7.0 GHz (ring_power_mw). The synthesizer's power is read in the loop
bench's transistor run at N = 28 (7.0 GHz, 20 fF sampler load). The
table gives both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring at 7.0 GHz
     - Synthesizer at 7.0 GHz
   * - tt
     - 1.454 mW
     - 1.653 mW
   * - ss
     - 0.817 mW
     - 0.979 mW
   * - ff
     - 2.279 mW
     - 2.449 mW

The ring draws less at ss because 7.0 GHz falls low in band 7 there, at
a lower vctrl (doc/notes/ring-power.md).

2. Jitter by source
-------------------

The model integrates the phase noise from 10 kHz to 125 MHz at 7.0 GHz,
with the ring shaped by the loop's high-pass, the pump and the filter
resistor through their transfer functions and the reference at
-130 dBc/Hz at 10 kHz onto a -150 dBc/Hz floor. ss is the worst corner.
The table gives each source's rms share.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss
     - ff
   * - ring
     - 1.104 ps
     - 1.531 ps
     - 0.948 ps
   * - pump
     - 0.573 ps
     - 0.740 ps
     - 0.508 ps
   * - filter resistor
     - 0.442 ps
     - 0.673 ps
     - 0.610 ps
   * - reference
     - 0.089 ps
     - 0.095 ps
     - 0.084 ps
   * - total (jitter_ps)
     - 1.323 ps
     - 1.832 ps
     - 1.240 ps

3. Loop gain after calibration
------------------------------

The pll bench logs Icp x Kvco / N for every N from 16 to 28 at the band,
lock point and pump code that the controller's replay picks, against the
design target of 16.5e3 A Hz/V (5.25 MHz with 2.0 kOhm, from the
controller's GAIN_TARGET of 643). In the clean-clone sign-off run of
commit 0e4ab49 (model on schematic fits) the spread is -1.2 to +6.9% at
tt, -1.1 to +10.1% at ss and -16.2 to -2.1% at ff, and -6.1 to +8.3%,
+3.5 to +12.2% and -19.3 to +1.5% with doubled wire loads. At ff the
spread falls outside the +-15% aimed at (doc/notes/gain-spread.md), most
of it the controller's tap spacing taken at 0.70 V where ff runs at
0.735 V; it is not a row, and bandwidth and phase margin, which are, are
judged at these codes and hold at every corner of the passive box:
4.17 to 6.11 MHz and 62.2 deg at tt, 4.38 to 6.41 MHz and 61.7 deg at
ss, 3.99 to 5.84 MHz and 61.5 deg at ff (N = 28 for the bandwidth, the
worst N for the margin), each at least 15% inside 3 and 8 MHz.
