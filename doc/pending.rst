.. Written by doc/tools/pending_table.py from signoff/pending; do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - Reason
   * - static_phase_error
     - stretch row, measured by the pump_mc bench in the two-core clean-clone run of commit 5dbc669 (schematic): 20 seeds read mean +16.6, sigma 27.0, worst +69.4 ps at tt (+4.3 / 13.2 / 28.0 at ss, +33.7 / 52.9 / 148.3 at ff) against 20 ps, against +17.7 / 27.8 / 66.9 at tt before the PTAT reference (two-core clean-clone run of commit 1be7d97); the pump dump node has no buffer and settles far from vctrl under mismatch (doc/notes/pump-dump-mismatch.md); why the spread grew with the PTAT reference was not analysed; two attempts in doc/notes/pump-dump-mismatch.md, the second met it in pump_mc but broke the up current with up held on and was reverted; the follower is not built yet
   * - ci_time
     - the last whole two-core clean-clone run, of commit 8f4a64c (taskset -c 0,1, empty HOME), failed: make -j2 passed -j2 to the flow's own make, which stopped at once (reverted in commit 1d2b3da); it took 2 h 23 min 5 s and 261.7 processor-minutes, its spec check alone 7627 s, past the 120 minutes at which a two-core machine refuses CI, on a day when the unchanged div decks ran about 1.5 times slower than in the run of commit 5dbc669 (194.3 processor-minutes and 1 h 43 min 53 s, against 180 and 100); the cuts of attempt 12 (KLU, the calibration kept across the search_direction copy, the shared N = 28 pump fit, the router's pin access) were not measured by a whole run; twelve attempts in doc/notes/ci-processor-time.md; no green CI run of commit 1d2b3da or later was made (doc/runtimes.rst, section 1)
   * - model_pump_mismatch
     - not built: the phase-domain model does not yet fit the pump's mismatch (the up - down charge per cycle) from the pump_mc seeds, so the static phase error and spur under mismatch are not predicted
   * - search_repeats_band
     - the band search still measures a band twice at some N (bands 4 and 6 at N = 22 at tt, logic bench), one of the lesser points of the design review's third round; a search that measures each band once (branch i15-search, commit 0e61e4e) passed 55 of 55 logic-bench cases and cut 612 to 740 cycles to CLOSE (lock_time 26.49 us at tt, model), but the flow routed its 4,631 cells clean only after pass 5 against route_settled's 3 and it was reverted (doc/notes/search-measured-twice.md)
   * - calibration_one_count
     - at N = 17, 22 and 26 at tt one count decides the calibration: with the oscillator's real phase the logic bench's controller reached pump code 0 against the replay's 1 at N = 17, band 4, preset 4 and code 3 against band 5, preset 1 and code 1 at N = 22, and code 2 against 1 at N = 26, where the replay takes rounded-down counts (doc/notes/logic-bench-real-phase.md); the model benches judge the replay's outcome only
   * - lock_time
     - stretch row: 29.19 us at tt, ss and ff from cold start (model, pll bench in the two-core clean-clone run of commit 5dbc669), over 20 us; the GAIN step's third tap on the lock point's side takes a fourth 1,024-cycle window at more N (doc/notes/third-tap-side.md), the slope's products 62 cycles (doc/notes/ci-processor-time.md, attempt 6), and the lock detector 788 cycles (doc/notes/lock-detector-windows.md)
   * - gain_over_temperature
     - Icp x Kvco / N after one calibration at the corner's own temperature moves +23.1% at ss (N = 16 calibrated at 125 C and taken to 25 C), -22.3 / +10.2% at ff (N = 16 warmed to 125 C, N = 28 to 25 C) and -10.4% at tt (N = 28 warmed to 125 C), against the calibration's +-15%; at the sign-off corners N = 28 holds -10.4 to +12.6% (make loop-gain on commit f951cc1, schematic with the model, doc/loop_gain/), against -37.1% at tt, +20.5 / -20.0% at ff and +17.3% at ss before the ring's switches were widened (commit 59783b3); the pump's reference has one temperature slope and the ring's gain does not; four attempts at the reference in doc/notes/pump-temperature.md, analysis in its section 8; a pump code moved in lock or a reference copied from the ring's bias is not built
