# The core-too-small fault stopped the flow instead of failing route_clean

The first core_too_small patch set CORE_UTILIZATION to 90 and PLACE_DENSITY to 0.95. In the clean-clone run of commit 9cdd980 (.ci/run) the flow stopped in its global-routing step, where the timing repair after routing could not legalise its new buffers ([ERROR DPL-0036] Detailed placement failed). The flow bench then failed with that message and printed no route_violations, and signoff does not count a row that gives no value as a fault caught, so the faults check failed.

Cause: the detailed router clears a crowded core if it is given enough passes, and a core small enough to defeat it cannot be placed. Single flow runs of the controller (flow/run.tcl, two threads, the stock limit of 64 router passes) gave these violation counts after each pass:

| Utilisation | Density | Violations after each pass | Result |
|---|---|---|---|
| 50% | 0.60 | 1267, 139, 78, 0 | clean (the design) |
| 80% | 0.90 | 1447, 246, 217, 1, 0 | clean |
| 85% | 0.92 | 1495, 269, 190, 6, 4, 4, 0 | clean |
| 88% | 0.94 | 1684, 324, 347, 8, 0 | clean |
| 89% | 0.95 | 2125, 479, 455, 12, 8, 8, 0 | clean, setup slack -0.021 ns |
| 89.5% | 0.96 | 2383, 425, 427, 8, 0 | clean, setup slack -0.878 ns |
| 88% | 0.99 | none | stopped, DPL-0036 after global routing |
| 90% | 0.95 | none | stopped, DPL-0036 after global routing |
| 97% | 0.99 | none | stopped, GPL-0301 (utilisation 107%) |

The counts do not fall in order of utilisation, so no shrink could be chosen that the router fails with 64 passes.

Fix: the flow now stops the router after six passes, 0 to 5 (DETAILED_ROUTE_END_ITERATION = 5; a first try at 6 ran seven passes, because the router's last pass is that number), which also bounds the time that an unroutable core costs CI. The design's core is clean after four passes. The fault sets 85% and 0.92, which leaves 4 violations after the sixth pass. The design has two passes to spare, so a change of the RTL that needs more than six will fail route_clean.

## The fault stopped failing with the 643 target

In the clean-clone run of commit 0e4ab49 the core_too_small fault did not make route_clean fail: with GAIN_TARGET at 643 the controller's logic changed, and its 85% core (density 0.92) routed clean within the six passes, so the faults check failed (doc/runtimes.rst, section 1). Single flow runs of that RTL (flow/run.tcl on copies of the tree with the patched floorplan, two threads each, run side by side) gave, after the six passes: 88% and 0.94, clean (2 violations after pass 3, none after pass 4); 89% and 0.95, clean (1, then none); 89.5% and 0.96, one violation left after pass 5, so route_violations = 1 (setup slack -0.045 ns at the slow corner). The fault now sets 89.5% and 0.96. Its margin is one violation, as the old setting's was four, so a later change of the RTL may clear it again; the faults check of the next clean-clone run shows whether it holds, and it has not been run on it yet.
