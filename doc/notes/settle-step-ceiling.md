# Settling deck stops above a 5 ps step

## 1. Failure

The settling deck (bench/loop_settle.sp, the loop bench's settling run and the pll bench's spur run) runs 1.1 to 1.6 us at a 5 ps maximum step, several hundred processor-seconds a corner. With the maximum step raised to 10 ps it stopped at 2.31 ns, and with 20 ps at 20 ps, both on "timestep too small" at node iref, with Sparse and with KLU (fifth design review).

## 2. Cause

Every figure below comes from hand runs of the settling deck at tt, composed by scripts/loop_common.tcl (prepare_settle) from the tt folder of `signoff sim signoff/pll.toml pll --corner tt` on commit 9db3a29 (schematic, N = 28 in band 5, preset 5, pump code 8), run in plain ngspice with one thread on a core of its own, and at ff from the ff folder of the same command on this branch. The runs that take a block out, and those with gear, xmu and itl4, used the deck with its own default oscillator table and preset code 3 at tt, where fb drifts late and the first PFD reset comes at 2.7 ns.

Two things stop the run, and the second sets the step.

The start. The reference source is a sine through tanh, started half a cycle before its first rising edge, so at t = 0 it sits exactly at vdd/2 and falls to 0 V within about 20 ps. fb starts 200 ps late, high, and falls at 200 ps; in the spur run it starts within a picosecond of its edge, near vdd/2. The operating point therefore has both clock drivers at their switching point, and the first steps swing them. At 20 ps the first step lands on that edge and the run stops at 20.5 ps. Holding both sources low over the first nanosecond (the source value is unchanged after it) moves the stop at 20 ps to 2.02 ns, the first reference edge.

A step that fails to converge is never recovered. At 5 ps the full tt run rejects no time point (0 of 266,009). At 10 ps the first failure comes at the first PFD reset (fb edge at 2.2 ns); ngspice then cuts the step by eight 14 times, down to about 1e-23 s, and aborts, and on the deck with the default table the last of those points took 1,414 Newton iterations. The same happens with itl4 = 40 and 100. On the deck with the default table and the start held low, gear (orders 1 and 2) and a damped trapezoidal rule (xmu = 0.3 and 0.1) stop earlier at 10 ps, between 2.0 and 2.6 ns, than the trapezoidal rule, at 7.3 ns. With the PFD replaced by ideal sources the deck runs at 20 ps; without the pump it still stops, at node ref_in. The node that ngspice names is the last one to miss convergence, not the cause.

The step is held at the ceiling through every edge, because the truncation-error check does not act on nodes of a few femtofarads: with chgtol at its default of 1e-14 C the charge tolerance is about 1 uA at a 10 ps step. With chgtol = 1e-18 C and trtol = 3 the deck ran 20 ns at a 20 ps ceiling, with steps near 1 ps at the edges and 20 ps between them, but took 10.7 processor-seconds against 8.8 at 5 ps, with 907 of 3,663 time points rejected. chgtol alone (1e-16 to 1e-19 C) and breakpoints 100 ps ahead of each reference edge did not stop the aborts.

## 3. Ceiling against the corners

The table gives the 50 ns and 100 ns hand runs (tt 50 ns, ff 100 ns; user seconds on a free core unless marked).

| Corner | Start | Ceiling | Result | Time points | User s |
|---|---|---|---|---|---|
| tt | as before | 5 ps | ran | 10,009 | 22.16 |
| tt | as before | 7 ps | ran | 7,153 | 15.35 |
| tt | as before | 8 ps | ran | 6,260 | 13.93 (shared core) |
| tt | as before | 9 ps | ran | 5,566 | 12.97 (shared core) |
| tt | as before | 10 ps | stopped at 2.31 ns | | |
| tt | as before | 20 ps | stopped at 20.5 ps | | |
| tt | held low | 6 ps | ran | 8,343 | 19.40 |
| tt | held low | 7 ps | ran | 7,153 | 15.21 |
| tt | held low | 8 ps | ran | 6,260 | 15.35 |
| tt | held low | 9 ps | ran | 5,566 | 13.33 |
| tt | held low | 10 ps | stopped at 2.31 ns | | |
| tt | held low | 20 ps | stopped at 2.02 ns | | |
| ff (curve of ff with doubled wires) | as before | 7 ps | stopped at 18.5 ns | | |
| ff (curve of ff with doubled wires) | held low | 7 ps | stopped at 10.4 ns | | |
| ff (curve of ff with doubled wires) | held low | 8 ps | stopped at 2.01 ns | | |
| ff (curve of ff with doubled wires) | held low | 6 ps | ran | 16,676 | 39.35 (shared core) |
| ff (curve of ff with doubled wires) | held low | 5 ps | ran | 20,009 | 45.65 (shared core) |

The pll bench at ff (`signoff sim signoff/pll.toml pll --corner ff`, single wire loads) with the deck at 7 ps stopped its spur run at 14.0 ns on the same error, while the spur run with doubled wire loads met reference_spur_wire2 (-81.826 dBc). The fast corner's sharper edges leave the least room, so a ceiling is taken only where a whole run at ff holds it.

## 4. Result

The deck now holds the reference and fb sources low over the first nanosecond and runs at a 6 ps ceiling. The start is no longer a cause of an abort at any ceiling tried, but the PFD's switching sets the step, so the ceiling rises by one picosecond, not to 10 or 20 ps. The hold keeps fb low for any start less than a quarter cycle either side of the reference, which covers the settling run (fb 200 ps late) and the spur run (fb within the static error).

Whole runs of the settling deck, composed as in section 2, each on a core of its own, rejected no time point at 5, 6 or 7 ps. The table compares the loop bench's figures at tt, read by measure.loopcheck settle and measure.agreement as the loop bench reads them (pump current from the pll bench's pump fit at the same lock point). The 5 ps run is the deck as it was, the others start held low.

| Figure | 5 ps | 6 ps | 7 ps | Row |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | lock_typical, lock_every_corner (at least 1) |
| lock_time_us | 0.4300 | 0.4300 | 0.4300 | none |
| phase_error_first_ps | 87.82 | 87.59 | 86.98 | none |
| phase_error_final_ps | -1.334 | -1.185 | -1.109 | none |
| phase_error_spread_ps | 4.340 | 4.057 | 4.864 | none (settled test, at most 10) |
| vctrl_final_v | 0.42633 | 0.42634 | 0.42634 | none |
| step_err_pct | 3.304 | 4.943 | 4.320 | model_agreement (at most 20) |
| time points | 266,009 | 221,676 | 190,010 | |
| processor s | 572.4 | 472.3 | 421.8 | |

The phase errors move by up to 0.84 ps, because each edge is read between time points of a coarser grid, and the spread of the 40 edges ahead of the phase step, which measure.agreement prints as its baseline, was 4.02, 2.73 and 5.62 ps. step_err_pct moves by 1.6 points and every row is still met. At ff the same deck at 6 ps (N = 28 in band 3, preset 3, pump code 3, 1.086 us) ran whole with no rejected point in 364.8 processor-seconds (363.75 user, 1.09 system): locked 1, lock_time_us 0.2780, phase_error_first_ps 276.70, phase_error_final_ps 6.640, phase_error_spread_ps 6.088, step_err_pct 7.705. At tt with doubled wire loads the deck at 6 ps (band 5, preset 5, pump code 10, 1.17 us, the run ending two cycles after the step's time) ran whole with no rejected point in 422.2 processor-seconds (420.96 user, 1.27 system): locked 1, lock_time_us 0.0340, phase_error_spread_ps 0.567. No ff or doubled-wire run at 5 ps was made for comparison.

The spur run (64 ns, pll bench) read at tt -88.742 dBc at 5 ps as before and -87.280 dBc at 6 ps, and at ff -87.976 dBc at 5 ps and -85.993 dBc at 6 ps (both started held low), against reference_spur's -35 dBc. The spur is the ripple's fundamental over 8 cycles of pump pulses a few picoseconds wide, so it follows the grid more than the lock figures do. At tt the spur run took 25.5 processor-seconds at 5 ps and 26.6 at 6 ps, so the short run gains nothing.

At tt the settling run is 17% shorter in processor time (100 s). The ss corner was not run at 6 ps, and the filter_swap fault's spur runs at ss and ff were not run either. A run that meets one failed step stops with "timestep too small", so a ceiling that is too long shows as a failed bench, never as a wrong figure; 7 ps failed at ff, which leaves one picosecond of room there.

## 5. New PFD reset path at ff

With the PFD reset path of doc/notes/pfd-reset-delay.md (slvt chain, three-fin reset pull-downs, four-fin clear devices) the settling run of the loop bench at ff (`signoff sim signoff/pll.toml loop --corner ff -j 1 --out build/signoff/loop_ff`, commit bec822f, schematic, N = 28 in band 4, preset 2, pump code 0, single wire loads) stopped at 10.04 ns on "timestep too small" at node iref. The step was held at 6 ps through fb's edge at 9.92 ns, the reference edge at 10.02 ns and the rise of up, and the step that failed starts with reset_b at half the supply, as the NAND and the first stage of the chain switch. The runs at tt and ss, and at every corner with doubled wire loads, ran whole at 6 ps.

Hand runs of that deck over 20 ns stopped at the same time with KLU and with itl4 at 20 or 50, so the iteration limit is not what fails. The path as built ran with either start of the input latches. A tighter charge tolerance (chgtol 1e-17 C) let the new path run at 6 ps, but with 4,111 time points against 4,009 at a 5 ps ceiling, and the whole run at 5 ps locked (pfd-reset-delay.md, section 9.1). The new path therefore needs the 5 ps ceiling at ff. The settling deck now takes its ceiling from the run control (settle_ceiling in scripts/loop_common.tcl), 5 ps on the fast models and 6 ps on the others, so only the runs on the fast models pay for it. The settling run of the loop bench at ff on the landed tree ran whole at 5 ps in 474.7 user seconds (pfd-reset-delay.md, section 9.2), about 110 s more than at 6 ps on the path as built.

## 6. Long steps between edges

### 6.1 Runs

The aim was a run that takes long steps between the clock edges and short ones across them. Every run below is a 50 ns scratch copy of the settling deck that the loop bench composed at tt with doubled wire loads on commit 7321dea (schematic, N = 28 from preset 2 at 0.2978 V, fb 200 ps late, `signoff sim signoff/pll.toml loop --corner tt`), run in plain ngspice-45 with one thread and the Sparse solver, on cores 2 and 3, which other runs shared. The first 50 ns hold the first twelve reference cycles, where fb is furthest from the reference, so they are the hardest part of the run for any scheme whose fine steps sit near the edges.

The runs that stopped are listed below. Each stopped on "timestep too small" at node iref, with the step cut by eight until it was below 1e-22 s.

| Run | Ceiling | Change to the deck | Stopped at | Where |
|---|---|---|---|---|
| b20 | 20 ps | 100 pF on ref_src and fb_src | 2.280 ns | PFD reset after fb's first edge |
| c40 | 40 ps | 100 pF on ref_src and fb_src | 2.001 ns | first reference edge |
| d20 | 20 ps | trtol 1 and a sharper copy of each edge (tanh of 150 sin) on 1 pF | 2.285 ns | PFD reset after fb's first edge |
| f20 | 20 ps | trtol 1 and copies at 0 to 75 ps after each edge | 2.228 ns | fb's first edge |
| f40 | 40 ps | as f20 | 1.981 ns | first reference edge |
| g20 | 20 ps | trtol 1 and copies from 60 ps ahead of each edge to 75 ps after | 10.38 ns | 100 ps after fb's edge, as the reset pulls refd and fbd down by 5 mV |
| g40 | 40 ps | as g20 | 9.980 ns | reference edge |
| h20 | 20 ps | trtol 1 and copies from 60 ps ahead of each edge to 150 ps after | 22.01 ns | reference edge |
| h40 | 40 ps | as h20 | 9.987 ns | reference edge |
| w40 | 40 ps | breakpoints every 10 ps from 300 ps ahead of each rising reference edge to 450 ps after, and from 60 ps ahead of each falling edge to 150 ps after | 4.241 ns | fb's falling edge, 220 ps after the reference's |
| w40b | 40 ps | as w40 at 20 ps spacing | 4.260 ns | as w40 |

The runs that ran whole are listed below, each beside the run it was timed with. The last column gives the largest difference of any fb less reference error (the ten edges that measure.loopcheck reads in 50 ns) from the same deck at a 2 ps ceiling (a2, 25,008 time points, 58.89 user s).

| Run | Ceiling | Change to the deck | Time points | User s | Timed beside | Largest difference from a2 |
|---|---|---|---:|---:|---|---:|
| a6 | 6 ps | none (the deck as it is) | 8,343 | 19.28 and 20.40 | e20, then w40 | +0.190 ps |
| e20 | 20 ps | trtol 3 and chgtol 1e-18 | 6,808 | 24.56 | a6 | -0.068 ps |
| w40c | 40 ps | breakpoints every 10 ps from 300 ps ahead of each rising and falling edge to 450 ps after | 9,256 | 24.06 | a6 | -0.610 ps |
| o40 | 40 ps | breakpoints every 10 ps from 60 ps ahead of the earlier of each pair of edges to 150 ps after the later, placed from a6's own edges | 5,968 | 15.48 | nothing of this series | +0.195 ps |
| o40s | 40 ps | as o40 at 15 ps spacing | 4,276 | 13.25 | a2 | +0.529 ps |

### 6.2 Cause

A step that fails to converge is never recovered (section 2, and pfd-reset-delay.md, section 7.3), so the ceiling is the longest step that converges through every switching event of the run. In these runs those events are the two rising edges, the two falling edges, which switch the drivers and release the PFD's input latches, and the PFD reset, which comes 50 to 100 ps after the later rising edge and pulls refd and fbd down by a few millivolts through the latches' gates. No source on iref takes part. iref is the node that ngspice names once every node fails at femtosecond steps.

The edge sources give ngspice no breakpoints, and the truncation-error check does not shorten the step ahead of an edge, so the step that fails is the first long step that lands on one of those events. The check did not act even on an edge copied onto 100 pF (b20, c40), because ngspice's charge tolerance is relative, reltol times the charge over the step, and a step of 20 ps across an edge of the source stayed within it. A copy of each edge at 2.5 times its slope, with trtol 1, shortened the steps to 1 to 2 ps at that edge only, and the steps grew back to the ceiling within about 100 ps, before the PFD reset (d20). Copies from 60 ps ahead to 150 ps after each edge carried a 20 ps run to 22 ns, but the truncation check still let a 20 ps step land on the edge of a later cycle (h20).

Breakpoints do act. Every 10 ps through a window about each edge, they carried the 40 ps run through every event in the window, with steps of 1, 2, 4 and 3 ps between breakpoints, because ngspice restarts at a tenth of the spacing after each breakpoint. A 40 ps run stopped as soon as an fb edge fell outside the windows (w40, fb's falling edge). The runs that ran whole show the cost. Windows wide enough to hold fb wherever it may fall during the acquisition, from 300 ps ahead to 450 ps after both edges, took more time points and more processor time than the 6 ps ceiling (w40c). Windows placed from the fb edges that a6 had found (o40 and o40s) took 28 and 49% fewer time points and 20 to 35% less user time, but that placement needs the fb edges before the run. It also moved the edges by up to 0.195 and 0.529 ps from the 2 ps run, against 0.190 ps for the deck as it is, because inside a window the steps follow the breakpoint spacing and not the edges.

The same placement was tried on the whole run. The tt deck with doubled wire loads (1.17 us) took breakpoints every 10 ps from 60 ps ahead of each pair of edges to 150 ps after, placed from the edges of the loop bench's own run of it, and a 40 ps ceiling. It ran whole in 94,289 time points and 236.65 user s, timed beside the loop bench at ff on one core, against 195,010 time points and about 417 processor-seconds for the loop bench's run of the deck as it is, which shared its core with two other runs, so the times are not a pair. It read locked 1 and the same lock time (0.3060 us), and phase_error_final_ps 5.266 against 5.007, phase_error_spread_ps 2.230 against 1.481. Its fb less reference errors differed from the loop bench's run by up to 0.75 ps over the first 100 edges, 1.20 ps from edge 100 to the phase step and 2.58 ps at the step's edge, and by more than 0.1 ps at 241 of 291 edges (rms 0.563 ps), so even exact placement does not hold the edges to 0.1 ps of the present run.

A tighter truncation check (e20, trtol 3 and chgtol 1e-18 C) ran whole at 20 ps and came closest to the 2 ps run (0.068 ps), but took 27% more user time than a6 beside it, in fewer time points.

### 6.3 Result

The deck is unchanged and keeps its 6 ps ceiling (5 ps on the fast models). No scheme that was tried both cut the processor time and kept every edge within 0.1 ps of the present run. The reference sequence of the present deck was kept in scratch from whole loop bench runs of the unchanged tree at tt, ss and ff (commit 7321dea, section 6.4), for a change to be read against edge by edge with measure.loopcheck's run_errors on both waves.

A change that could work places breakpoints every 10 to 15 ps through windows about the fb edges that the event model of model/acquisition.py predicts for the run's start (it followed the settling run within 3 to 7% of the error at ss, doc/notes/ss-settling-tail.md), with a margin of a few tens of picoseconds on each side. Placed from the run's own edges, such windows took 323 time points a reference cycle over the whole tt run with doubled wires, against 667 at 6 ps. A miss would stop the run on "timestep too small", a failed bench and never a wrong figure. That change also needs the pump fit before the settling run starts, and it was not built.

The phase step in a run of its own (the settled state as .ic) and a run length that follows the start's distance were not tried, because neither shortens the run without the longer steps.

The run control now refuses a settling deck whose .tran line does not take {ceiling} (settle_deck in scripts/loop_common.tcl), and a run that stops on a failed step fails the bench with the log's line that names the step and node, whatever ngspice's exit code (deck::check_log and deck::failure in scripts/deck.tcl). Before, a run that stopped with exit code 1 was reported by its exit alone, and one that stopped with exit code 0 by the "no simulations run" error that ngspice prints after the stop. tests/test_settle_start.py holds both, and its faults settle_ceiling_unchecked and stopped_run_reason_lost show each check failing on a broken copy.

### 6.4 Loop bench of the unchanged tree

The loop bench ran on a scratch copy of commit 7321dea at tt (both wire scales), ss and ff (single wire loads), with `taskset -c N signoff sim signoff/pll.toml loop --corner CORNER --out build/loop_CORNER` (`--at wire_scale=1.0` at ff), one bench on each of cores 2 and 3, beside the scratch runs above and other runs. The run at ss was ended during its doubled-wire part, so that the ff run could start in time, and its total processor time was not read. The table gives the rows and the settling run of each (schematic). The settling run's processor seconds were sampled from /proc every 2 s and its time points read from its log.

| Figure | tt | ss | ff | tt, wire x 2 |
|---|---:|---:|---:|---:|
| locked | 1 | 1 | 1 | 1 |
| lock_time_us | 0.3620 | 0.5980 | 0.2980 | 0.3060 |
| phase_error_first_ps | 107.85 | 99.64 | 323.21 | 240.39 |
| phase_error_final_ps | 6.400 | -12.472 | 9.491 | 5.007 |
| phase_error_spread_ps | 3.258 | 3.858 | 0.242 | 1.481 |
| step_err_pct | 4.398 | 4.629 | 11.080 | |
| count_ok, sign_ok | 1, 1 | 1, 1 | 1, 1 | |
| power_mw | 1.4699 | 1.0952 | 2.2266 | 1.5273 |
| clkout_duty_pct | 47.893 | 42.954 | 49.743 | 47.682 |
| clkout_rise_ps | 24.646 | 38.229 | 16.283 | 25.772 |
| clkout_fall_ps | 19.773 | 29.000 | 13.947 | 20.685 |
| ring_gain_err_pct | 0.965 | 2.035 | 1.537 | |
| settling run, time points | 221,676 | 271,676 | 217,209 | 195,010 |
| settling run, processor s | 450 | 583 | 441 | 417 |
| bench, processor s (/usr/bin/time) | 2389 with tt, wire x 2 | not read | 1446 | with tt |

No deck changed, so no run after the change was made, and these figures stand for the tree after it.

## 7. KLU, and the phase step in a run of its own

### 7.1 KLU

The settling decks that the loop bench composed at tt, ss and ff (single wire loads, commit af1f149, `signoff sim signoff/pll.toml loop --corner C --at wire_scale=1.0`, schematic) were copied and run whole in plain ngspice-45 with one thread, once as composed (Sparse) and once with `.options klu` added, the two of a corner side by side on cores of their own, beside five to seven other runs on the machine's other cores. The table gives the time points, the user seconds under /usr/bin/time and the largest difference of any reference or fb rising edge between the two runs.

| Corner | Time points, both | Sparse, user s | KLU, user s | Change | Largest edge difference |
|---|---:|---:|---:|---:|---:|
| tt | 221,676 | 790.3 | 758.0 | -4.1% | 0.00006 ps |
| ss | 271,676 | 988.0 | 1004.3 | +1.7% | 0.00004 ps |
| ff | 217,209 | 778.2 | 745.2 | -4.2% | 0.001 ps |

The tt pair was run again later, side by side on cores 4 and 6 with four other runs on the machine: 754.2 user seconds with Sparse against 732.7 with KLU (-2.8%).

KLU takes the same time points and keeps every edge within 0.001 ps of Sparse, far inside the 0.1 ps asked, so every figure of the settling run is unchanged. Its saving is small and within the spread that the shared machine gives a pair of runs (the ss pair went the other way); a tt run cut to 0.1 us saved 9% in attempt 8 of doc/notes/ci-processor-time.md. bench/loop_settle.sp now selects KLU, for the settling, spur, drift-settle and sweep runs alike. The pll bench at tt (`signoff sim signoff/pll.toml pll --corner tt --at wire_scale=1.0`) read every figure of its values.csv the same to the printed digit before (commit af1f149) and after (commit 99a9687), the spur -82.028 dBc among them.

### 7.2 The phase step in a run of its own

The settling run waits (120 + 170 x res_scale x cap_scale) cycles before its phase step so that the settled test (the 100 reference cycles ahead of the step, all within 50 ps and spread within 10 ps) reads a settled loop. A step run of its own would end the settling run at its first settled window and start the step from the lock point, as the pll bench's spur run starts. The Sparse runs above give where the first window that passes the settled test ends (measure.loopcheck's test, read on every window by a scratch script):

| Corner | First settled window ends | Step at | Cycles after it in the present run |
|---|---:|---:|---:|
| tt | reference edge 246 | 290.5 | 86.5 (44.5 to the step and 42 after it) |
| ss | reference edge 313 | 365.5 | 94.5 |
| ff | reference edge 187 | 229.5 | 84.5 |

A step run from the lock point needs the loop to settle onto its static error first (about 24 cycles in the spur run, doc/notes/spur-in-lock.md), the 20 baseline edges that measure.agreement subtracts and the step's 42 cycles: about 86 cycles. That is as many as the present run spends after its first settled window at tt and ff, and 8 fewer at ss, and only if the settling run ended exactly at that window, which is not known before the run. The step run was therefore not built, and model_agreement was not read on it.
