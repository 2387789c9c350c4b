Whole-transistor lock
=====================

`make loop-full CORNER=c` runs the synthesizer with every block in
transistors (PFD, pump, filter, bias, ring, output buffer and divider)
at N = 28 for 1.2 us at a 2 ps step, from the preset that the
calibration replay picks, with the first fb edge late. Beside it runs
the loop bench's settling run, on which the lock rows of every corner
rest (transistor PFD, pump, filter and bias; phase-domain oscillator
and divider on the corner's oscillator curve), and the two fb - ref
errors are read cycle by cycle from the 50th reference cycle. Each
corner's record below is written by scripts/loop_full.tcl from its own
run; a corner without a file has not been run on this design.

The run is too long for CI (about three hours on one thread), so its
figures are schematic figures of the runs named in each record, not of
the CI run.

.. include:: loop_full/tt.rst

.. include:: loop_full/ss.rst

.. include:: loop_full/ff.rst
