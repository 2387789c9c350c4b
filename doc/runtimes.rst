.. ======================================================================
.. runtimes.rst : simulator speed and sign-off run times
.. ======================================================================

Run times
=========

1. Simulator speed
------------------

The figures below come from the full sign-off run of commit c96a637 plus
the pending list, on 8 cores with every bench running at once, one
ngspice thread a run. The kit's models limit the step to 1 to 2 ps in
transistor decks and 5 ps in the settling run (doc/notes/kit-step-limit.md),
so the step count, not the analysis, sets the time.

.. list-table::
   :header-rows: 1

   * - Run
     - FinFETs
     - Steps
     - Wall time
     - Time a step
   * - osc bench at tt, 42 transients (ring, buffer, prescaler)
     - 361
     - 67,935
     - 171 s
     - 2.5 ms
   * - div bench at ss, one transient (divider and driver)
     - 514
     - 68,009
     - 269 s
     - 4.0 ms
   * - settling run at tt, 3 us (bias, PFD, pump, filter, drivers)
     - 206
     - 609,006
     - about 640 s
     - 1.05 ms
   * - transistor loop run at tt, 51 ns (whole core)
     - 803
     - 27,172
     - 298 s
     - 11 ms

2. Sign-off run
---------------

Each bench runs once a corner, and the doubled-wire stretch rows add a
point at wire_scale 2. The table gives the wall time of each run folder
of the same sign-off run.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - wire_scale 2 (tt, ss, ff)
   * - osc
     - 171 s
     - 256 s
     - 131 s
     - 218, 339, 177 s
   * - div
     - 334 s
     - 269 s
     - 326 s
     - 298, 275, 316 s
   * - pll
     - 57 s
     - 61 s
     - 57 s
     - 67, 55, 58 s
   * - loop
     - 1149 s
     - 1875 s
     - 1105 s
     - 1125 s (tt only)

The spec check took 1990 s in all, and the band bank fault reruns the
osc bench at three corners in about 6 minutes, so a whole sign-off run
takes about 40 minutes on 8 cores. The whole of .ci/run on a fresh
clone of commit 7bcfacd (pip install, pytest, signoff run) took 34.5
minutes on the same machine and ended SIGNOFF OPEN. The loop bench at ss is the longest
run, because its four transistor runs shared the machine with the other
benches. The whole-transistor settling run (make loop-full) has not been
run yet. At 11 ms a step and the 1.9 ps mean step of the transistor
runs, 1 us of it would take about 1.6 hours.
