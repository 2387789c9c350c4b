# PFD reset delay and the spread of the on-time

## 1. Design

The tri-state PFD (spice/pfd.sp) clears both states when up_on and dn_on are high together. Their NAND (reset_b) is delayed by three inverters (delay1, delay2, reset), and reset pulls the up_x and dn_x latches low, which clears up_y and dn_y and turns up and dn off. The on-time is the width of the up and dn pulses that aligned ref and fb edges leave, read at half the supply by measure.pumpfit from the pump fit's PFD run (pfd_on_time_ps).

The new reset path (commit ff9e2b8) is listed in the table below. Every device has l = 20n. It is not in spice/pfd.sp, which keeps the path as built before it (section 9).

| Device | Node | Flavor | Fins | Reason |
|---|---|---|---|---|
| Nnand_up, Nnand_dn | reset_b | nmos_slvt | 2 | series pair, falls like one fin |
| Npnand_up, Npnand_dn | reset_b | pmos_slvt | 1 | rises after the on-time, so minimum |
| Ndelay1, Npdelay1 | delay1 | slvt | 1 | minimum, so the delay grows with wire load |
| Ndelay2, Npdelay2 | delay2 | slvt | 1 | minimum, so the delay grows with wire load |
| Ndelay3, Npdelay3 | reset | slvt | 2 | drives the ten fins of reset gates |
| Nupx_rst, Ndnx_rst | up_x, dn_x | nmos_rvt | 3 (was 1) | clears x in one short edge |
| Npupy_x, Npdny_x | up_y, dn_y | pmos_rvt | 4 (was 2) | charges y and its wire on the clear |

The chain was NAND and three minimum rvt inverters, with a one-fin reset pull-down and a two-fin clear device in each latch. The node names and their idle levels are kept, because the benches set .ic on reset_b, delay1, delay2 and reset.

## 2. Cause of the spread

The on-time ran 46.5 ps at ff, 61.4 ps at tt and 86.5 ps at ss, and 114.6 ps at ss with doubled wire loads, about 2.5 to 1 (section 3). A hand run of the pump fit circuit with every node of the reset path written out (transient of bench/pump_fit.sp with its .ic lines, code 4 at vctrl = vdd / 2, tt, ss and ff headers written like deck::corner_files, commit 5b73df9) splits it into stages. The stage delays, from the 50% crossing of up to the 50% crossing of the next node, are given below.

| Stage | ff (ps) | ss, wire x 2 (ps) | Ratio |
|---|---|---|---|
| NAND (reset_b falls) | 2.5 | 3.6 | 1.4 |
| delay1, delay2, reset | 14.9 | 40.0 | 2.7 |
| up_x falls (one-fin pull-down) | 7.4 | 18.0 | 2.4 |
| up_y rises (two-fin clear) | 9.3 | 22.8 | 2.5 |
| up_on, up_t and up fall | 12.5 | 31.3 | 2.5 |

Every stage of the clear is driven by one or two fins into a net whose 0.15 fF wire load is a large part of its capacitance, so both the corner and the wire load move it. A new chain alone could not fix the spread, because the latch's own clear (x, y and the outputs) takes two thirds of the on-time. A chain of eight fanout-one inverters (hand run, 0.15 fF per net) gives the stage delays below, which set the choice of slvt.

| Inverter | ff | tt | ss | ss, wire x 2 | ss / ff | ss wire x 2 / ff |
|---|---|---|---|---|---|---|
| rvt, 1 fin | 4.32 | 5.98 | 8.44 | 12.92 | 1.95 | 2.99 |
| slvt, 1 fin | 3.10 | 4.01 | 5.39 | 8.08 | 1.74 | 2.61 |
| rvt, 3 fins | 2.98 | 3.98 | 5.47 | 6.97 | 1.84 | 2.34 |
| slvt, 3 fins | 2.23 | 2.76 | 3.61 | 4.51 | 1.62 | 2.02 |

Stage delays are in ps.

## 3. On-time before and after

The figures below are pfd_on_time_ps from the pll bench, each at the pump code and lock point of N = 28 that the calibration replay picks. Before is commit 5b73df9 and after is commit 9415eb9. Each run is `signoff sim signoff/pll.toml pll --corner CORNER -j 1 --out build/signoff/pll_LABEL_CORNER` (schematic), and one run at a corner gives both wire scales. The tt and ss runs of 5b73df9 were made twice, because the first runs' logs at doubled wire loads were not kept.

| Corner | Wire scale | Before (ps) | After (ps) |
|---|---|---|---|
| ff | 1 | 46.50 | 30.39 |
| tt | 1 | 61.41 | 38.28 |
| ss | 1 | 86.48 | 52.99 |
| ff | 2 | 59.80 | 37.69 |
| tt | 2 | 80.77 | 48.63 |
| ss | 2 | 114.55 | 67.73 |

Over the six the on-time now spans 30.39 to 67.73 ps (2.23 to 1) against 46.50 to 114.55 ps (2.46 to 1), and the gap between the fastest and the slowest fell from 68.1 to 37.3 ps. The corner alone (ss over ff at single wire loads) moves it 1.74 times against 1.86, and doubled wire loads add 24 to 28% (7.3, 10.4 and 14.7 ps at ff, tt and ss) against 29 to 33% (13.3, 19.4 and 28.1 ps). At tt it reads 38.28 ps, close to the 40 ps of the plan.

## 4. Full swing at the pump switches

Both outputs must reach full swing at the steering switch gates before they clear, or small phase errors fall into a dead zone. measure.pumpfit now refuses an on-time whose up or dn pulse peaks below 95% of the supply between its half-supply crossings, and the runs on 9415eb9 read their on-time through that check. The pump fit's waveforms of the runs on 9415eb9 (pump_fit/pfd_wave.txt) give the peaks, as fractions of the supply, and the time spent above 95% listed below. At ff, the fastest corner, both outputs stay above 95% for about 14 ps before they clear.

| Corner | Wire scale | up peak | up above 95% (ps) | dn peak | dn above 95% (ps) |
|---|---|---|---|---|---|
| ff | 1 | 1.023 | 14.5 | 1.010 | 14.3 |
| tt | 1 | 1.019 | 17.1 | 1.019 | 17.0 |
| ss | 1 | 1.012 | 20.6 | 0.998 | 19.1 |
| ff | 2 | 1.017 | 18.1 | 1.008 | 17.6 |
| tt | 2 | 1.013 | 21.6 | 1.014 | 21.7 |
| ss | 2 | 1.007 | 26.6 | 1.002 | 26.2 |

A hand run like those of section 2, on spice/pfd.sp of commit ff9e2b8, gives at ff upb down to -0.017 vdd and dnb to -0.029 vdd, held within 5% of ground for 18.5 and 16.2 ps, and at ss with doubled wires 35.9 and 33.7 ps. The pump fit deck now writes upb and dnb as well, and measure.pumpfit refuses an on-time whose first upb or dnb low pulse after 5 ns stays above 5% of the supply between its half-supply crossings. tests/test_pumpfit.py shows the refusal on upb and dnb pulses that bottom at 10% of the supply, and on a whole pump fit whose dnb does.

The check was run on a broken copy. A copy of spice/pfd.sp with the NAND and chain at 2 to 8 slvt fins and with up_on, dn_on and the pass gates at 4 fins (hand run at ss, doubled wires) clears with up at 0.946 and dn at 0.925 of the supply, and measure.pumpfit.on_time refuses it ("the up pulse clears at 0.946 of vdd"). The same copy passes at ff, tt and ss, where its outputs still reach 0.95.

## 5. Rows of the pll and pump_mc benches

The rows that the pll bench judges, from the same runs, are listed below (spur in dBc, bandwidth as the lowest and highest of the passive box in MHz, margin in degrees, jitter in ps, an estimate from the model). Every row stays met.

| Corner | Wire scale | Commit | spur_dbc | bw_mhz | pm_deg | jitter_ps | div_top_ok |
|---|---|---|---|---|---|---|---|
| ff | 1 | 5b73df9 | -87.945 | 3.9864 to 5.8352 | 62.295 | 1.1458 | 1 |
| ff | 1 | 9415eb9 | -83.064 | 3.9864 to 5.8352 | 62.295 | 1.109 | 1 |
| tt | 1 | 5b73df9 | -88.742 | 4.1719 to 6.1084 | 62.167 | 1.3352 | 1 |
| tt | 1 | 9415eb9 | -91.345 | 4.1719 to 6.1084 | 62.167 | 1.2813 | 1 |
| ss | 1 | 5b73df9 | -61.917 | 4.3785 to 6.4113 | 61.745 | 1.8633 | 1 |
| ss | 1 | 9415eb9 | -61.87 | 4.3785 to 6.4113 | 61.745 | 1.8104 | 1 |
| ff | 2 | 5b73df9 | -93.21 | 4.1812 to 6.122 | 62.229 | not judged | 1 |
| ff | 2 | 9415eb9 | -86.678 | 4.1812 to 6.122 | 62.229 | not judged | 1 |
| tt | 2 | 5b73df9 | -82.183 | 4.0403 to 5.9147 | 62.42 | not judged | 1 |
| tt | 2 | 9415eb9 | -88.51 | 4.0403 to 5.9147 | 62.42 | not judged | 1 |
| ss | 2 | 5b73df9 | -63.47 | 4.2621 to 6.2408 | 61.061 | not judged | 1 |
| ss | 2 | 9415eb9 | -63.626 | 4.2621 to 6.2408 | 61.061 | not judged | 1 |

The bandwidth and phase margin do not move, because the on-time enters the model only through the pump noise, and the jitter estimate falls by 2.8 to 4.0%. The spur moved by less than 0.2 dB at ss, where it is highest, and fell at tt. At ff it rose by 4.9 dB, and by 6.5 dB with doubled wires, and stays more than 45 dB inside the limit. The cause at ff was not analysed. The static error that the pump fit predicts moved by less than 0.3 ps at ff and ss (9.024 and -10.228 ps against 8.885 and -10.517 ps). The stretch row lock_time reads 29.192 us against its 20 us both before and after the change.

The pump_mc bench (static_phase_error, a stretch row, 20 fixed seeds that draw thresholds on the PFD's devices as well) was run at every corner on both commits (`signoff sim signoff/pll.toml pump_mc --corner CORNER -j 1`, schematic). The range of the static error and the seeds outside 20 ps are given below. The row is missed before and after, by slightly less after.

| Corner | Before (ps) | Outside | After (ps) | Outside |
|---|---|---|---|---|
| ff | -54.291 to 142.06 | 11 | -40.971 to 140.84 | 11 |
| tt | -39.475 to 72.343 | 11 | -28.59 to 66.898 | 10 |
| ss | -28.207 to 38.218 | 5 | -21.009 to 32.235 | 3 |

## 6. Attempts

Every attempt was a hand run of the pump fit circuit (section 2) on a copy of spice/pfd.sp. On-times are in ps. The last column gives the lowest peak of up and dn over the runs as a fraction of the supply.

| Attempt | ff | tt | ss | ss, wire x 2 | Ratio | Lowest peak |
|---|---|---|---|---|---|---|
| As built on 5b73df9 | 46.63 | 62.73 | 86.68 | 115.65 | 2.48 | 1.008 |
| Chain and NAND slvt, sizes kept | 39.84 | 52.18 | 70.68 | 93.31 | 2.34 | 1.004 |
| Chain slvt 2, 2, 4 fins, NAND 3 and 2 | 38.24 | 49.37 | 66.90 | 84.75 | 2.22 | 1.000 |
| Chain slvt 2, 4, 8 fins, NAND 4 and 2 | 37.65 | 48.50 | 65.56 | 81.59 | 2.17 | 0.997 |
| Chain slvt 2, 4, 8 fins, pull-down 3 and clear 4 fins | 27.50 | 35.05 | 46.85 | 55.77 | 2.03 | 0.968 |
| As above, up_on and pass gates 4 fins | 23.88 | 29.61 | 38.37 | 45.01 | 1.88 | 0.925 |
| Chain rvt as built, pull-down 3 and clear 4 fins | 37.36 | 50.23 | 69.53 | 91.36 | 2.45 | 1.009 |
| Chain lvt, sizes kept, pull-down 3 and clear 4 fins | 33.14 | 43.48 | 59.18 | 77.13 | 2.33 | 1.003 |
| Chain slvt 2, 2, 4 fins, pull-down 3 and clear 4 fins | 28.29 | 36.31 | 48.71 | 59.44 | 2.10 | 0.979 |
| Chain slvt, sizes kept, pull-down 3 and clear 4 fins (taken) | 30.51 | 39.44 | 53.16 | 68.68 | 2.25 | 0.996 |

The latch's clear devices set the floor of the on-time, so a faster chain alone left the ratio above 2.1. With the clear devices widened the spread fell, but a chain as fast as the clear left the outputs short of the rail at ss with doubled wires, where the pump's switch gates and their 2 fF of wire make the output edges slowest. The two fastest attempts show it (peaks 0.968 and 0.925). The minimum slvt chain was taken because its delay grows with the wire load as the output edges do, so the outputs reach the rail at every corner while the worst on-time falls by 40% and the ratio from 2.48 to 2.25. The hand runs of the taken design with doubled wires read 37.90 ps at ff and 50.14 ps at tt.

A lower ratio would need output stages that drive the switch gates faster at ss with doubled wires, or a reset that senses the outputs at the switch gates. Neither was tried.

## 7. Stop of the side run

### 7.1 Failure

The loop bench at tt on commit 20ef5cd (`signoff sim signoff/pll.toml loop --corner tt --at wire_scale=1.0 -j 1`, schematic, PFD of ff9e2b8) failed after 963 s in the ring-gain side run above the lock point of N = 28 (side_28_hi: whole core in transistors, reference held low, band 5, pump code 8, vctrl 0.436320 V, 1.857 ns). It stopped at 1.0536 ns with "Timestep too small ... trouble with node vpre2#branch", the source of the preset's third bit, and none of the bench's rows was measured.

### 7.2 Hand runs

The side run was composed again by the run control of each commit (scripts/loop_common.tcl, lock_body, with the codes above), with the tt header and a cells netlist of that commit's leaf files, and run in plain ngspice on one core. The machine was shared with other runs, so user times move by up to about 15% between repeats. The results are listed below.

| Deck of commit | PFD | Solver | Start of the up latch | Ceiling | Result | User s |
|---|---|---|---|---|---|---|
| 20ef5cd | 5b73df9 | Sparse | low | 2 ps | ran to 1.857 ns | 36.6 |
| 20ef5cd | ff9e2b8 | Sparse | low | 2 ps | steps of femtoseconds from 1.0512 ns, ended by hand | |
| 20ef5cd | ff9e2b8 | KLU | low | 2 ps | ran to 1.3 ns | 17.9 |
| 20ef5cd | ff9e2b8 | Sparse | high | 2 ps | ran to 1.3 ns | 32.5 |
| 20ef5cd | ff9e2b8 (presets as current sources) | Sparse | low | 2 ps | ran to 1.3 ns | 30.4 |
| 0129d6d | 5b73df9 | KLU | low | 2 ps | ran to 1.857 ns | 21.8 |
| 0129d6d | ff9e2b8 | KLU | low | 2 ps | ran to 1.857 ns | 25.0 |
| 0129d6d | ff9e2b8 | KLU | low | 4 ps | ran to 1.857 ns | 17.1 |
| 0129d6d | ff9e2b8 | KLU | high | 4 ps | ran to 1.857 ns | 18.9 |
| 0129d6d | ff9e2b8 | KLU | low or high | 8 ps | stopped at 42.2 ps (refd) | |
| 0129d6d | ff9e2b8 (code sources as current sources) | KLU | low or high | 8 ps | stopped at 42.2 ps (iref) | |
| 0129d6d | ff9e2b8 | KLU | low | 20 ps | stopped at 20.5 ps (iref) | |
| 0129d6d | ff9e2b8 | KLU | high | 20 ps | stopped at 20.5 ps (ref_in) | |

A run with every node saved, stopped at 1.0512 ns, shows the state at the stop. The PFD is idle: fb fell at 0.906 ns, reset_b, delay1, delay2 and reset sit at their idle levels within 5 mV, and up, dn and vctrl (0.4363 V) do not move. Over the last 4 ps only the ring's and the output buffer's nodes move. At 1.0490 ns a 2 ps step failed twice and was cut to 0.25 ps and 0.031 ps, after which the steps grew back to 1 ps, and from 1.0512 ns the steps fell to femtoseconds. What makes the first 2 ps step fail there was not found.

### 7.3 Cause

The stop is a failed Newton iteration of the Sparse solver on the whole core at an instant when only the ring switches, followed by retries that fail as well. Neither the new reset path nor the preset tree causes it:

- The new chain holds the idle levels that the .ic lines set (reset_b and delay2 high, delay1 and reset low), and was idle when the run stopped.
- The node that ngspice names is the first unknown in its order that misses its tolerance once the steps are a few femtoseconds long. With the same stop time the name changes from refd to iref when the code sources are written as current sources with a shunt, and from iref to ref_in when the up latch starts high. A source that drives only gates has a branch current made of charge over the step, which cannot meet the 1 pA current tolerance at such steps, so vpre2 is a symptom.
- The new PFD changes the time steps of the whole run, and each other change of the deck (KLU, the start of the up latch, the form of the preset sources) moves the run past 1.05 ns as well.

A step whose Newton iteration fails is retried at an eighth of its length, and in these decks the retries rarely recover (fourteen cuts down to 1e-23 s in the settling deck, doc/notes/settle-step-ceiling.md). The kit's devices are OSDI models, and ngspice evaluates an OSDI device at the solver's previous iterate (src/osdi/osdiload.c passes CKTrhsOld as the previous solution) with no predictor of its own, so the retry of a rejected step starts from the iterate that failed. This is read from the ngspice source and was not traced in a run.

The deck of 20ef5cd used the Sparse solver. KLU was added to the whole-synthesizer decks after it (doc/notes/ci-processor-time.md, attempt 8), and with KLU the same side run with the new PFD runs to its end on the decks of both commits. In the loop bench runs of section 9 every side run at every corner ran to its end.

### 7.4 Start of the PFD

One .ic state of the loop decks did not hold. The decks started both input latches low (up_x and dn_x at 0 V), while the reference starts low in every transistor run, and the latch is released high while its input is low. In the first 20 ps of every run the up latch therefore flipped: up_x rose to 0.65 V, up_xb fell, up_y rose to 0.714 V and reset to 4 mV. The flip happened with either PFD and did not stop a run.

bench/loop_lock.sp now starts up_x high and up_xb low, and keeps dn_x low, which fb holds from the divider start state. Every transistor run of the loop benches of section 9 started so, with either reset path.

The settling deck holds both the reference and fb low over its first nanosecond, so both of its latches flip in the same way. Started high, its runs at tt and ss ran and kept their steps (a 30 ns hand run at tt took 5,010 time points with either start), but the pll bench's spur run at ff (`signoff sim signoff/pll.toml pll --corner ff -j 1 --out build/signoff/final_pll_ff`, commit 368e697) failed at its first time point with "Timestep too small; initial timepoint" at node iref, with the pump's source node at -4130 V in the last iterate. The same deck with the latches started low ran its 128 ns (21,343 time points). The cause was not found, so bench/loop_settle.sp keeps the latches low (commit 5a5861c). The pump fit deck starts with ref and fb high, where both latches hold low, so its lines are unchanged.

## 8. Step ceiling

The transistor decks keep their 2 ps ceiling and the settling deck its 6 ps. With a consistent PFD start the side run still stops at 8 ps and 20 ps within the first 42 ps, with either form of the code sources, while the ring leaves its parked state and the divider its start state. Those starts are set on purpose (the parked ring starts at once) and belong to the ring and divider files. At 4 ps the side run ran to its end, but 4 ps is 36 steps of the 7 GHz ring period, below the 50 that a frequency reading needs, and it was tried on one run only.

The start of the up latch leaves the steps of the transistor decks as they were: the side run of section 7.2 took the same 480 output rows at 4 ps with either start. In a 30 ns hand run of the settling deck at tt (the deck with doubled wire loads that the loop bench composed on 0129d6d with the new path, 6 ps) the latches started high took 11,223 transient iterations against 11,248, in 5,010 time points either way.

## 9. Result

### 9.1 Loop bench with the new reset path

The loop bench ran on commit bec822f (the new reset path, with the input latches of both loop decks started high) at each corner, `taskset -c N signoff sim signoff/pll.toml loop --corner CORNER -j 1 --out build/signoff/loop_CORNER` (schematic, both wire scales, one core each, three at once beside other runs). Every side run ran to its end. The rows are listed below.

| Row | tt | ss | ff | tt, wire x 2 | ss, wire x 2 | ff, wire x 2 |
|---|---|---|---|---|---|---|
| locked | 1 | 1 | not measured | 1 | 1 | 1 |
| count_ok, sign_ok | 1, 1 | 1, 1 | not measured | | | |
| power_mw | 1.5014 | 1.1145 | not measured | 1.5588 | 1.1822 | 2.3333 |
| step_err_pct | 5.035 | 4.959 | not measured | | | |
| ring_gain_err_pct | 2.068 | 3.526 | not measured | | | |
| pfd_on_time_ps (pump fit) | 40.40 | 53.56 | 31.35 | | | |
| processor s (/usr/bin/time) | 3230 | 3376 | 2703 (stopped) | with tt | with ss | with ff |

At ff with single wire loads the settling run stopped at 10.04 ns on "timestep too small" at node iref, at the PFD's reset after the third reference edge, and the bench failed. Hand runs of that deck (20 ns, one core) are listed below.

| PFD | Start | Ceiling and options | Result | Time points |
|---|---|---|---|---|
| new | new | 6 ps | stopped at 10.04 ns | |
| new | old | 6 ps | stopped at 10.04 ns | |
| as built | new | 6 ps | ran | 3,343 |
| as built | old | 6 ps | ran | 3,343 |
| new | new | 6 ps, KLU, or itl4 = 20 or 50 | stopped at 10.04 ns | |
| new | new | 6 ps, chgtol = 1e-16 | stopped at 18.04 ns | |
| new | new | 6 ps, chgtol = 1e-17 | ran | 4,111 |
| new | new | 6 ps, chgtol = 1e-18 | ran | 4,696 |
| new | new | 5 ps | ran | 4,009 |

The new path's sharper reset edges take the one picosecond of room that the settling deck had at ff (doc/notes/settle-step-ceiling.md, section 5). The whole ff run at 5 ps (1.086 us) locked: locked 1, lock_time_us 0.3020, phase_error_spread_ps 0.234, step_err_pct 2.906 (read by measure.loopcheck settle and measure.agreement with the pump current and gain of the same bench run), in 217,209 time points and 533.5 user seconds on a shared core. A 5 ps ceiling at every corner would cost every settling and spur run about a fifth more processor time, so the path was first taken back out of spice/pfd.sp (commit 368e697, section 9.3).

### 9.2 What landed

The new reset path is in spice/pfd.sp. The settling deck takes its step ceiling from the run control (settle_ceiling in scripts/loop_common.tcl): 5 ps when the corner's header includes the fast models, and 6 ps otherwise. Only ff and the two fast cross corners pay for the lower ceiling, because only there do the new reset edges fail a 6 ps step. Both loop decks start each PFD input latch in the state its input holds (section 7.4), and the upb and dnb check of section 4 is in measure.pumpfit. With the path as built and the 6 ps ceiling, the spur run at ff stopped at its first time point when the settling deck started its latches high (commit 5a5861c went back to the low start there); with the new path and the 5 ps ceiling the same start ran at ff, as the runs below show, and the landed settling deck starts them high.

The pll bench ran on the landed tree at every corner, `taskset -c N signoff sim signoff/pll.toml pll --corner CORNER -j 1 --out build/signoff/land_pll_CORNER` (schematic, both wire scales), and met every row it judges. Its figures are listed below. lock_time is a stretch row and is missed as before.

| Corner | Wire scale | pfd_on_time_ps | spur_dbc | bw_mhz | pm_deg | jitter_ps |
|---|---|---|---|---|---|---|
| tt | 1 | 40.40 | -83.250 | 4.2918 to 6.2844 | 62.062 | 1.6545 |
| ss | 1 | 53.56 | -61.226 | 4.3132 to 6.3157 | 61.433 | 1.9337 |
| ff | 1 | 31.35 | -80.053 | 4.7135 to 6.9002 | 60.728 | 1.3096 |
| tt | 2 | 50.95 | -84.005 | | | not judged |
| ss | 2 | 68.41 | -62.427 | | | not judged |
| ff | 2 | 38.71 | -79.893 | | | not judged |

Over the six the on-time spans 31.35 to 68.41 ps (2.18 to 1) against 46.50 to 114.55 ps (2.46 to 1) before (section 3). The jitter estimate falls by 2.3 to 3.2% against the runs of the path as built in section 9.3.

The loop bench at tt and ss, with the new path at the 6 ps ceiling, is the run of section 9.1 (commit bec822f), whose decks at those corners equal the landed ones, and met every row. At ff the settling run of the landed tree's loop bench (the deck composed by `signoff sim signoff/pll.toml loop --corner ff -j 1 --out build/signoff/land_loop_ff`, 1.086 us at 5 ps) was also run on its own in plain ngspice on one core: it ran whole in 217,209 time points and 474.7 user seconds, and measure.loopcheck settle read locked 1, lock_time_us 0.3020, phase_error_spread_ps 0.234 and phase_error_final_ps 14.046. The settling run at ff at 6 ps took about 365 processor-seconds on the path as built (doc/notes/settle-step-ceiling.md, section 4), so the lower ceiling adds about 110 s there. The whole loop bench at ff on the landed tree is read in the clean-clone run named in the datasheet.

### 9.3 Runs on the path as built

Before the path landed, the branch kept the path as built and added the start of the up latch in bench/loop_lock.sp (section 7.4) and the upb and dnb check of section 4. The check was also run on a broken copy by hand: the pump fit deck of the tt loop bench run of section 9.1, with upb's pull-down (Nupoutb) cut from 6 fins to 1 in a copy of spice/pfd.sp, gave an on-time that the up and dn check passes, and measure.pumpfit refused it ("the upb pulse clears at 0.149 of vdd"). The same deck with spice/pfd.sp as built read 63.92 ps, as the pll bench does.

The pll bench ran on commit 368e697 at tt and ss, whose spur runs started the settling deck's latches high, and on 5a5861c at ff, whose settling deck starts them low as on main, `taskset -c 3 signoff sim signoff/pll.toml pll --corner CORNER -j 1 --out build/signoff/final_pll_CORNER` (final2_pll_ff at ff), schematic. The rows are listed below, with the on-time of the pump fit. lock_time is a stretch row, missed before this change as well (29.192 us at tt, section 5).

| Corner | Wire scale | pfd_on_time_ps | spur_dbc | bw_mhz | pm_deg | jitter_ps | bw_all_mhz | lock_time_us |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 63.92 | -80.382 | 4.2918 to 6.2844 | 62.062 | 1.7007 | 4.9921 to 5.4455 | 28.936 |
| ss | 1 | 87.18 | -61.146 | 4.3132 to 6.3157 | 61.433 | 1.9809 | 5.8235 to 6.5379 | 29.192 |
| ff | 1 | 47.68 | -74.088 | 4.7135 to 6.9002 | 60.728 | 1.3531 | 3.9639 to 4.9494 | 29.192 |
| tt | 2 | 83.43 | -79.441 | 4.3242 to 6.3319 | 62.213 | not judged | 4.9652 to 5.3905 | 29.192 |
| ss | 2 | 115.32 | -62.269 | 4.4779 to 6.5567 | 61.767 | not judged | 6.0331 to 6.4038 | 29.192 |
| ff | 2 | 61.04 | -74.899 | 4.7534 to 6.9582 | 60.765 | not judged | 4.0253 to 4.9384 | 29.192 |

The on-time at each corner and wire scale is compared below. Before is the pll bench of commit 5b73df9 (section 3). The new path's figures are the pump fits of the loop bench runs of section 9.1 (single wire loads only, since that bench fits the pump there alone) and, in brackets, the pll bench of commit 9415eb9 (section 3). As built is the pll bench above, at the lock points of this branch.

| Corner | Wire scale | Before (ps) | New path (ps) | As built on this branch (ps) |
|---|---|---|---|---|
| ff | 1 | 46.50 | 31.35 (30.39) | 47.68 |
| tt | 1 | 61.41 | 40.40 (38.28) | 63.92 |
| ss | 1 | 86.48 | 53.56 (52.99) | 87.18 |
| ff | 2 | 59.80 | (37.69) | 61.04 |
| tt | 2 | 80.77 | (48.63) | 83.43 |
| ss | 2 | 114.55 | (67.73) | 115.32 |

The loop bench ran on commit 368e697 (reset path as built, the up latch started high in the transistor runs and both latches started high in the settling runs), `taskset -c N signoff sim signoff/pll.toml loop --corner CORNER -j 1 --out build/signoff/final_loop_CORNER`, schematic, both wire scales. Its rows at tt and ff are listed below, and all are met. The run at ss was stopped to give its core to the pll bench, so at ss the loop rows come from the run of section 9.1 (new path, all met) only.

| Row | tt | ff | tt, wire x 2 | ff, wire x 2 |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| count_ok, sign_ok | 1, 1 | 1, 1 | | |
| power_mw | 1.5013 | 2.2813 | 1.5586 | 2.3332 |
| step_err_pct | 4.853 | 6.384 | | |
| ring_gain_err_pct | 2.068 | 3.250 | | |

### 9.4 Processor time

No run of main's benches was made beside these, and the machine carried three of these benches and other runs at once, so the bench totals below differ from the recorded ones by the load as well. The last column is the two-core sign-off run of c7a8678 (doc/runtimes.rst, section 1.3), whose loop and pll decks equal those of main. The runs' own columns are ngspice processor seconds summed over each run folder, sampled from /proc every 0.5 s.

| Bench folder | Commit of the run | Processor s | c7a8678 (s) |
|---|---|---|---|
| loop tt | 368e697 | 1634 | 1329 |
| loop tt, wire x 2 | 368e697 | 1096 | 869 |
| loop ff | 368e697 | 1583 | 1236 |
| pll tt and tt, wire x 2 | 368e697 | 520 (/usr/bin/time) | 375 |
| pll ss and ss, wire x 2 | 368e697 | 453 (/usr/bin/time) | 345 |
| pll ff | 5a5861c | 205 | 201 |
| pll ff, wire x 2 | 5a5861c | 173 | 176 |

The changed runs were also compared in pairs on the same deck. The lock-point run at ff (pass1_28 of the final loop run, 4.7 ns) took 2,371 time points with either start of the up latch, and 9,238 transient iterations against 9,239 with the old start (44.5 and 41.2 user seconds, one after the other on one core). The settling deck's pair is in section 8. The start therefore adds no work, and the pump fit deck writes two more vectors only. In the runs above the settling run took 473 s at tt and 378 s at ff, lock_28_early 403 s and 421 s, lock_27_late 347 s and 364 s, pass1 runs 46 to 56 s, the six side runs 18 to 42 s each and the pump fit 22 to 32 s.

The following was not run or not changed:

- a PFD that keeps the settling deck's 6 ps ceiling at ff, or a settling deck that holds the new path at ff without more processor time;
- the cross-corner sweep (slow and cold, fast and hot at low supply), where the swing margin of section 4 has not been read;
- the loop bench at ss on the reset path as built;
- the pump_mc bench and the filter_swap fault on these commits;
- the whole loop bench at ff on the landed tree outside the clean-clone run, and the loop bench at either wire scale at ss and ff with doubled wires on it.
