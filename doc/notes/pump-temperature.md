# Loop gain over temperature after one calibration

## 1. Failure

The controller calibrates the pump code at the die's own temperature, and the die may then move anywhere in -40 to 125 C. The ring's gain at a held frequency moves 1.7 to 1.9 times over that range (8.17 to 14.06 GHz/V at ss N = 28 cooled from 125 C, 7.62 to 2.81 GHz/V at ff N = 23 warmed from -40 C, design review, sixth round, case 48). With a pump current fixed by iref, the loop calibrated at one end leaves its bandwidth and phase margin at the other. The range bench judged at every N (doc/notes/drift-every-n.md, commits ee0ab65 and 91a29e4, schematic with the model on its fits) reads drift_bw_mhz 3.008 to 6.940, 7.383 to 10.689 and 3.006 to 4.376 MHz and drift_pm_deg 57.08, 49.24 and 49.69 deg at tt, ss and ff, against 3 to 8 MHz and 55 deg.

## 2. Attempt 1: a pump current that rises with temperature (analysis)

The GAIN step reads the count step between preset taps and sets the code on the assumption that the code's current is its nominal value. If the pump current is k(T) times nominal, the calibrated Icp x Kvco / N is k(T0) times its aim at the calibration temperature T0. A reference that follows the ring's gain needs k(125 C) / k(-40 C) of about 1.8, so the aim would be missed by up to about +-30% wherever the die is calibrated.

A PTAT core alone (delta Vgs of 8:1 lvt devices over a resistor, scratch bench of bias_mirror with the pump at code 0 at the tt, ss and ff headers) shows why this can look right on the benches. Its current follows 1 / res_scale, and the slow corner is hot with res_scale 1.2 while the fast corner is cold with res_scale 0.8, so at each corner's own temperature the current is within 1% of tt's at 25 C (k = 1.008 at ss, 1.003 at ff). A die at tt calibrated at 125 C would still be 27% high. This design was not built.

## 3. Design

One reference current I sets both the pump's units and the spacing of the preset taps (spice/bias_mirror.sp).

- The preset taps 4 to 11 stand I times 5 kOhm apart about tap 7, which a 10k / 10k divider holds at vdd/2. I enters at tap 11 and leaves at tap 4, so the divider carries only the mismatch of the two copies. At tt and 25 C the step is about 49 mV, where the earlier vdd/14 ladder gave 50 mV.
- The GAIN step then reads Kvco times I x R for its count step, and the code's current is a multiple of I, so the calibrated Icp x Kvco is the aim over R at whatever temperature, process and supply the die is calibrated. The resistor's spread cancels against the loop filter's, so the calibrated unity-gain frequency no longer moves with res_scale.
- After calibration the pump current follows I(T). I is made to rise with temperature, as the ring's gain falls.

The RTL is unchanged. The replay, the benches and the model read the reached taps from the transistor hold steps, as before, and the oscillator curve is now swept at those taps rather than at vdd x tap / 14 (scripts/loop_common.tcl). The hold fit keeps them to 0.1 mV, the sweep's step. model/report.py reads the gain spread against the aim that the reached tap step and the measured code step stand for, so the spread shows the calibration's own error.

The bias block's noise reaches the filter through the pump. The pump fit keeps every device's noise contribution, and measure/pumpfit.py splits off the bias block's share, 0.1 to 0.5% of the pump's output noise power between 1 kHz and 10 MHz in the pll bench runs of section 4, because up and dn share the reference and its noise cancels while both are on. The model carries it as its own jitter source (model/jitter.py, "bias").

## 4. Attempt 2: the PTAT core less half of iref

I was the PTAT core's current less half of iref, 10 uA at tt and 25 C, which steepened the rise to about twice over the range (pump code 0 at 29.5 / 42.3 / 61.4 uA at -40 / 25 / 125 C, tt, scratch bench).

`signoff sim signoff/pll.toml pll` at tt, ss and ff on commit 6153797, against the two-core clean-clone run of commit 1be7d97 (model on the schematic fits):

| Figure | tt | ss | ff |
|---|---|---|---|
| Tap step reached | 50.38 mV | 56.58 mV | 42.14 mV |
| Gain spread, before | -1.8 to +7.7% | -5.9 to +6.9% | -3.1 to +23.7% |
| Gain spread | -5.5 to +10.2% | -5.4 to +6.4% | -4.2 to +5.1% |
| Bandwidth over the box at N = 28, before | 4.29 to 6.28 MHz | 4.31 to 6.32 MHz | 4.71 to 6.90 MHz |
| Bandwidth over the box at N = 28 | 4.42 to 6.48 MHz | 3.72 to 5.44 MHz | 4.89 to 7.16 MHz |
| Worst phase margin, before | 62.06 deg | 61.43 deg | 60.73 deg |
| Worst phase margin | 61.75 deg | 61.76 deg | 59.56 deg |
| Jitter estimate, before | 1.655 ps | 1.934 ps | 1.310 ps |
| Jitter estimate | 1.632 ps | 2.053 ps | 1.287 ps |

The gain spread at ff came back within the architecture's +-15%, because the ff corner is cold and its code 0 now carries less current. The box at ss sits lower because the model holds the pump's current over the passive box while the calibration has set Icp x Kvco for the corner's own resistor, so the model's box is the conservative one.

The range bench (`signoff sim signoff/pll.toml range --at wire_scale=1.0`, a tree of commit 72bb784 with the every-N range bench of commit 61c5b61 merged) read:

| Corner | drift_bw_mhz at N = 28 | drift_pm_deg | drift_margin_pct |
|---|---|---|---|
| tt | 3.549 to 6.273 | 56.75 (N = 22 cooled) | 1.960 |
| ss | 3.392 to 4.955 | 56.80 (N = 25 cooled) | 5.004 |
| ff | 6.003 to 8.754 | 55.41 (N = 16 warmed) | 4.521 |

drift_bandwidth was missed at ff. The pump rose 2.04 times from -40 to 125 C while the ring's gain at N = 28 fell only to 0.61 of its value, so the loop gain rose 1.24 times. At ff the ring's gain falls 0.38 (N = 23) to 0.62 (N = 16) times over N, so no one slope fits every N, and the slope had to come down.

drift_margin_pct at tt fell from 4.005 to 1.960%, because N = 22 moved from band 4 to band 5. Its two bands count nearly alike at mid-window, and tap 7, where the search counts, sat 1.6 mV lower (the divider carries the tap copies' mismatch).

## 5. Attempt 3: the PTAT core alone

I is the PTAT core's current alone, 10 uA at tt and 25 C (Rptat 10.4 kOhm), and iref now biases only the pump's amplifiers (pbias). Scratch bench of bias_mirror with the pump at code 0 and vctrl at vdd/2, one operating point at each temperature:

| Corner | Code 0 at -40 / 25 / 125 C | Tap step at -40 / 25 / 125 C |
|---|---|---|
| tt | 33.9 / 43.2 / 58.5 uA | 39.3 / 48.9 / 61.1 mV |
| ss | 28.0 / 35.3 / 46.6 uA | 38.7 / 47.4 / 57.8 mV |
| ff | 42.9 / 55.2 / 76.0 uA | 39.9 / 50.2 / 64.2 mV |

The code-0 current rises 1.72 (tt), 1.66 (ss) and 1.77 (ff) times over the range and the tap step 1.56, 1.49 and 1.61 times. Two effects part them: the pump's units gain about 10% on the tap sink from -40 to 125 C, and at 125 C the source into tap 11 has about 120 mV left and delivers less than the sink, so the taps above tap 7 close up. The calibration's aim therefore moves by about 10% between a die calibrated at -40 C and one calibrated at 125 C. A tap current taken from a replica of a pump unit at the pump's drain voltage, and a wider, weaker source into tap 11, would close it. Neither is built.

The benches on commit 73f0213 (`signoff sim signoff/pll.toml BENCH --corner C`, one corner a core, schematic with the model on its fits) read the figures below, against the two-core clean-clone run of commit 1be7d97 where a row was met before.

| Figure | tt | ss | ff |
|---|---|---|---|
| Tap step reached | 48.81 mV | 57.86 mV | 39.94 mV |
| Code step at the lock point | 5.086 uA | 5.578 uA | 5.035 uA |
| Gain spread | -2.1 to +7.7% | -4.4 to +6.0% | -1.8 to +8.8% |
| Bandwidth over the box at N = 28 | 4.28 to 6.27 MHz | 3.82 to 5.59 MHz | 5.15 to 7.53 MHz |
| Worst phase margin | 62.16 deg | 61.94 deg | 59.04 deg |
| Jitter estimate | 1.661 ps | 2.061 ps | 1.260 ps |
| Reference spur | -83.3 dBc | -61.3 dBc | -81.0 dBc |
| drift_bw_mhz at N = 28 | 3.780 to 5.720 MHz | 4.128 to 6.044 MHz | 5.532 to 8.082 MHz |
| drift_pm_deg | 59.48 deg | 59.73 deg | 57.99 deg |
| drift_margin_pct | 3.984% | 5.014% | 4.523% |
| Power at N = 28 (loop bench) | 1.469 mW | 1.094 mW | 2.230 mW |
| model_agreement | 5.01% | 4.52% | 8.26% |

Every row met before is still met, and the loop bench locks at every corner. drift_phase_margin is met at every corner, and the gain spread is within the architecture's +-15% at every corner, ff included (it was -3.1 to +23.7% there, pending as gain_spread_ff). drift_bandwidth is missed at ff by 1%: at N = 28 the pump rises 1.77 times from -40 to 125 C while the ring's gain falls to 0.61 of its value, so the loop gain rises 1.08 times, and the box's high-resistor corner reads 8.082 MHz. At ff the ring's gain falls 0.38 (N = 23) to 0.63 (N = 16) times over N, so one temperature slope leaves both ends of that spread about 25% from it, and the ff corner already sits high in its box because the calibration takes out the resistor's spread while the model holds the pump's current over the box.

The next step is a slightly flatter slope, a small share of a current that does not move with temperature in the reference (section 6). drift_bandwidth stays in signoff/pending with this attempt's figure, because this attempt is the design that landed.

The model's passive box holds the pump's current while it moves the resistor. The PTAT current follows 1 / res_scale, so on a real die a high resistor also lowers the pump's current and the box is narrower than the model's. The model was not changed for this, so the rows are judged on the wider box.

## 6. Attempt 4: an eighth of iref added to the PTAT core (landed)

A scratch tree of commit 73f0213 added an eighth of iref to the reference through a one-fin copy of pbias, and set Rptat to 11.2 kOhm for a 50 mV tap step at tt and 25 C. Scratch bench of bias_mirror: code 0 at 36.0 / 44.6 / 59.1 uA at -40 / 25 / 125 C at tt (1.64 times) and 44.4 / 55.6 / 74.9 uA at ff (1.69 times).

`signoff sim signoff/pll.toml range --at wire_scale=1.0` at tt, ss and ff, and `pll --corner ff`, on that tree (schematic with the model on its fits), gave the figures below.

| Corner | drift_bw_mhz at N = 28 | drift_pm_deg | drift_margin_pct |
|---|---|---|---|
| tt | 3.943 to 5.853 MHz | 58.69 deg | 1.940% |
| ss | 4.467 to 6.541 MHz | 59.32 deg | 5.014% |
| ff | 4.907 to 7.181 MHz | 59.37 deg | 4.523% |

At ff the pll bench read 4.78 to 6.99 MHz over the box at N = 28, a worst phase margin of 59.12 deg and a gain spread of -2.9 to +8.0%. Every drift row is met at every corner. At tt, N = 22 moved from band 4 to band 5 again (section 4), so drift_margin_pct fell to 1.94%, still met. On the same tree the loop bench (single wire loads) locked at tt, ss and ff with every row met (model_agreement 4.40, 4.63 and 11.08%, power 1.470, 1.095 and 2.227 mW), the pll bench met every binding row at tt and ss (4.40 to 6.44 and 3.94 to 5.76 MHz over the box, 61.82 and 62.08 deg), the logic bench passed at tt (monitor_err_pct 0.1146) and pump_mc read a worst static phase error of +69.4 ps at tt. The benches with doubled wire loads, the osc and div benches and the faults were not run on it. The session's whole two-core CI run was already under way on commit da4a5af, so this attempt landed in the next session, unchanged, with the logic bench's record (tests/cases/logic_reached.json) taken from the tt run above.

## 7. Cross corners

`make sweep` on commit 73f0213 (doc/cross_corners.rst) passed every run at the four crossings but the settling run at ss_cold (ss models at -40 C, 0.665 V, passives x 1.2), which ended with locked 0: its last cycles spread 10.07 ps against the lock check's 10 ps, with a final error of +15.6 ps and the pump at code 0, 27.7 uA. The run of commit 8abc5c1 locked there. The same settling run on the fourth attempt's tree (`tclsh scripts/sweep.tcl -corners ss_cold -benches settle`), with 30.1 uA, also ended with locked 0 (spread 11.8 ps, final +15.0 ps), so the lower pump current alone does not explain it. The cause was not analysed then, and the case stood in signoff/pending as cross_corner_ss_cold.

Cause and fix. The ss_cold run of commit ef7c50a (`tclsh scripts/sweep.tcl -corners ss_cold`, the landed reference) starts from preset 2 at 0.2892 V against a lock point of 0.3091 V, 19.9 mV below it, with the pump at code 0 (30.1 uA) and the filter at 1.2 times its values. The slow tail of doc/notes/ss-settling-tail.md carries a share of the error in proportion to the start error over R x Icp, and here the pump gives about half the current of the ss corner (59 uA there) through a resistor 1.2 times larger, so the tail at a given cycle is about twice the ss corner's. Its time constant, about 54 cycles, then needs about 54 x ln 2, some 40 cycles, more than the loop bench's wait of 365 cycles allows, and the run ended with the tail still falling (spread 11.8 ps over the last 100 cycles). No corner of the loop bench pairs the filter's longest zero with the pump's least current, so the loop bench keeps its wait, and the cross-corner settling runs wait 100 cycles longer (scripts/sweep.tcl). The four settling runs were made again on commit 09e62d1 (the same circuits) with the longer wait: ss_cold locked in 0.826 us with the last cycles spreading 2.6 ps and a final error of +9.8 ps, and the other three crossings locked as before (doc/cross_corners.rst).


## 8. Loop gain at -40, 25 and 125 C

make loop-gain (scripts/loop_gain_temps.tcl) calibrates at the corner's own temperature, holds the codes, and reads Icp x Kvco / N at N = 16, 22 and 28 at -40, 25 and 125 C, with the pump and the ring on transistors at each temperature and the drifted lock point found as the range bench finds it. The runs on commit 59783b3 (schematic, the landed reference of section 6) are recorded in doc/loop_gain/. The table gives the largest change from the calibration temperature at each corner.

| Corner | Calibrated at | Largest change | Where |
|---|---|---|---|
| tt | 25 C | -37.1% | N = 22 at 125 C |
| ss | 125 C | +17.3% | N = 16 at 25 C |
| ff | -40 C | +20.5% and -20.0% | N = 16 at 25 C, N = 22 at 125 C |

The pump current rises 1.23 to 1.26 times from -40 to 25 C and 1.27 to 1.36 times from 25 to 125 C, one slope for every N. The ring's gain at a held frequency does not move by one factor. At tt, N = 22 is calibrated at 0.2564 V in band 5, and warmed to 125 C its lock point falls to 0.1857 V, 36 mV above the window's bottom, where the band's curve flattens and the gain falls from 7.93 to 3.91 GHz/V while the pump rises 1.28 times. The same point reads 2.84 to 4.13 MHz over the passive box, below the 3 MHz that drift_bandwidth asks of N = 28. Between the ends the ring's gain is not linear in temperature either: at ss, N = 16's gain is 7.38 GHz/V at -40 C, 7.18 at 25 C and 4.82 at 125 C, so a slope that matches the ends is high in the middle.

So the loop gain holds within the calibration's +-15% at N = 28 at every corner and temperature run (-11.0 to +14.4%), and misses it at N = 16 and 22 by up to 22 percentage points. drift_bandwidth (N = 28) and drift_phase_margin (every N) are met. A reference with one temperature slope cannot follow a gain that changes with the lock point's place in its band. The ways left are a pump code that the controller moves in LOCKED in steps without a phase hit, or a pump reference copied from the ring's own bias, as in the self-biased loop. Neither is built, and the figure stands in signoff/pending as gain_over_temperature.
