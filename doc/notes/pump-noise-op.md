# Noise analysis of the pump finds no operating point

The pump fit run (bench/pump_fit.sp) stopped in its noise analysis with "Too many iterations without convergence", although an op analysis with the same switch settings converged just before it.

Cause: not found. The noise analysis's input source (Vlock) had no AC value, and ngspice warned about it. With `ac 1` on that source the analysis starts gmin stepping and converges.

Fix: Vlock carries `ac 1`. The spectrum is then read with `setplot previous`, because ngspice numbers its plots across analyses, so the spectrum is not always named noise1.
