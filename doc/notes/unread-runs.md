# Runs that no row reads

CI runs the osc, div, pll, range and loop benches at tt, ss and ff with the design's wire loads and with doubled ones (the loop bench with doubled ones at tt only), pump_mc at the three corners, and the logic and flow benches at tt. A run that no row of signoff/pll.limits.toml reads at its corner and wire scale is left out there (design review, fifth round, case 47). The benches were gone through again after the range bench's growth, and the figures each run prints, with the rows that read them, are given in the following table. Stretch rows count as readers, since they are run and printed.

| Bench | Corners and wire scale | Figures printed | Rows that read them |
|---|---|---|---|
| osc | tt, ss, ff, both scales | fmin_ghz, fmax_ghz, overlap_pct | band_low, band_high, band_overlap, and their _wire2 rows |
| osc | tt, ss, ff, both scales | fvdd_ghz (its own point, band 7 at vctrl = vdd) | none, so the point is cut |
| osc | tt, ss, ff, both scales | ring_power_mw, band edges | none, read from the same 16 points |
| div | tt, ss, ff, both scales | n_ok | divide_7g7, divide_7g7_wire2 |
| div | tt, ss, ff, both scales | pout_low_min_ps, switch_margin_ps, div_power_uw | none, read from the same transient |
| pll | tt, ss, ff, scale 1 | bw_mhz, pm_deg, jitter_ps, spur_dbc, bw_all_mhz, lock_time_us | loop_bandwidth, phase_margin, random_jitter, reference_spur, bandwidth_every_n, lock_time |
| pll | tt, ss, ff, scale 2 | spur_dbc | reference_spur_wire2 |
| pll | tt, ss, ff, scale 2 | the loop model's figures | none, so the model is cut (the ring noise runs already were) |
| range | tt, ss, ff, scale 1 | div_top_ok, drift_margin_pct, drift_bw_mhz, drift_pm_deg | divider_headroom, drift_tracking, drift_bandwidth, drift_phase_margin |
| range | tt, ss, ff, scale 2 | div_top_ok (one oscillator point and the divider) | divider_headroom_wire2 |
| pump_mc | tt, ss, ff | spe_ps | static_phase_error |
| logic | tt | monitor_err_pct, failures, unreachable_flagged, reset_unknown | monitor_accuracy, logic_bench, unreachable_flagged, reset_known |
| flow | tt | setup_slack_ns, hold_slack_ns, route_violations, route_zero_pass | setup_slack, hold_slack, route_clean, route_settled |
| loop | tt, ss, ff, scale 1 | locked, count_ok, sign_ok, power_mw, step_err_pct, ring_gain_err_pct | the six loop rows |
| loop | tt, scale 2 | locked, power_mw | lock_wire2, power_wire2 |

Every bench also prints comment lines and some figures that no row reads but that cost no run of their own: the range bench's track_whole_n and track_short_n (the model on the same runs), the pll bench's spur_drift_ps_per_cycle and spur_in_lock (the spur run's own check of lock), and the loop bench's clkout and per-block power figures (the N = 28 transistor run).

## 1. What was cut

Two runs were cut, and every figure that a row reads is unchanged:

- The osc bench's seventeenth point, band 7 with vctrl at the supply, gave only fvdd_ghz. The range bench runs that point itself for the divider's headroom.

make sweep composes bench/osc.sp too, so doc/cross_corners.rst will lose its fvdd_ghz lines when it is next generated. The band_bank_order fault still fails band_overlap on the cut bench: a copy of the changed tree with its patch applied read overlap_pct = -38.106% at tt and -34.56% at tt with doubled wire loads, against a limit of at least 15% (`taskset -c 1 signoff sim signoff/pll.toml osc --corner tt`, 151 s of processor time). In the scratch faults check of doc/notes/ci-processor-time.md (attempt 10), the same patch on the cut bench read -98.711% at ss and 4.326% at ff.
- The pll bench ran the phase-domain model with doubled wire loads, where only the spur is read. The model is now run with the design's wire loads only.

## 2. What was kept

The range bench's pump_own run (the pump at every N's code and calibrated lock point at the corner's own temperature, about 15 s at tt) gives none of the bench's figures. It is kept, because it checks that the pump code of each row is the calibrated one and the drifted-loop table of doc/range_table.rst gives its current beside the drifted one. The calibration's runs are kept in every bench that replays it, because each such bench must make the same calibration (tests/test_calibration.py). Its band 7 point at the supply is read by the range bench alone.

## 3. Processor time

Each changed bench was run before and after the change as a pair at the same time, the tree of commit 7321dea on core 1 and the changed tree on core 4, with `/usr/bin/time -v taskset -c N signoff sim signoff/pll.toml BENCH --corner tt` (which runs tt with both wire scales). The following table gives the processor time of each command (user and system) in seconds.

| Bench | Before (s) | After (s) | Figures read by rows |
|---|---|---|---|
| osc, tt at both wire scales | 133.6 | 133.8 | equal (fmin_ghz 1.7291 and 1.7278, fmax_ghz 10.612 and 10.304, overlap_pct 47.187 and 47.54) |
| pll, tt at both wire scales | 407.6 | 404.5 | equal (spur_dbc -82.028 and -84.406, pm_deg 61.817 and every other figure at tt) |

The saving of either cut is below what a pair resolves. At tt the osc bench's cut point simulated 0.86 ns at a 1 ps step, against 43.4 ns for the other sixteen, so it saves about 2% of the bench's transient (an estimate from the step count, about 1 s a run and 9 s over the six runs and three band_bank_order copies of CI). The pll model took 1.9 s of processor time on the fits of tests/cases and the pair differs by 3.1 s, so its cut saves about 6 to 9 s over the three runs with doubled wire loads.
