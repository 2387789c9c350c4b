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

In the clean-clone run of commit 0e4ab49 the core_too_small fault did not make route_clean fail: with GAIN_TARGET at 643 the controller's logic changed, and its 85% core (density 0.92) routed clean within the six passes, so the faults check failed (doc/runtimes.rst, section 3). Single flow runs of that RTL (flow/run.tcl on copies of the tree with the patched floorplan, two threads each, run side by side) gave, after the six passes: 88% and 0.94, clean (2 violations after pass 3, none after pass 4); 89% and 0.95, clean (1, then none); 89.5% and 0.96, one violation left after pass 5, so route_violations = 1 (setup slack -0.045 ns at the slow corner). The fault now sets 89.5% and 0.96. Its margin is one violation, as the old setting's was four, so a later change of the RTL may clear it again; the faults check of the next clean-clone run shows whether it holds, and it has not been run on it yet.

## The fault is replaced by blockage rings

A margin of one violation cannot hold, so the core_too_small fault is replaced by the ring_blockage fault (tests/faults/ring_blockage.patch, `fails = "spec:route_clean"` as before). The patch sets PRE_DETAIL_ROUTE_TCL in flow/config.mk to a script that it adds, flow/ring_blockage.tcl, which lays two rings of routing obstruction on every routing layer in the 2 um core margin, from 0.5 to 0.8 um and from 1.2 to 1.5 um inside the die edge. The rings are laid just before detailed routing, so synthesis, placement, the clock tree and global routing are those of the design. The 60 signal ports sit on the die edge outside the rings, so the net of every port must cross them, and the router can only do that with a short to the obstruction. The rings are removed again, as every routing obstruction is, before the final DEF is written.

Fewer routing layers, the first approach tried, does not give a clear excess. With the signal and clock routing held to M2 to M4, and then to M2 and M3 (pins moved onto those layers, global routing allowed to end congested), the global router ended without overflow at 18% and 28% usage, and the detailed router cleared the core to 0 and 4 violations.

Single flow runs on copies of commit 1dadb62 (flow/run.tcl with nice -n 15, two threads, two runs side by side on a machine that was also running ngspice jobs) gave the counts below. The ring runs had one ring, from 0.5 to 1.5 um, and also skipped antenna repair after routing; that repair does nothing on this kit (it finds no diode cell, GRT-0246), so the patch leaves it as it is.

| Copy | Violations after each pass | route_violations | Flow wall time | Processor time |
|---|---|---|---|---|
| Design, no patch | 1161, 113, 65, 1, 0 | 0 | 1175 s | 1332 s |
| Routing on M2 to M4 | 1403, 123, 74, 5, 0 | 0 | 2039 s | 1275 s |
| Routing on M2 and M3 | 1540, 326, 278, 11, 4, 4 | 4 | 2095 s | 1528 s |
| One ring | 1220, 174, 127, 60, 60, 60 | 60 | 3933 s | 3640 s |
| One ring, GAIN_TARGET 600 | 1152, 206, 191, 65, 60, 60 | 60 | 2614 s | 1730 s |

GAIN_TARGET in rtl/pump_calibration.sv was changed from 643 to 600 in the last copy only, a change of the kind that cleared the old fault. Both ring runs left exactly one short on each of the 60 port nets (on M2 or M3, against the obstruction) and nothing else, and in both the flow bench's count of 5_route_drc.rpt agreed with the router's last count in its log. The count follows the port list, not the logic, so a change of the RTL that keeps the ports keeps it.

The first ring run shows a hazard in the time. With 100 violations or fewer standing, the router leaves its optimization passes for tiles passes, and after a tiles pass that changes nothing it runs a stubborn-tiles pass. In that run the design's own violations were gone after pass 3, pass 4 changed nothing, and pass 5 was a stubborn-tiles pass of 22 minutes (31 minutes of processor time, 4.4 GB), which put the run beyond the flow bench's 60 minutes. In the GAIN_TARGET 600 run pass 4 still cleared five violations, so pass 5 was a guides-tiles pass of 69 s. The patch therefore lays two rings, which should leave two shorts on each port net, 120 in all, and keep the router in its optimization passes. Such a pass took about 2 minutes of processor time at pass 3 of both ring runs. The two-ring patch was then run once through the flow on a copy of commit bfab20f with the patch applied (flow/run.tcl, two threads, beside the whole-transistor runs and two loop bench runs): 1280, 234, 187, 120, 120 and 120 violations after the six passes, so route_violations = 120, every pass an optimization pass. The flow took 922 s of wall time and 1576 s of processor time, and the bench's count of 5_route_drc.rpt agreed with the router's log. Slack and cells were those of the design (setup 0.2119 ns, hold 0.0175 ns, 6,889 cells). The faults check of the clean-clone run in doc/runtimes.rst is its second run.

## The rings are laid before global routing

The ring fault's copy still ran the whole detailed route, and in the two-core clean-clone run of commit da4a5af it took 946 processor-seconds of the faults check's 1999 (doc/runtimes.rst, section 1.1). The patch now sets PRE_GLOBAL_ROUTE_TCL in place of PRE_DETAIL_ROUTE_TCL, so the same two rings are in place when the global router runs, and it no longer changes the router's passes. Every port net must still cross both rings, so the global router cannot clear its overflow. It stops the stock flow with GRT-0116 and writes its congested cells to the congestion report (reports/.../congestion.rpt) before any detailed route exists.

flow/run.tcl reads that case as a result, not as a broken run. When the global routing log holds the GRT-0116 error, the bench counts the congested cells in the router's report, prints that count as route_violations and exits without slack or route_zero_pass, so setup_slack, hold_slack and route_settled get no value. An empty report, or a log without the router's final overflow table or with zero total overflow, fails the bench. A flow that stops for any other reason fails as before. The clean design never reaches this branch, because its global route ends without overflow and its flow runs to the end.

tests/test_flow.py checks the reader on a log and a report cut from the fault's global route (five cells, three horizontal and two vertical), on broken copies of both, and on a flow that stopped with another error. Three deliberate patches (tests/faults/congestion_*.patch), applied to copies of flow/ by the same file, make the tests that guard them fail: counting horizontal cells only, taking any line that names GRT-0116 for the stop, and reading an empty report as no congestion.

The patched copy was run with `/usr/bin/time -v taskset -c 4 signoff sim signoff/pll.toml flow --corner tt` on a copy of the tree with the new flow/run.tcl and tests/faults/ring_blockage.patch applied, on one core. The results are given in the following table.

| Figure | Value |
|---|---|
| Global route overflow, M2 / M3 / M4 / M5 | 46 / 37 / 19 / 18, total 120 |
| Congested cells in the report (horizontal, vertical) | 117 (64, 53) |
| route_violations | 117, against a limit of 0 |
| Global routing step (pin access and route) | 93 s processor time, 1 min 47 s wall |
| Whole bench | 184 s processor time (175.8 s user, 8.3 s system), 3 min 32 s wall |

The clean flow was run with the same command on the tree with the new flow/run.tcl (no patch), on the same core, starting after the copy had ended. Its global route ended with no overflow on any layer (27.3% of M2 and 22.2% of M3 used), the router left 977, 101, 40 and 0 violations after passes 0 to 3, and all four flow rows were met: route_violations = 0, route_zero_pass = 3, setup slack 0.0945 ns and hold slack 0.0180 ns. It took 811 s of processor time (775.4 s user, 35.7 s system) and 13 min 49 s of wall time.

A global-route stop at the rings' overflow was first tried by hand on the clean flow's clock-tree database (make up to cts, then the grt step with the ring script as PRE_GLOBAL_ROUTE_TCL): 120 overflow, GRT-0116, 90.6 s of processor time for the step.
