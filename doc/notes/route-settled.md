# The route is clean only after the router's last pass

The controller is taken through the stock ASAP7 flow by the flow bench (flow/run.tcl), which stops the detailed router after six passes, 0 to 5. The route_clean row needs no violation after the last pass, and the route_settled row needs the route to be clean after pass 3 at the latest, so that two passes are left for the next change of the RTL (design review, case 46).

## 1. The settling pass

The flow bench prints route_zero_pass, the pass after which the router's violations first reach zero. flow/route_log.tcl reads it from the router's log (5_2_route.log), in which every pass begins with a start line (DRT-0195, for example `Start 3rd guides tiles iteration.`) and ends with its count (DRT-0199, `Number of violations = 1.`). The bench prints no route_zero_pass, and a comment line with the reason, in the cases below, so the route_settled row fails for want of a value:

- the count never reaches zero,
- a count follows no start line, or a pass gives no count,
- the passes are not numbered 0, 1, 2 and so on in order, as in a log that holds two router runs.

tests/test_flow.py checks the reader on four logs in tests/cases/. route_pass5.log is cut from the clean run of section 2. route_pass3.log carries the counts of the RTL before the P and S crossing, route_never_zero.log those of the two-ring fault run of commit bfab20f, and route_no_passes.log is route_pass5.log without its start lines.

The checks were seen to fail on broken copies of the tree (by hand, `python3 -m pytest -q tests/test_flow.py` in each copy), as the following table shows.

| Break in the copy | Tests failed |
|---|---|
| zero_pass returns the last pass, zero or not | 2 of 28 |
| a count with no start line is taken as the next pass | 2 of 28 |
| run.tcl prints route_zero_pass = 0 when the reader gives none | 2 of 28 |
| only optimization passes are read, not tiles passes | 3 of 28 |
| passes out of order are accepted | 3 of 28 |
| a pass with no count is accepted | 1 of 28 |

## 2. The route settles at pass 5

The clean flow was run with `/usr/bin/time -v taskset -c 2,3 signoff sim signoff/pll.toml flow --corner tt` on commit 1a9334f. Its figures are given in the following table. Slack comes from the routed layout with OpenRCX parasitics, and the counts from the detailed router.

| Figure | Value |
|---|---|
| Violations after passes 0 to 5 | 983, 98, 43, 1, 1, 0 |
| route_violations | 0 |
| route_zero_pass | 5 |
| setup_slack_ns (slow corner) | 0.1027 |
| hold_slack_ns (fast corner) | 0.0173 |
| Cells | 4,528 (567.8 um2) |
| Processor time | 1,126 s (1,054.8 s user, 71.6 s system), 11 min 6 s of wall time |

route_settled therefore fails, as case 46 found. Pass 3 is a guides-tiles pass that leaves one metal spacing violation on M1, pass 4 changes nothing, and pass 5 is a stubborn-tiles pass that clears it. Before the P and S crossing (commit f6e47b2) the route was clean after pass 3 (1,007, 67, 33, 0).

Cause: congestion that came with the P and S crossing (design review, case 46). Where it lies was not looked into here. Fix: not made here. The congestion is to be relieved by a later change of the RTL, and until then route_settled is missed. The flow's settings are unchanged.

## 3. Cost of the ring_blockage fault

The ring_blockage fault lays two rings of routing obstruction in the core margin before detailed routing, so every one of the 60 port nets is left with two shorts (tests/faults/ring_blockage.patch, doc/notes/core-too-small-fault.md). signoff reruns the whole flow on the patched copy. The patch now also stops the copy's router after pass 3 (DETAILED_ROUTE_END_ITERATION = 3 in the copy), because the rings' shorts are never cleared and by pass 3 the design's own route is within a violation of clean. The design's flow keeps its six passes.

The patched copy was run with the same command in a copy of the tree committed as 8e6aec2, with `patch -p1 < tests/faults/ring_blockage.patch` applied. It gave 1,098, 222, 179 and 120 violations after passes 0 to 3, so route_violations = 120 and route_clean fails. All 120 are shorts of a port net against the obstruction (97 on M3, 23 on M2). Slack was that of the design (setup 0.1028 ns, hold 0.0173 ns), and the copy printed no route_zero_pass. It took 1,118 s of processor time (1,060.7 s user, 56.9 s system) and 11 min 1 s of wall time, against 1,269 s for the copy with six passes in the clean-clone run of commit 9779834 and 1,441 s in that of 62ac4fc.

That is about the flow's own cost, not half of it. The following table gives the processor time of each step in the two runs, read from the flow's step logs.

| Step | Clean flow (s) | Fault copy (s) |
|---|---|---|
| Synthesis | 18 | 13 |
| Floorplan | 23 | 20 |
| Placement | 68 | 62 |
| Clock tree | 27 | 20 |
| Global route (88 s of it pin access) | 119 | 98 |
| Detailed route | 813 | 850 |
| Fill, GDS and final report | 32 | 30 |
| Sum of the steps | 1,101 | 1,094 |

In the clean run the detailed route spent 74 s on pin access and 232, 242, 101 and 29 s on passes 0 to 3; passes 4 and 5 took 118 s. In the fault copy passes 0 to 3 took 258, 250, 142 and 109 s. Half of the flow's processor time is 563 s. The steps before detailed routing, its pin access, its pass 0 and the steps after it come to 593 s in the clean run, and signoff and make add about 25 s. A copy that routes the whole controller therefore cannot reach half, even if its router stopped after pass 0, where the design's own 983 violations would decide the row in place of the rings. No copy that routes less than the whole controller has been tried.

## 4. Met after the band search's change

In the two-core clean-clone run of commit c7a8678 the flow bench read route_zero_pass = 3: 977, 101, 40 and 0 violations after passes 0 to 3, with setup slack 0.0945 ns and hold slack 0.0180 ns. That commit's only change to the logic is the band search's count target, 256 to 269 (rtl/band_search.sv, doc/notes/range-after-calibration.md). The synthesized netlist changed with the constant, and the detailed router then cleared its violations two passes earlier. No design of this note relieved the congestion near the P and S crossing, and the row is met at its limit, so a later change of the logic can miss it again; the route_settled row left signoff/pending because a met row must leave it.
