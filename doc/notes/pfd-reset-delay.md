# PFD reset delay and the spread of the on-time

## 1. Design

The tri-state PFD (spice/pfd.sp) clears both states when up_on and dn_on are high together. Their NAND (reset_b) is delayed by three inverters (delay1, delay2, reset), and reset pulls the up_x and dn_x latches low, which clears up_y and dn_y and turns up and dn off. The on-time is the width of the up and dn pulses that aligned ref and fb edges leave, read at half the supply by measure.pumpfit from the pump fit's PFD run (pfd_on_time_ps).

The reset path as built is listed in the table below. Every device has l = 20n.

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

upb and dnb are not written by the pump fit deck. A hand run like those of section 2, on spice/pfd.sp of commit ff9e2b8, gives at ff upb down to -0.017 vdd and dnb to -0.029 vdd, held within 5% of ground for 18.5 and 16.2 ps, and at ss with doubled wires 35.9 and 33.7 ps.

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

## 7. Closed loop

The loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt --at wire_scale=1.0 -j 1 --out build/signoff/loop_after_tt`, commit 20ef5cd, schematic) failed after 963 s, and none of its rows was measured. The calibration, the lock-point runs of N = 27 and 28 and the pump fit ran (on-time 38.28 ps, as in the pll bench). The ring-gain side run above the lock point of N = 28 (side_28_hi, the whole core in transistors with the reference held low) then stopped at 1.0536 ns with "Timestep too small ... trouble with node vpre2#branch", the source of the preset's third bit.

Hand runs of that deck, with only the PFD in its cells netlist changed, are listed below.

| PFD in the deck | Result |
|---|---|
| 5b73df9 (as built before) | ran to its end, 1.857 ns |
| slvt chain, latch devices as before | ran to its end |
| rvt chain as before, pull-down 3 and clear 4 fins | ran to its end |
| ff9e2b8 (both changes) | stopped at 1.0536 ns, as in the bench |

The side runs side_28_lo, side_16_hi and side_23_hi of the same bench, run by hand with the PFD of ff9e2b8, ran to their ends. In the stopping run the PFD is idle when the steps collapse. fb fell at 0.906 ns, up, dn and reset stay within 5 mV of ground, and vctrl sits at 0.4363 V. The time step had fallen to 16 fs by 1.0535 ns. The stop therefore comes from the solver and not from the PFD's function. It is the same kind of stop as the one recorded in the note "Transistor run stopped at preset code 0" (vpre1#branch at code 0), here at code 3, and a small change of capacitance in the PFD moves it into view. It is not mended. The loop bench must pass before this change lands, and the cure belongs to the bias mirror's preset tree or to the side runs' solver settings, neither of which is part of the PFD.

## 8. Open

The following was not run or not changed:

- a passing loop bench at any corner (section 7), so lock, count, correction, power, model_agreement and ring_gain_agreement are not measured on this change;
- the cross-corner sweep (slow and cold, fast and hot at low supply), where the swing margin of section 4 has not been read;
- a planted bug for the full-swing check under tests/faults/, which would hold a copy of section 4's broken PFD;
- upb and dnb in the pump fit deck's waveform file (bench/pump_fit.sp), so that the check could read all four switch gates;
- the datasheet and performance tables, whose spur and jitter figures come from runs before this change.

## 9. Not landed

The reset path of section 1 is kept out of spice/pfd.sp for now: the loop bench must run with it before it lands, and at tt it stops in the side run side_28_hi (section 7). spice/pfd.sp holds the reset path as built before (NAND and three minimum rvt inverters, one-fin reset pull-downs, two-fin clear devices), so the on-time of the sign-off run is that of the "before" column of section 3. The on-time reading's full-swing check (measure/pumpfit.py) has landed. Case 39 stays open until the solver stop is mended in the preset tree or the side runs.
