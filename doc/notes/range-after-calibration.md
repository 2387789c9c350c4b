# Calibrated band lost over the temperature range

## 1. Failure

A die is calibrated once, at the temperature it starts at, and must then hold lock while it warms or cools through -40 to 125 C. The band that the controller picks must therefore still reach N x 250 MHz inside the control window (0.15 V to vdd - 0.15 V) at the other end of the range. It does not. The ring's frequency at fixed control moves by about 14% at ff and 11.5% at ss over the range, while a band steps by about 1.23:1. The band search keeps the band whose count at the preset is nearest the target, so the lock point can sit up to about half a band step from the middle of the window, on the side the drift then takes it. drift_tracking is missed at tt, ss and ff.

## 2. Bench

The range bench (scripts/range_bench.tcl, measure/drift.py) builds the one calibration of every bench (hold steps, oscillator sweep and replay, by calibrated_curve in scripts/loop_common.tcl) and takes from the replay the band and lock point of each N from 16 to 28. Each distinct picked band is run at both window ends in the circuit of bench/osc_sweep.sp, with osc_sweep's control and edge window, at the other end of the temperature range. Only the temperature changes. Each run uses a copy of the corner's header with its .temp line replaced, so it keeps the corner's models, supply and passives. All points of one temperature are one ngspice run.

The table lists the runs of one corner.

| Run | Content | Corners |
|---|---|---|
| hold_steps, search_0, taps_0, lock_0 | the one calibration | tt, ss, ff |
| at_m40c | picked bands at 0.15 V and vdd - 0.15 V, -40 C | tt, ss |
| at_125c | picked bands at 0.15 V and vdd - 0.15 V, 125 C | tt, ff |
| div_top | divider at 1.05 times band 7 at vctrl = vdd, N = 16 and then 27 | every corner and wire scale |
| top_0 | band 7 at vctrl = vdd alone | wire_scale 2.0 only |

Every point reads back the code inputs and vctrl over its edge window, and the temperature from ngspice's "Doing analysis at TEMP" line of its own transient. measure.drift refuses a point whose temperature, band or vctrl differs from the one asked for, or that has no temperature line, and deck::run fails the bench with the log's line on an aborted run.

The room of an N was first the distance from N x 250 MHz to the window end that the drift moves it towards, in percent of N x 250 MHz: a warmer ring ran slower, so a die taken hot was measured to the band's top end, and a die taken cold to its bottom end. With the rising source of section 5 a band can run faster when warm at some corner and control voltage, so the side of the drift is no longer known from the temperature, and the room is now the distance to the nearer window end, which is never larger. A target outside the window has a negative room. drift_margin_pct is the smallest room over N, and at tt over both temperatures. The bench writes the table of every N to range_table.json in its run folder.

Since the fix of section 5 the bench also runs the picked bands' window ends at the corner's own temperature (at_own), from which the model (model/tracking.py) reads the held range of every N, and runs the band of the smallest room again at the other temperature at four points about its drifted lock point (side_125c or side_m40c), from which the model reads the loop there (section 6).

The divider headroom run (div_top) moved here from the pll bench, unchanged. With doubled wire loads only divider_headroom_wire2 reads the bench, so there it runs band 7 at vctrl = vdd alone and then div_top.

## 3. Results

Every figure in this section is from the schematic. It comes from `signoff sim signoff/pll.toml range --corner X` for X = tt, ss and ff with the bench of commit 2a7ef71, and from `--corner tt --at wire_scale=2.0` on commit 7bcb69d, whose bench is the same. A second tt run on 7bcb69d printed the same tables.

The table gives the figures of each corner.

| Corner | Calibrated at | Taken to | Picked bands | drift_margin_pct | Worst N | div_top_ok (wire_scale 1 / 2) |
|---|---|---|---|---|---|---|
| tt | 25 C | -40 C and 125 C | 3, 4, 5 | -0.179 | 19, at 125 C | 1 / 1 |
| ss | 125 C | -40 C | 5, 6, 7 | -2.826 | 25 | 1 / 1 |
| ff | -40 C | 125 C | 0, 1, 2, 3 | -9.547 | 21 | 1 / 1 |

The picked bands span the following at the other temperature, at 0.15 V and vdd - 0.15 V (GHz).

| Corner | Temperature | Band | Bottom | Top |
|---|---|---|---|---|
| tt | -40 C | 3 | 3.795 | 5.408 |
| tt | -40 C | 4 | 4.670 | 6.645 |
| tt | -40 C | 5 | 5.692 | 8.077 |
| tt | 125 C | 3 | 3.417 | 4.742 |
| tt | 125 C | 4 | 4.184 | 5.799 |
| tt | 125 C | 5 | 5.068 | 7.004 |
| ss | -40 C | 5 | 3.985 | 5.684 |
| ss | -40 C | 6 | 5.078 | 7.218 |
| ss | -40 C | 7 | 6.427 | 9.057 |
| ff | 125 C | 0 | 2.790 | 3.887 |
| ff | 125 C | 1 | 3.412 | 4.749 |
| ff | 125 C | 2 | 4.120 | 5.728 |
| ff | 125 C | 3 | 4.905 | 6.807 |

The room of each N is given below in percent, with the band and lock point that the replay picks.

| N | tt band | tt lock (V) | tt at -40 C | tt at 125 C | ss band | ss lock (V) | ss at -40 C | ff band | ff lock (V) | ff at 125 C |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 3 | 0.2899 | 5.14 | 18.54 | 5 | 0.2535 | 0.38 | 0 | 0.3900 | -2.83 |
| 17 | 3 | 0.3329 | 10.72 | 11.57 | 5 | 0.2998 | 6.24 | 0 | 0.4589 | -8.55 |
| 18 | 3 | 0.3798 | 15.68 | 5.37 | 5 | 0.3473 | 11.45 | 1 | 0.3254 | 5.53 |
| 19 | 3 | 0.4408 | 20.11 | -0.18 | 5 | 0.4055 | 16.11 | 1 | 0.3634 | -0.03 |
| 20 | 4 | 0.3024 | 6.61 | 15.97 | 6 | 0.2459 | -1.56 | 1 | 0.4087 | -5.02 |
| 21 | 4 | 0.3372 | 11.06 | 10.45 | 6 | 0.2835 | 3.28 | 1 | 0.4717 | -9.55 |
| 22 | 4 | 0.3758 | 15.10 | 5.43 | 6 | 0.3202 | 7.67 | 2 | 0.3319 | 4.14 |
| 23 | 4 | 0.4228 | 18.79 | 0.85 | 6 | 0.3605 | 11.69 | 2 | 0.3635 | -0.39 |
| 24 | 5 | 0.2931 | 5.13 | 16.73 | 6 | 0.4092 | 15.37 | 2 | 0.4003 | -4.54 |
| 25 | 5 | 0.3225 | 8.92 | 12.06 | 7 | 0.2477 | -2.83 | 2 | 0.4473 | -8.35 |
| 26 | 5 | 0.3521 | 12.43 | 7.75 | 7 | 0.2786 | 1.13 | 3 | 0.3246 | 4.73 |
| 27 | 5 | 0.3857 | 15.67 | 3.76 | 7 | 0.3088 | 4.79 | 3 | 0.3509 | 0.85 |
| 28 | 5 | 0.4263 | 18.68 | 0.06 | 7 | 0.3403 | 8.19 | 3 | 0.3795 | -2.75 |

The review's failing cases hold. At ff and 125 C, N = 17, 21 and 25 lie above the tops of bands 0, 1 and 2 (4.25 against 3.887, 5.25 against 4.749 and 6.25 against 5.728 GHz). At ss and -40 C, N = 20 and 25 lie below the bottoms of bands 6 and 7 (5.0 against 5.078 and 6.25 against 6.427 GHz). Every band edge of the review's hand runs (ff at 125 C, bands 0 to 2, and ss at -40 C, bands 6 and 7) is met to the printed digit, as is the ff lock point of N = 21 (0.4717 V). Nine of thirteen N fail at ff and two at ss. At tt the cold side keeps at least 5.1% everywhere, and the hot side misses only at N = 19 (band 3, lock at 0.4408 V) and leaves 0.06% at N = 28.

## 4. Cost

The table gives the processor time of each bench run, summed over the bench's own process and every run it waited for (sampled from /proc during the runs above), and of the temperature decks alone from hand runs of the bench's decks in plain ngspice under /usr/bin/time. Each run uses one ngspice thread.

| Corner | Bench (s) | Temperature decks (s) |
|---|---|---|
| tt | 289.3 | 17.8 (-40 C), 17.2 (125 C) |
| ss | 289.3 | 34.3 (-40 C) |
| ff | 313.4 | 13.4 (125 C) |
| tt, wire_scale 2.0 | 170.0 | none |
| ss, wire_scale 2.0 | 176.4 | none |
| ff, wire_scale 2.0 | 190.5 | none |

The six runs of CI sum to 1,429 s. div_top is most of every run. Each temperature deck runs its bottom ends first and then its top ends, so that every point but the first of each end takes its run length from the point before it.

## 5. Fix

The loop that follows the drift is the ring's own: a third current source in each stage whose current rises with temperature, and a band search that keeps the lock point near the log middle of its band. No tracking in LOCKED was built.

The attempts below were scratch benches: the circuit of bench/osc_sweep.sp in plain ngspice, every band at 0.15, 0.25, 0.35, 0.45 V and vdd - 0.15 V, at tt, ss and ff, each at -40, 25 and 125 C. doc/tools/fixed_control.py is the kept form of that bench (make fixed-control). Each variant was judged by its drift at fixed control (f(-40 C) / f(125 C) - 1 at 0.35 V, bands 0 and 7), by its spans and overlap, and by the room of a simplified search (the band nearest a target at mid-window, no monitor counts) on the same points, with the room to the nearer end. The rising source's gate is held by a resistor divider from vdd, so the resistors' spread leaves it alone.

| Attempt | Rising source | Tuned / fixed fins | Drift at 0.35 V, tt (b0, b7) | Drift ss | Drift ff | Span ss | Result |
|---|---|---|---|---|---|---|---|
| none (the ring before) | none | 52 / 52 | 9.2, 13.4% | 6.2, 11.0% | 12.1, 15.3% | 1.37 | misses at tt, ss and ff |
| 1 | slvt, 60 fins at 0.357 vdd | 52 / 46 | 3.4, 7.7% | 0.2, 5.1% | 6.8, 10.1% | 1.28 | the fixed rising current narrows the bands at ss until they barely overlap |
| 2 | slvt, 90 and 120 fins | 52 / 40 and 34 | -2.4, 2.1% (120) | -6.4, -1.3% | 1.8, 5.3% | 1.25 | ss over-corrected while ff is still short: slvt's share does not grow from ss to ff as the drift does |
| 3 | slvt, 60 to 120 fins, wider tuned source | 62 to 80 / 26 to 34 | 1.5, 5.9% (60) | -1.6, 3.4% | 4.9, 8.3% | 1.44 | spans restored, but the ring's gain rose by up to 55%, past what pump code 0 can take back |
| 4 | lvt, 300 fins at 0.28 vdd | 58 / 40 | -0.7, 3.6% | -1.4, 3.4% | 0.1, 3.5% | 1.42 | the drift nearly equal at every corner; gain up to 36% higher |
| 5, built | lvt, 320 fins at 0.28 vdd | 54 / 44 | -0.3, 4.0% | -1.0, 3.9% | 0.5, 3.9% | 1.36 | gain up to 20% higher; overlap 27.5% at ss |

The drift at fixed control of the ring before and of the built one, at every band and five control voltages, is recorded by make fixed-control in doc/fixed_control/before.rst and after.rst (included in the datasheet, section 8.1). The built ring's drift is small at mid-window only: bands 0 and 7 read -0.9 to +4.1% at 0.35 V at every corner, but -7.8 to -2.7% at 0.25 V and +6.0 to +11.9% at vdd - 0.15 V, because the rising current is a larger share of the stage's current near the window's foot and a smaller one at its top. The centred lock point is what keeps the room.

lvt held below threshold was kept because its share of the stage's current grows from ss to ff, as the drift to be corrected does: a linear estimate from attempt 1 put the fins that meet the drift at 299, 337 and 344 at ss, tt and ff for lvt at 0.28 vdd, against 84, 114 and 141 for slvt at the same ratio.

The band search alone could not have done it: on the ring before, no aim from 0 to 10% above the target at mid-window met all three corners of the simplified search; ss kept -1.6% at best and ff -0.02% at best. On the built ring it left 3.5, 8.6 and -0.3% at tt, ss and ff aiming at the target itself, and 3.8, 5.0 and 4.6% aiming 5% above it. The search's count target is 269 in place of 256 (rtl/band_search.sv; the replay reads it from there), and the bands that the oscillator sweep takes taps of follow it (measure.fits bands).

The divider's thermal noise reached the ring through the rising sources' gates: with 10 kOhm and no capacitor the ring's white phase-noise coefficient at ss, read by the ring noise bench at 1 MHz, rose from 5337 (the ring before) to 8516, and to 5732 with a noiseless source in the divider's place (the ring noise deck of that run, by hand). 50 pF across it gave 7270 and a jitter estimate of 2.11 ps at ss, against 2.25 ps without it (pll bench at ss, commits 2356a6c and 984268a). The divider is now 2.5 kOhm with 200 pF, a pole at 1.6 MHz that settles with 100 ns inside the controller's 1 us BIAS wait.

Results with the built ring and search, each from `signoff sim signoff/pll.toml BENCH --corner X` in a copy of the tree (schematic):

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| drift_margin_pct | 3.749 | 4.966 | 4.604 | range, commit 50e9972 |
| held over the whole range | 13 of 13 N | 13 of 13 N | 13 of 13 N | range, commits 984268a (tt) and 2356a6c (ss, ff) |
| band overlap | 47.1% | 27.5% | 56.5% | osc, commit 984268a |
| loop bandwidth at N = 28, box | 4.28 to 6.26 MHz | 4.30 to 6.30 MHz | 4.71 to 6.90 MHz | pll, commits 984268a (tt, ss) and 2356a6c (ff) |
| phase margin, worst N | 62.1 deg | 61.4 deg | 60.7 deg | pll, same runs |
| jitter estimate | 1.77 ps | 2.25 ps (10 kOhm, no capacitor), 2.11 ps (50 pF) | 1.37 ps | pll, same runs and 2356a6c at ss |

The figures of the clean-clone run are in the datasheet's section 8 and in doc/range_table.rst, generated from that run.

## 6. What stays open

The loop at the drifted lock point misses the bandwidth box at tt and ff, and the phase margin at ff. The range bench's side runs find the lock point of the smallest room's N moving along its band to where the ring's gain is much lower. With the pump code calibrated at the corner's own temperature, the model reads (range bench of the two-core clean-clone run of commit c7a8678, schematic):

| Corner | N, taken to | Lock point and gain, own temperature | Lock point and gain, other end | Bandwidth over the box | Worst phase margin |
|---|---|---|---|---|---|
| tt | 27, 125 C | band 6, 0.2666 V, 10.29 GHz/V | 0.2125 V, 6.21 GHz/V | 2.63 to 3.80 MHz | 57.5 deg |
| ss | 25, -40 C | band 7, 0.2180 V, 6.34 GHz/V | 0.2471 V, 7.14 GHz/V | 4.95 to 7.24 MHz | 60.3 deg |
| ff | 23, 125 C | band 2, 0.3886 V, 7.62 GHz/V | 0.4544 V, 2.81 GHz/V | 1.69 to 2.37 MHz | 48.9 deg |

The rows loop_bandwidth (3 to 8 MHz at N = 28) and phase_margin (55 deg at every N) are judged at the calibrated point, where they are met; these figures are the temperature issue's check of the loop after the drift, and they stand in signoff/pending as drifted_loop.

Cause: the ring's gain itself falls as the die warms. The rising source's current does not tune, and the tuned source's transconductance falls with temperature, so at fixed control the gain falls while the frequency holds. A scratch bench of the built ring at ff (the circuit of bench/osc_sweep.sp, band 2) read 7.04 GHz/V between 0.35 and 0.45 V at -40 C, 5.63 at 25 C and 3.74 at 125 C, and the slope over the window's top 135 mV fell from 3.23 to 2.02 GHz/V. The pump current calibrated at -40 C then leaves the loop gain about half of its aim at 125 C. Every ring's gain falls as it warms: between 0.35 and 0.45 V, bands 0, 3 and 7 lost a factor of 1.47 to 1.53 from -40 to 125 C at every corner on the ring before (the scratch bench of section 5), and lose 1.70 to 1.93 on the built one (make fixed-control's run of commit ab8b469, build/fixed_control/fixed_control.json), so the rising source makes a fall that was already there about a quarter larger. Switches of 130 fins in place of 104 (the same bench) raised the gains to 7.97, 6.44 and 4.40 GHz/V, the same ratio, so they were not taken. At tt the lock point of N = 27 falls into the band's foot, where the tuned source is near its threshold.

The fix is a pump current that rises with temperature as the ring's gain falls (a rising branch in the pump's bias), or a controller that recalibrates the pump code as the ring drifts. Neither was built. A first run of the side points at ff (commit 2356a6c) lay 55 mV above the lock point, because they were placed on a straight line between the window's ends; they now follow the own curve's shape and bracket it.
