.. ======================================================================
.. loop_full.rst : whole-transistor lock at tt, ss and ff
.. ======================================================================

Whole-transistor lock
=====================

`make loop-full CORNER=c` runs the synthesizer with every block in
transistors (PFD, pump, filter, bias, ring, output buffer and divider)
at N = 28 at a 2 ps step, from the preset that the one calibration
picks, for as long as the loop bench's settling run waits before its
phase step at the corner (about 1.16, 1.46 and 0.92 us at tt, ss and
ff, 120 + 170 x R x C scale reference cycles; earlier records ran
1.2 us), so that
both are judged over the same last 100 reference cycles
(doc/notes/ss-settling-tail.md). A first-edge pass of the same deck from the preset,
with the reference held, gives the first fb edge and the reference
driver's delay, and the reference is placed so that fb reaches the PFD
200 ps after it, as in the settling run. Beside it runs the loop bench's
settling run, on which the lock rows of every corner rest (transistor
PFD, pump, filter and bias, with a phase-domain oscillator and divider
on the corner's oscillator curve). The two fb - ref errors are read
cycle by cycle from cycle 2, through the acquisition, and the largest
difference from cycle 50 is given beside it.

Each record below is written by scripts/loop_full.tcl from its own run
and names its commit. A run that fails writes its record as failed,
with the reason. The runs are too long for CI (about three hours each
on one thread), so their figures come from the schematic runs named in
the records, not from the CI run. The three corners ran side by side,
one ngspice thread each.

.. include:: loop_full/tt.rst

.. include:: loop_full/ss.rst

.. include:: loop_full/ff.rst

Against the review's runs
-------------------------

The fourth design review ran make loop-full at ss and ff on commit
5b6f4aa, where the reference was placed at 3.8 ns with vctrl at the
preset, so fb started about +445 ps late against the settling run's
+200 ps, and the comparison started at cycle 50. Those runs locked at
the same codes as the records above (band 7, preset 3, code 4 at ss;
band 3, preset 3, code 2 at ff), with final errors of -10.73 and
+7.13 ps and vctrl 0.34094 and 0.38112 V, the same to the printed digit
as the records above in vctrl and within 0.8 ps in the final error.
Read from cycle 2 they differed from the settling run by 275 and 258 ps,
most of it the two starts. With one start the largest difference from
cycle 2 is the acquisition's own (the records' largest_difference_ps,
at cycle 14 at ss and cycle 23 at ff). From cycle 50 the records read
4.83 ps at ss, against the review's 18.97 ps, and 28.93 ps at ff,
against its 25.65 ps, because the loop is still acquiring at cycle 50
at ff and the two starts left it at other points of that acquisition. At every
corner the largest difference from cycle 50 falls at cycle 50 itself,
so the two runs draw together from there on. The whole-transistor
loop settles a few millivolts above the curve's lock point (the core
runs 0.2 to 0.4% slow there, as the loop bench's lock-point pass also
reads), and its first errors differ from the settling run's by what the
transistor ring and divider add in the first cycles after the preset.

The plot shows the tt run against its settling run.

.. image:: plots/lock_transient.png
   :width: 80%
