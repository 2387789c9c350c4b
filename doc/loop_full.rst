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

The tt record below is of `make loop-full CORNER=tt` on commit 3df99e9
(the design of this issue's calibration; the later commits changed
benches, measurement and the model, not the circuits or the
calibration's codes), run in a copy of the tree from 19:27 UTC beside
the ss and ff runs and, for its last 50 minutes, a CI run, so its
13373 s of wall time are longer than the 9902 s of the earlier run on
commit 8abc5c1 alone. The script stopped at its comparison step on a
key that it could not parse (fixed since); its record was then written
by the same script's record step, run on that run's waves. From the
50th cycle on, the whole-transistor run lies within 3.61 ps of the
settling run, at most at cycle 53; it ends 2.5 ps from it.

.. image:: plots/lock_transient.png
   :width: 80%

.. include:: loop_full/tt.rst

Corners ss and ff
-----------------

Not recorded on this design. The three runs of commit 3df99e9 ran side
by side, one ngspice thread each, from 19:27 UTC. The ss run was ended
by the kernel's out-of-memory killer after about 190 processor-minutes:
each whole-transistor run holds about 8 GB of waveform (ngspice keeps
every node of the deck, though the run writes six vectors), and the
clean-clone CI run had started beside them on the machine's 24 GiB. The
ff run was then stopped by hand after about 202 processor-minutes, so
that the tt run and the CI run kept their memory. Both stand in
signoff/pending (loop_full_ss, loop_full_ff). bench/loop_lock.sp now
saves only the vectors that it writes: the tt lock-point pass deck of a
loop bench run, rerun by hand with that .save, gave the same first-edge
figures to every printed digit and peaked at 21 MB.
