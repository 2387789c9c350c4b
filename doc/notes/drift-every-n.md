# Drifted loop judged at every N

## 1. Failure

A die is calibrated once, at its own temperature, and keeps its band and pump code while it warms or cools through -40 to 125 C. The ring's gain at a held frequency moves 1.7 to 1.9 times over that range and the pump current does not, so the loop leaves its bandwidth box and its phase-margin limit at the far end of the range. The range bench judged the drifted loop at one N only, the N of the smallest room, with the pump at its code's nominal current. At ss that N was 25, whose lock point sits in its band's foot, so ss read as holding while N = 28 cooled to -40 C did not (design review, sixth round, case 48). The rows drift_bandwidth and drift_phase_margin need every N, and make drift-settle was aimed at fixed N that barely drift (case 49).

## 2. Bench

The range bench now builds one table with a row for every N from 16 to 28 and every other end of the range: -40 C at ss, 125 C at ff and both at tt. The proc drift_loop::build (scripts/drift_loop.tcl) makes it, and make drift-settle calls the same proc, so both read one table built the same way. The runs are pooled in three rounds.

| Round | Runs | Content |
|---|---|---|
| 1 | at_own, at_m40c, at_125c, pump_own, div_top | picked bands at both window ends at each temperature; pump at every N's code and calibrated lock point at the own temperature |
| 2 | side_m40c, side_125c | two points 10 mV either side of every N's drifted lock point, as the own curve mapped onto the other window ends puts it |
| 2 | refine_m40c, refine_125c | two points 10 mV either side of each lock point that the round's first points leave between points more than 25 mV apart |
| 3 | pump_m40c, pump_125c | pump at every N's code and drifted lock point at the other temperature |

The oscillator points use the circuit of bench/osc_sweep.sp with osc_sweep's control and read back band, vctrl and temperature as before. The pump runs use the circuit of bench/pump_fit.sp with a control block of their own (pump_fit::prepare_points), which switches the static pump's up and then its dn on at each N's code and vctrl and echoes both currents with the code inputs and vctrl as the simulator held them. No noise or PFD run is made there. measure.drift refuses a pump point whose code, vctrl or temperature differs from the one asked for, and fails the bench when either current is below 0.1 uA, since the pump has then not started.

The drifted lock point is read from every picked band's curve at the other temperature, which holds the window ends and all the points of rounds 2. The ring's gain is that curve's slope there, and the model (model/tracking.py, Loop of model/loop.py) takes the mean of up and dn as Icp. Bandwidth and phase margin are taken at each of the nine points of the +-20% passive box, relative to the corner's own scales. An N whose target lies outside the window at the other temperature has no lock point, prints nan, and so fails both rows.

The bench prints drift_bw_mhz twice, the least and the greatest over the box at N = 28 and every other temperature, and drift_pm_deg once, the worst over every N, temperature and box point. The table goes to drift_loop.json in the bench's folder and to comment lines in the log. measure.drift worst, model.tracking loop and the nominal pump current of a code are removed.

## 3. First guess of the lock point

The first run of the new bench at tt, before the refine round existed (a tree on commit 3466a4e with this change uncommitted), read N = 28 at -40 C from points 0.2693 and 0.55 V, because its lock point (0.2740 V) lay above both of its side points. On the files of the tt run of section 4, the own curve mapped onto the other window ends misses the lock point by 8 to 22 mV, low when cold and high when hot. A curve that scales the own frequency by a factor straight in vctrl between the window ends, computed on the same files, missed by up to 23 mV, so it was not taken. The refine round was added instead, and the model now refuses a lock point that lies between points more than 25 mV apart. It reran 8 of the 26 rows at tt, 4 of 13 at ss and 8 of 13 at ff.

## 4. Results

Every figure below is from `signoff sim signoff/pll.toml range --corner X` on cores 2 and 3 (schematic runs, model on their fits). The tt run is of commit ee0ab65, and its measure/drift.py took the range check of other_ends from commit 91a29e4 while it ran, which gives 25 C the same ends. The ss and ff runs are of commit 91a29e4.

The table gives the rows' figures by corner.

| Corner | drift_bw_mhz at N = 28 (3 to 8) | drift_pm_deg (at least 55) | Worst phase margin at | drift_margin_pct |
|---|---|---|---|---|
| tt | 3.008 to 6.940 | 57.08 | N = 27, 125 C | 4.005 |
| ss | 7.383 to 10.689 | 49.24 | N = 24, -40 C | 5.004 |
| ff | 3.006 to 4.376 | 49.69 | N = 27, 125 C | 4.521 |

drift_bandwidth fails at ss and drift_phase_margin at ss and ff, as the review found (7.22 to 10.46 MHz and 52.6 deg at ss N = 28, 1.69 to 2.37 MHz and 48.9 deg at ff N = 23, with the nominal pump). This bench reads 7.383 to 10.689 MHz and 52.02 deg at ss N = 28 and 1.754 to 2.476 MHz and 49.79 deg at ff N = 23. At ff, N = 16, 17, 18, 19, 21, 22, 23, 25, 26 and 27 also fall below 3 MHz at the box's low corner, and drift_bandwidth passes there only because it reads N = 28. The phase margin is below 55 deg at 8 of 13 N at ss and 5 of 13 at ff. The cause is the one of section 1. The pump's current at the other temperature lies within 3.5% of its current at the own temperature at every corner and N (-3.4 to -0.2% at ss, +1.0 to +3.5% at ff), so Icp x Kvco / N follows the ring's gain, which rises 1.40 to 2.14 times at ss when cooled and falls to 0.38 to 0.61 times at ff when warmed. This branch measures the failure and does not fix it. The review's fix is a pump current that follows the ring's gain over temperature.

The table gives the drifted loop of the N that set a figure or that make drift-settle picks.

| Corner | N | Band | Code | Taken to | Lock (V) | Gain (GHz/V) | Icp (uA) | Bandwidth over the box (MHz) | Worst phase margin (deg) | Room |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 6 | 0 | 125 C | 0.2666 to 0.2126 | 10.289 to 6.307 | 42.31 to 41.99 | 2.566 to 3.713 | 57.08 | 4.00% |
| tt | 28 | 6 | 0 | -40 C | 0.2897 to 0.2740 | 11.288 to 12.695 | 42.62 to 42.14 | 4.741 to 6.940 | 60.98 | 9.09% |
| tt | 28 | 6 | 0 | 125 C | 0.2897 to 0.2485 | 11.288 to 7.681 | 42.62 to 42.66 | 3.008 to 4.379 | 59.52 | 7.43% |
| ss | 24 | 6 | 6 | -40 C | 0.3753 to 0.3501 | 5.295 to 11.340 | 75.77 to 73.17 | 8.261 to 11.895 | 49.24 | 18.64% |
| ss | 25 | 7 | 5 | -40 C | 0.2180 to 0.2465 | 6.338 to 8.857 | 66.91 to 66.53 | 5.777 to 8.433 | 57.40 | 5.00% |
| ss | 28 | 7 | 3 | -40 C | 0.3134 to 0.3088 | 8.173 to 14.884 | 59.18 to 57.61 | 7.383 to 10.689 | 52.02 | 15.18% |
| ff | 23 | 2 | 1 | 125 C | 0.3886 to 0.4544 | 7.625 to 2.867 | 48.66 to 50.38 | 1.754 to 2.476 | 49.79 | 4.52% |
| ff | 27 | 3 | 0 | 125 C | 0.3756 to 0.4298 | 9.669 to 3.765 | 43.33 to 44.78 | 1.746 to 2.464 | 49.69 | 5.83% |
| ff | 28 | 4 | 0 | 125 C | 0.2986 to 0.2805 | 12.520 to 7.587 | 42.46 to 43.16 | 3.006 to 4.376 | 59.51 | 9.84% |

make drift-settle now takes the N of the largest gain change (the magnitude of the log of the drifted over the calibrated gain) and the N of the least room from the same table. `make drift-settle CORNER=ss LIST=1` and `CORNER=ff LIST=1` on commit 61c5b61 built the same tables as the range runs above, to the printed digit, and listed N = 24 (largest gain change, band 6, pump code 6, from 0.3753 V) and N = 25 (least room, band 7, pump code 5, from 0.2180 V) at ss cooled to -40 C, and N = 23 alone at ff warmed to 125 C (both reasons, band 2, pump code 1, from 0.3886 V). They made no settling run, and doc/drift_settle/ still holds the records of N = 21 at ff and N = 25 at ss. At tt, `make drift-settle CORNER=tt` ends with the line "drift_settle runs at ff and ss only, not at tt" and exit 1.

## 5. Cost

The table gives the processor time of `signoff sim signoff/pll.toml range --corner X`, which runs X and X with doubled wire loads, under /usr/bin/time on cores 2 and 3. Before is commit 3466a4e, run at tt alone from a copy of its tree. ss and ff were not run before the change.

| Run | User (s) | System (s) | Wall |
|---|---|---|---|
| tt, before | 409.5 | 3.5 | 4 min 53 s |
| tt, after | 635.1 | 4.9 | 8 min 37 s |
| ss, after | 460.1 | 4.0 | 5 min 49 s |
| ff, after | 560.2 | 4.3 | 7 min 29 s |

The change adds 227 s of processor time at tt. There the new runs took 108 s (52 points about the drifted lock points), 38 s (16 refine points) and 44 s (26 pump points at both ends) of wall time, and pump_own about 15 s inside round 1, where the old side run of one N took 7 s. At ss the same runs took 49, 15 and 25 s, and at ff 60, 44 and 20 s. A pump point costs two operating points, each of which starts with gmin stepping. `option noopiter` skips the direct Newton attempt ahead of it, which cut a three-point scratch deck at tt and 125 C from 7.9 to 6.2 s.
