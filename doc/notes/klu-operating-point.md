# KLU operating point fails 10 mV below the N = 28 lock point at ff

## 1. Failure

With the ring's switches at 122 fins (commit f951cc1), the loop bench at ff in a whole sign-off run ended with "side_28_lo: Timestep too small; initial timepoint: trouble with node iref". The run is the core on transistors at vctrl 10 mV below the N = 28 lock point (0.287480 V, band 4, pump code 0), one of the runs that read the ring's gain about the lock point. Dynamic gmin stepping, true gmin stepping and source stepping all failed, after KLU had reported singular matrices at nodes of the divider's counters and the pump's sources. Every other transistor run of the bench, the lock-point runs at N = 27 and 28 among them, converged.

## 2. Cause

The same deck run by hand (plain ngspice, one thread) failed the same way on KLU. Without `.options klu` its operating point converged by dynamic gmin stepping, and on KLU with vlock at 0.287000 V in place of 0.287480 V it converged too. The circuit has its operating point there; KLU's factorisation loses it on this deck at this one bias.

## 3. Fix

deck::pool runs a deck once more without `.options klu` when its log shows an operating point that failed at the initial timepoint, keeps the first log beside it as NAME.klu.log, and prints a comment line that names the run. A deck that fails again, or fails later in its transient, fails the bench as before. The runs of this deck gave the same count_ok, sign_ok and power figures on both solvers (doc/notes/ci-processor-time.md, attempt 8), so the second run reads the same circuit. tests/test_deck_pool.py holds the second run and the failures that must still fail, with a stand-in for ngspice.
