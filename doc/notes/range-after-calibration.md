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

The room of an N is the distance from N x 250 MHz to the window end that the drift moves it towards, in percent of N x 250 MHz. A warmer ring runs slower, so a die taken hot is measured to the band's top end, and a die taken cold to its bottom end. A target outside the window has a negative room. drift_margin_pct is the smallest room over N, and at tt over both temperatures. The bench writes the table of every N to range_table.json in its run folder.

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

No fix is made here. The review names three: a band choice that leaves room on the side of the drift, a ring whose frequency drifts less with temperature, or tracking of the band in LOCKED. The review's hand runs found a band that holds the target at both ends of the range for every N at ff and ss, with as little as 0.4% at ss. drift_tracking stays missed until one of them lands.
