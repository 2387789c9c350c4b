# Reference spur read while the loop was still settling

Found in the third design review (case 24) and measured again on the pll bench runs of commit 3df99e9 at tt, ss and ff (schematic, copies of the tree): the spur run started at the lock point with zero phase error, ran 16 reference cycles and read the last 8. Over those 8 cycles the fb - ref error still moved by +0.014 ps a cycle at tt, -0.355 at ss and +0.421 at ff, reaching +0.48, -10.9 and +8.2 ps at the run's end: the loop was walking towards its static phase error with the filter zero's R x C1 (about 180 ns), so the ripple read was that of a loop in motion.

Cause: the static phase error is not zero. Aligned edges leave a net charge on the filter each cycle (on-time mismatch of up and down, switch charge and leakage), and the loop holds the error at which the extra pulse width cancels it.

Fix: the pump fit's PFD run (bench/pump_fit.sp) now runs to 8.5 ns and writes the pump's output current, and measure.pumpfit integrates it over the whole reference cycle from 4 to 8 ns: the charge that aligned edges leave, and from it the static error, -Q / I (up current for a negative charge, down for a positive one). Rerun by hand on the three corners' pump-fit decks of that run: +0.32 ps at tt (-0.028 fC a cycle), -10.52 ps at ss (+0.679 fC) and +8.89 ps at ff (-0.476 fC), where the spur runs were heading. The pll bench runs the pump fit first and starts the spur run at that error (phase0 = -error x fref), prints the drift of the error over the read window (spur_drift_ps_per_cycle, from measure.spur) and fails above 0.1 ps a cycle. A start three R x C1 long (about 0.5 to 0.8 us a corner and wire scale) was the other way and was not taken for its processor time.

## Second failure: a first-order start at ff

Found on the pll bench run at ff of the ring with the rising source (doc/notes/range-after-calibration.md, schematic, a copy of the tree at commit 984268a). The band search now aims 5% high, and the N = 28 lock point at ff moved down to the log middle of its band. The pump fit there predicted a static error of +12.2 ps (-0.517 fC a cycle). The spur run started there, and over the last 8 of its 16 cycles the error moved by -0.18 ps a cycle, so the bench failed as it should. A 40-cycle run of the same deck, by hand in plain ngspice, settled by about cycle 24 to a steady three-cycle pattern of 9.8, 8.5 and 7.9 ps, a mean of about 8.7 ps. The first-order prediction, -Q / I from aligned edges, was 3.5 ps off.

Cause: the charge that aligned edges leave is not linear in the error at this operating point, so a prediction from aligned edges alone lands a few picoseconds from where the loop stays.

Fix: the spur run is 32 cycles long and the last 8 are read, past the settling seen at ff. It costs about 27 processor-seconds more at each corner and wire scale. A better prediction (a second PFD run at the first prediction, and a secant) was not built. The pump issue redoes the pump's static error with the dump-node follower.
