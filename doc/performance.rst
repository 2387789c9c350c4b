.. ======================================================================
.. performance.rst : power, jitter and loop gain at each corner
.. ======================================================================

Power, jitter and loop gain
===========================

Every figure on this page comes from the clean-clone sign-off run of
commit 783e563 (.ci/run, doc/runtimes.rst). Power figures are from the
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
     - 1.651 mW
   * - ss
     - 0.817 mW
     - 0.981 mW
   * - ff
     - 2.279 mW
     - 2.452 mW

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
     - 1.082 ps
     - 1.447 ps
     - 0.866 ps
   * - pump
     - 0.586 ps
     - 0.807 ps
     - 0.508 ps
   * - filter resistor
     - 0.432 ps
     - 0.627 ps
     - 0.558 ps
   * - reference
     - 0.091 ps
     - 0.102 ps
     - 0.090 ps
   * - total (jitter_ps)
     - 1.307 ps
     - 1.775 ps
     - 1.152 ps

3. Loop gain after calibration
------------------------------

The pll bench logs Icp x Kvco / N for every N from 16 to 28 at the band,
lock point and pump code that the controller's replay picks, against the
design target of 2 pi x 4.5 MHz / 2.0 kOhm. The spread is -6.3 to +17.9%
at tt, +1.2 to +16.0% at ss and -17.0 to +9.2% at ff, so it exceeds the
+-15% aimed at (doc/notes/gain-spread.md, signoff/pending). Bandwidth and
phase margin are judged at these codes and hold at every corner of the
passive box: 3.62 to 5.30 MHz and 61.0 deg at tt, 4.11 to 6.02 MHz and
61.8 deg at ss, 3.88 to 5.68 MHz and 59.6 deg at ff (N = 28 for the
bandwidth, the worst N for the margin).
