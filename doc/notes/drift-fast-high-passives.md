# Drifted bandwidth on fast transistors with high passives

## 1. Failure

On ff models at 0.735 V with every resistor and capacitor of the core 1.2 times nominal (the ring's bank, the pump's and bias's resistors and the loop filter together), the replay of the controller calibrates N = 28 at -40 C into band 4 at 0.4039 V, pump code 5, with a ring gain of 8.24 GHz/V. Warmed to 125 C with the codes held, the ring is 5.5% slower at that control voltage, so the lock point climbs to 0.5051 V, where the band's gain is 2.54 GHz/V. The pump rises from 45.2 to 77.3 uA, so Icp x Kvco falls to 0.53 of its calibrated value. The row drift_bandwidth_fast_high_passives, which reads the range bench's drift_bw_own_mhz (the model at the die's own passives) at that die, read 2.6425 MHz against 3 to 8 MHz on commit 8bdc882 (`signoff sim signoff/pll.toml range --corner ff`, schematic with the model on its fits). Over the passive box the same run read 1.92 to 2.73 MHz and a worst phase margin of 51.7 deg.

## 2. Cause

Scratch runs of the osc_sweep deck with band 4 on that die (outside the sign-off command, one ngspice thread each) show the stage's sink node at 25 to 31 mV for every vctrl from 0.35 V to the window's top at 125 C. The tuned, fixed and rising sources are then in triode, and the stage's current is set by the switch devices, whose mobility falls as the die warms. The band's gain at the top of the window therefore falls faster hot than cold (chord gains about the 7.0 GHz point of 8.7 GHz/V cold and 2.4 GHz/V hot), and the calibrated lock point, already above mid-window because the bank's capacitors are 20% high, climbs into that part of the band.

## 3. Attempts

Every figure below is from `signoff sim signoff/pll.toml BENCH` on a copy of the tree with the change (schematic with the model on its fits). ff12 names the die of section 1, and the locked rows are read at the sign-off corners.

| Attempt | Ring change | drift_bw_own_mhz at ff12 | drift_bw_mhz at ff | Other |
|---|---|---|---|---|
| before | switches 104 fins | 2.6425 | 4.907 to 7.181 | |
| 1 | switches 156 fins | 4.3805 | 5.680 to 8.294 | loop_bandwidth at ff 5.30 to 7.75 MHz |
| 2 | switches 156, tuned source 46 fins | 5.0822 | 5.512 to 8.052 | |
| 3 | switches 156, tuned source 42 fins | 5.1299 | 5.192 to 7.592 | drift_phase_margin at tt 53.68 deg, drift_margin_pct at tt 0.996% |
| 4 | switches 122 fins | 3.6271 | 5.201 to 7.606 | drift_bw_mhz at tt 4.162 to 6.252 MHz, drift_phase_margin at tt 61.63 deg |
| 4 | switches 117 fins (beside it) | 3.3316 | 5.128 to 7.500 | drift_bw_mhz at tt 4.098 to 6.134 MHz |

Attempt 1 cured the case but missed drift_bandwidth at ff. At ff the calibrated N = 28 sits at 0.306 V in band 4 at pump code 0, whose current is already more than the calibration asks, and the wider switches steepened the band there from 12.4 to 14.1 GHz/V, so the loop could not be turned down. Attempts 2 and 3 took the gain back with a narrower tuned source. That narrowed every band's span, and at tt N = 18 moved to a lock point of 0.2685 V in band 4, which warmed to 125 C fell to 0.1733 V near the window's foot, at 2.32 GHz/V.

Attempt 4 widens the switches less and leaves the sources as they were. At 122 fins the case reads 3.63 MHz at the die's own passives and every drift row is met at tt and ff, with 5% left to drift_bandwidth's 8 MHz at ff where there was 10%.

## 4. Landed design

Attempt 4 at 122 fins landed (commit f951cc1). A whole `signoff run signoff/pll.toml` on that commit (cores 0 to 3, schematic with the model on its fits) read the figures below against the two-core clean-clone run of commit 5dbc669, each the worst at its corner (tt / ss / ff).

| Row | 5dbc669 | f951cc1 |
|---|---|---|
| band_overlap | 47.19 / 27.77 / 56.57% | 51.84 / 34.38 / 60.63% |
| drift_tracking | 1.94 / 5.014 / 4.523% | 4.531 / 7.368 / 7.167% |
| drift_bandwidth | 3.942 / 6.541 / 7.181 MHz | 4.162 / 4.170 / 7.606 MHz |
| drift_phase_margin | 58.69 / 59.32 / 59.37 deg | 61.63 / 59.78 / 58.95 deg |
| loop_bandwidth | 4.396 / 3.938 / 6.99 MHz | 6.755 / 3.734 / 7.249 MHz |
| phase_margin | 61.82 / 62.08 / 59.12 deg | 60.99 / 62.11 / 59.43 deg |
| random_jitter | 1.641 / 2.032 / 1.299 ps | 1.648 / 2.125 / 1.319 ps |
| monitor_accuracy | 0.1146% | 0.1620% |
| drift_bandwidth_fast_high_passives | 2.6425 MHz (commit 8bdc882) | 3.627 MHz |

Every other row read as before or with a like margin. The loop bench at ff stopped on the operating point of one transistor run (doc/notes/klu-operating-point.md), and the filter_swap copy's pll bench at ff stopped on its spur run, which drifted 0.12 ps a cycle with the capacitors exchanged, so the fault was not caught. Both benches were mended in the two commits that follow. The loop bench at ff on commit 75381e0 then locked, with model_agreement 1.74%, ring_gain_agreement 2.385% and 2.252 mW (`signoff sim signoff/pll.toml loop --corner ff`).

make loop-gain on commit f951cc1 (doc/loop_gain/) reads the largest change of Icp x Kvco / N as -10.4% at tt, +23.1% at ss and -22.3 / +10.2% at ff, against -37.1%, +17.3% and +20.5 / -20.0% on commit 59783b3. The row gain_over_temperature's largest change falls from 37.1 to 23.1%, and its ss part rises from 17.3 to 23.1%. At tt, N = 22 is now calibrated into band 4, whose lock point no longer falls to the window's foot when the die warms.
