# The detailed router settles at pass 3, the row's limit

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

Cause: the route came out of pass 2 with about 40 violations, which the guides-tiles pass did not always clear, and the P and S crossing (design review, case 46) moved the placement enough to tip it. Section 5 gives where the violations lie. Fix: none yet (section 6).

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

The fault was run again on a clone of commit 0129d6d with the patch applied, with `/usr/bin/time -v taskset -c 5,6 signoff sim signoff/pll.toml flow --corner tt`. It gave 1,095, 220, 176 and 124 violations after passes 0 to 3, so route_violations = 124 and route_clean fails by 124. Of the 124, 120 are shorts of a port net against the obstruction (83 on M3, 37 on M2), and 4 are end-of-line violations on M4. Slack was 0.0942 ns (setup) and 0.0178 ns (hold), and the copy printed no route_zero_pass. It took 1,271 s of processor time (1,204.2 s user, 67.1 s system) and 12 min 41 s of wall time, of which the flow took 760 s.

The fault's rings are now laid before global routing, which stops the copy's flow with overflow before any detailed route, so the copy no longer stops its router after pass 3 and costs about 184 processor-seconds (doc/notes/core-too-small-fault.md, last section).

## 4. Met after the band search's change

In the two-core clean-clone run of commit c7a8678 the flow bench read route_zero_pass = 3: 977, 101, 40 and 0 violations after passes 0 to 3, with setup slack 0.0945 ns and hold slack 0.0180 ns. That commit's only change to the logic is the band search's count target, 256 to 269 (rtl/band_search.sv, doc/notes/range-after-calibration.md). The synthesized netlist changed with the constant, and the detailed router then cleared its violations two passes earlier. No change of the flow has brought the route clean sooner (sections 5 and 6), and the row is met at its limit, so a later change of the logic can miss it again; the route_settled row left signoff/pending because a met row must leave it.

The same figures came back in run R0 of section 5, made on commit 0129d6d, whose logic is that of c7a8678: 977, 101, 40 and 0 violations, setup slack 0.0945 ns and hold slack 0.0180 ns.

## 5. Where the violations lie

The figures of this section come from run R0, the stock flow on commit 0129d6d with the project's settings, and from the routed layout it made. The run was made outside the sign-off command, so that the router could write a report after every pass:

    DETAILED_ROUTE_ARGS="-droute_end_iter 5 -verbose 1 -drc_report_iter_step 1" \
        /usr/bin/time -v taskset -c 5,6 make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk \
        PROJECT_ROOT=$PWD WORK_HOME=WORK NUM_CORES=2
    tclsh flow/run.tcl --read WORK

DETAILED_ROUTE_ARGS holds the flow's own router arguments with the per-pass report added, so the route is the one that the flow bench makes. The router writes no report after pass 0, so pass 0 is known by layer only, from the table in its log.

No spot is congested. The global route has no overflow on any layer and uses 27.3% of M2, 22.2% of M3, 2.2% of M4 and 1.3% of M5. Placement density in the 4 um bins that lie wholly inside the core is between 0.41 and 0.58, with no bin far above the rest. The P and S crossing's 32 cells (16 flops, each with its tie cell) are placed in the lower left corner of the core (x from 2.2 to 5.9 um, y from 2.2 to 8.0 um), beside the p and s ports on the left edge. Twelve of them are in one of the two densest bins (0.58).

The router's violations are spread over the whole core, on M2 above all, and sit where the long branches of high-fanout nets pass the pins of flops and wide gates. The following table gives them after each pass.

| After pass | Violations | M1 | M2 | M3 | Other | Within 2 um of a crossing cell | On a net of 10 or more pins |
|---|---|---|---|---|---|---|---|
| 0 | 977 | 73 | 682 | 192 | 30 | not reported | not reported |
| 1 | 101 | 11 | 67 | 22 | 1 | 0 | 74 |
| 2 | 40 | 2 | 25 | 13 | 0 | 0 | 29 |

On M2 the types are end-of-line keep-out (309 after pass 0), rechecks left over by the workers (222), shorts (81), end-of-line spacing (49) and metal spacing (21). After pass 1 the violations fall 38, 22, 17 and 24 in the core's lower left, upper left, lower right and upper right quarters. Only 193 of the 4,547 signal nets have 10 or more pins, yet 74 of the 101 violations after pass 1 touch one of them. Those touched most are buffered reset nets to the flops' RESETN and SETN pins (47 and 59 pins) and inputs shared by rows of wide gates (21 and 35 pins). The cells under the violations after pass 1 are mostly DFFASRHQNx1 (24 violations), the kit's only flop with asynchronous set and reset, used for all 517 of the controller's flops, and wide gates: every one of the 4 OA33x2, 9 of the 29 OA222x2 and 8 of the 31 AO221x1.

The crossing therefore did not make a congested spot. It added 16 flops, 16 tie cells and their nets to a route that pass 2 leaves with a few tens of scattered violations, and so moved the placement, and with it the count that the guides-tiles pass 3 must clear.

## 6. Attempts at relief

Each attempt changed only flow/config.mk (and flow/fastroute.tcl in C to E) in a copy of commit 0129d6d, and was run as R0 was, on cores 5 and 6. Slack comes from the routed layout with OpenRCX parasitics, the counts from the detailed router, and processor time from /usr/bin/time -v over the whole flow. In E and F the cells were kept out of synthesis with `override export DONT_USE_CELLS`, because the platform's configuration sets that list after the design's and would otherwise replace it. The attempts are given in the following table.

| Run | Change from the project's settings | Violations after each pass | route_zero_pass | Setup slack (ns) | Hold slack (ns) | Processor time (s) |
|---|---|---|---|---|---|---|
| R0 | none | 977, 101, 40, 0 | 3 | 0.0945 | 0.0180 | 1,058 |
| A | CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1 | 944, 72, 25, 0 | 3 | 0.0873 | 0.0177 | 1,021 |
| B | CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2 | 1,056, 70, 54, 0 | 3 | 0.0967 | 0.0180 | 1,086 |
| C | M2 and M3 global routing capacity adjusted by 0.6 in place of 0.25 | 883, 65, 18, 19, 0 | 4 | 0.0961 | 0.0176 | 1,053 |
| D | C, with CORE_UTILIZATION = 40 and PLACE_DENSITY = 0.50 | 876, 52, 14, 4, 4, 0 | 5 | 0.0942 | 0.0177 | 1,008 |
| E | D, with OA33x2, OA222x2, AO222x2 and AO221x1 kept out of synthesis | 695, 61, 29, 5, 0 | 4 | 0.0964 | 0.0181 | 933 |
| F | E, with the stock capacity adjustment | 970, 50, 39, 0 | 3 | 0.0959 | 0.0181 | 1,042 |

Padding the cells (A and B) spreads them along the rows but leaves the pins of each cell as close as before, and B ended pass 2 worse than R0. The capacity adjustment (C) moved wire from M2 and M3 to M4 and M5 (global demand on M4 from 746 to 2,809 and on M5 from 412 to 2,064) and cut the count after pass 2 to 18, but pass 3 then left 19. The larger core (D, 1,278 um2 in place of 1,020 um2) cut it to 14, and pass 3 left 4 on the full adders (FAx1). Keeping the wide gates out of synthesis as well (E) cut pass 0 to 695 and the processor time by 12%, at 49 more cells, but pass 2 left 29. The same netlist and core with the stock adjustment (F) left 970 after pass 0 and 39 after pass 2, and pass 3 cleared them. Slack stayed within 0.008 ns of R0's in every attempt.

No attempt brought the route clean after pass 2. Pass 2 ended with 14 to 54 violations in every run, and pass 3 cleared them in the four runs that kept the stock capacity adjustment and in none of the three that raised it. The flow's settings are therefore unchanged, route_settled stays met at its limit, and the next change of the logic can miss it. A netlist with fewer flops on asynchronous set and reset (every DFFASRHQNx1 carries a tie cell and two reset pins) was not tried.
