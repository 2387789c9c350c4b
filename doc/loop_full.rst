.. ======================================================================
.. loop_full.rst : whole-transistor lock at tt, ss and ff
.. ======================================================================

Whole-transistor lock
=====================

`make loop-full CORNER=c` runs the synthesizer with every block in
transistors (PFD, pump, filter, bias, ring, output buffer and divider)
at N = 28 for 1.2 us at a 2 ps step, from the preset that the one
calibration picks. A first-edge pass of the same deck from the preset,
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

The plot shows the tt run against its settling run.

.. image:: plots/lock_transient.png
   :width: 80%
