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
ff, 120 + 170 x R x C scale reference cycles), so that both are
judged over the same last 100 reference cycles
(doc/notes/ss-settling-tail.md). A first-edge pass of the same deck
from the preset,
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
one ngspice thread each, in one tree, so a record that ended after
another names the commit with uncommitted changes: those changes were
the records already written, and the circuits and scripts were those of
the commit.

.. include:: loop_full/tt.rst

.. include:: loop_full/ss.rst

.. include:: loop_full/ff.rst

Reading the records
-------------------

Each record compares the whole-transistor run with the settling run
from cycle 2, through the acquisition, and from cycle 50. The largest
difference from cycle 2 is the acquisition's own, where the transistor
ring and divider add to the first errors after the preset, and the
largest from cycle 50 shows how closely the two runs draw together once
the loop is near lock. The whole-transistor loop settles a few
millivolts above the curve's lock point, because the core runs a
fraction of a percent slow there, as the loop bench's lock-point pass
also reads. Earlier records, of commit 1dadb62 and of the fourth design
review's runs of commit 5b6f4aa, are in this file's history.

The plot shows the tt run against its settling run.

.. image:: plots/lock_transient.png
   :width: 80%
