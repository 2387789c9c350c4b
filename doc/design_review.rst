.. ======================================================================
.. design_review.rst : plan review findings and their coverage
.. ======================================================================

Design review of the plan
=========================

1. Findings
-----------

The plan was reviewed against the specification and the locked limits
before design work started, by working concrete cases through it by hand.
Nothing was simulated in the review. Each finding below changed the plan,
and no limit was eased. The last column names the bench or run that now
covers the case, or says that the part that covers it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 3.2 to 8.8 GHz band plan at tt tops out near 6.3 GHz at ss and
       bottoms near 4.4 GHz at ff, and a binary bank leaves a gap between
       its top bands at cap_scale 1.2.
     - blocks band_low, band_high, band_overlap
     - Bands set from the oscillator bench at ss and ff with 5% margin at
       each end of 4.0 to 7.0 GHz.
     - osc bench at tt, ss and ff, with wire_scale 1 and 2.
   * - 2
     - The divider sized for 7.7 GHz alone misses divider_headroom, which
       asks for 1.05 times the top band at vctrl = vdd (about 8.3 GHz at
       ss, far more at ff).
     - blocks divider_headroom
     - Prescaler and counters sized for the top frequency at every corner.
     - pll bench (div_top_ok) at tt, ss and ff, with wire_scale 1 and 2.
   * - 3
     - A binary phase pointer changes two bits on the q to ib step, and
       10 ps of skew decodes a low phase, so pout glitches for 9 of the 13
       moduli.
     - blocks divide_7g7
     - Gray-coded pointer, make-before-break select, pointer routed to
       modulus_control, swallow retimed on the phase after the selected
       one.
     - div bench, every fb period checked and the narrowest pout low
       pulse printed; make prescaler-mc, 20 seeds at ss, each counting
       every modulus at 7.7 GHz (doc/prescaler_mc.rst).
   * - 4
     - The resistor and capacitor spread leaves a 1.7:1 window for
       Icp x Kvco / N, and a low Kvco with a low pump gives 2.9 MHz and
       52.9 deg.
     - blocks loop_bandwidth, phase_margin
     - Pump current calibrated from two monitor windows, 4-bit code.
     - pll bench (model rows loop_bandwidth and phase_margin at the code
       that the replay of the controller picks, every N and every corner
       of the resistor and capacitor box) at tt, ss and ff.
   * - 5
     - A whole-transistor settling run and thirteen divider runs overrun
       CI.
     - serious
     - Two loop runs in CI, all moduli in one divider transient, the
       whole-transistor lock as a make target.
     - loop bench and div bench run times, recorded in doc/runtimes.rst.
   * - 6
     - A run started exactly in lock shows neither the count nor the sign
       of the correction.
     - blocks loop_count, loop_correction
     - Every state node set, reference 150 ps early or late, at least
       twelve reference cycles.
     - loop bench at tt, ss and ff.
   * - 7
     - At N = 28 the prescaler never swallows, so a stuck modulus control
       passes every loop row.
     - serious
     - Transistor runs at N = 27 as well.
     - loop bench, count_ok and sign_ok printed for N = 28 and 27.
   * - 8
     - A monitor request before clk_div runs hangs the controller.
     - blocks calibration
     - Window timed on clk_ref, no_clock after a missing handshake.
     - logic bench, case no_clock (a divider that never toggles).
   * - 9
     - A slow slip of 0.07% reads within one count in every window.
     - serious
     - Running sum of (count - target), loss of lock at 2, amended to 1
       by case 15.
     - logic bench, case slow_slip (a 0.07% slow slip).
   * - 10
     - Four 1,024-cycle search windows make cold start about 26 us.
     - minor
     - 256-cycle search and lock windows.
     - pll bench, lock_time_us (model, cold start through the
       controller's sequence), stretch row lock_time.

2. Second review
----------------

A second round read the plan against the built loop and reran CI on a
fresh clone. It raised cases 11 to 17, each checked against the design as
built. The last column names the run or test that now covers the case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A preset made as 10 uA into 35 kOhm must charge C1 (88 pF) through
       a time constant of about 3.4 us, but the controller waits 64
       reference cycles (256 ns) after each preset change. GAIN then sees
       about a third of the real gain and picks a pump code near 190 uA.
     - blocks loop_bandwidth
     - vpreset comes from a 14-step ladder (tap p + 4 for preset code p,
       mid tap exactly vdd/2), and hold drives vctrl through a two-stage
       follower in charge_pump, biased only while hold is high. The
       follower now reaches taps 4 to 11 (doc/notes/pump-hold-headroom.md).
     - pll bench, hold steps on transistors (bias mirror, pump and filter)
       at every corner, cold start to code 3 and then one code at a time
       with 64-cycle waits. The reached vctrl goes to the calibration
       replay (model/calibration.py, hold.json).
   * - 12
     - The ring drew a tenth of its 1.5 mW budget, so the jitter row could
       not hold.
     - blocks random_jitter
     - Ring devices, taps, bank capacitors and switches scaled by 13, with
       trim gates in place of the fixed capacitor
       (doc/notes/ring-power.md).
     - pll bench, jitter_ps (model estimate from the ring's impulse
       sensitivity and .noise fits, pump, resistor and reference) at tt,
       ss and ff, and ring_power_mw in the osc bench.
   * - 13
     - Calibrating at mid-window does not hold the loop gain, and the
       pump's code step was 20 to 25%.
     - blocks loop_bandwidth or phase_margin at ff
     - GAIN walks one tap at a time from the mid tap until two taps
       bracket the target count, takes a third tap next to them, and
       sets the pump code from the slope of the parabola through the
       three counts where it crosses the target. The pump is 25 fins and
       3 fins (5 uA) a code step, a step of at most 12.0% by design
       (doc/notes/gain-spread.md).
     - pll bench, the log's table of Icp x Kvco / N against the design
       target for every N, with its spread; model rows loop_bandwidth,
       phase_margin and bandwidth_every_n.
   * - 14
     - The settling run used a least-squares cubic of the whole band and
       compared nothing on a phase step.
     - blocks model_agreement
     - One monotone curve (model/oscillator.py, PCHIP through the sweep's
       points and points 10 mV about each lock voltage) serves the
       settling run's pwl block, the model and the replay. The reference
       steps by 100 ps once the run has settled.
     - loop bench, step_err_pct at every corner; tests/test_agreement.py
       holds that a loop gain of twice or half the model's fails it.
   * - 15
     - A running sum of 2 never catches a single slip.
     - blocks loss-of-lock detection
     - Window boundaries on the falling edge of clk_ref, lock at two exact
       windows, loss of lock at a running sum of 1 (rtl/lock_detector.sv).
     - logic bench, cases single_slip and slow_slip.
   * - 16
     - The model's replay was not the controller.
     - false pass on phase_margin
     - model/calibration.py replays the controller's windows, real tap
       voltages and integer arithmetic.
     - tests/test_calibration.py holds the replay to the band, preset,
       pump code and window counts that the logic bench reaches for
       every N.
   * - 17
     - CI took 397 processor-minutes and overran a two-core machine.
     - serious
     - Short osc bench (17 points, light load), oscillator sweeps of the
       bands each bench needs in place of whole osc reruns, one lock-point
       pass, two transistor runs of 10.5 reference cycles, a settling run
       that ends 42 cycles after its phase step, one fb period a modulus
       in the div bench. Command benches run their decks one at a time on
       up to 15 cores, and the loop bench runs its settling run beside
       its other runs on four cores or more (doc/notes/bench-width.md).
     - doc/runtimes.rst, processor-minutes and wall time of the
       clean-clone .ci/run.

3. Cases found while building
-----------------------------

These cases were found in the project's own runs, not in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - nproc reads OMP_NUM_THREADS, which signoff sets to 1, so the
       command benches ran one deck at a time on every machine.
     - CI wall time
     - deck::cores counts with the variable unset; the pool and the loop
       bench's settling run follow the real core count.
     - doc/notes/bench-width.md; doc/runtimes.rst, sections 7 and 8.
   * - 19
     - A GAIN step that reads the chord of two taps misjudges the gain
       where the curve bends, by up to 13%.
     - loop gain spread +-15% missed
     - A third tap and the slope of the parabola at the lock point; a
       target that allows for the pump's current where the loop locks.
     - pll bench, the log's spread table; tests/test_calibration.py.
   * - 20
     - The pump bench's operating point ends in NaN with some base fin
       counts, because the PFD latches have no start state for the
       operating point.
     - pump bench does not run
     - .nodeset of the PFD's reset state in bench/pump.sp.
     - pump bench hand runs at tt, ss and ff (doc/notes/gain-spread.md).
   * - 21
     - The loop bench at ff with doubled wire loads (outside CI) did not
       meet the settled test by its phase step (spread 18.0 ps at cycle
       229).
     - cross-corner lock
     - Met after the one calibration and the 5.25 MHz aim, which give
       pump code 2 there (spread 8.82 ps; doc/notes/settle-ff-wire2.md).
     - a run of signoff sim signoff/pll.toml loop --corner ff on the
       working tree of commit 39aab05 (outside CI, whose lock_wire2 row
       names tt only).

4. Third review
---------------

A third round read the landed loop (commit 8abc5c1) with the logs and
waveforms of a clean-clone sign-off run, and ran the project's model on
that run's fits and one whole-transistor run of make loop-full. Cases 22
to 26, 28 to 39 are repaired here. Case 27 (the pump under mismatch,
which the stretch row static_phase_error in signoff/pending also shows)
is still open. The last column names the run or test that now covers
the case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The loop bench replayed the controller on nominal taps and the pll
       bench on the taps that the hold steps reach, so at N = 28 their
       pump codes differed by one at every corner.
     - false figures on six rows
     - One calibration, calibrated_curve in scripts/loop_common.tcl:
       hold steps, oscillator sweep, replay on the reached taps, lock
       points, replay again. The loop, pll, logic, loop_full benches
       and make sweep take it and nothing else; the loop bench prints
       band, preset and pump code beside each figure.
     - tests/test_calibration.py (every bench script takes the one
       calibration; a planted bench with a replay of its own,
       tests/faults/own_replay.patch, is caught; the replay on the
       logic bench's record matches the RTL's codes at every N).
   * - 23
     - The oscillator sweep counted clkout from t = 0, while the osc
       bench counts after 200 ps, and its divider load was 0.5 fF
       against the osc bench's 0.62 fF.
     - wrong Kvco in every model row
     - The sweep takes the osc bench's edge window (second to fifth
       edge after 200 ps) and its elements.
     - tests/test_sweep.py (one window and one circuit for both; a window
       from zero and a 0.5 fF load, tests/faults/sweep_*.patch, are
       caught). In the clean-clone run of commit 0e4ab49 band 7 at vdd
       reads the same in the pll bench's sweep and the osc bench at every
       corner and wire scale (11.0003, 8.2185 and 14.2896 GHz; 10.6819,
       7.9500 and 13.9462 GHz with doubled wire loads), against -0.27% at
       tt before.
   * - 24
     - The spur run started at zero error and read a loop still moving
       towards its static error (-0.36 and +0.42 ps a cycle at ss and ff
       on commit 3df99e9).
     - wrong spur figure
     - The pump fit reads the charge that aligned edges leave and the
       static error from it; the spur run starts there, prints the
       drift of its read window and fails above 0.1 ps a cycle
       (doc/notes/spur-in-lock.md).
     - pll bench, spur_drift_ps_per_cycle at every corner and wire scale;
       tests/test_spur.py, tests/test_pumpfit.py.
   * - 25
     - Nothing checked the ring's gain on transistors.
     - false pass on the model rows
     - The lock-point pass also runs the core at the N = 28 lock point
       less and plus 10 mV; the loop bench prints the core's gain against
       the curve's and fails above 10%, and model_agreement is the larger
       of the step response's error and this one.
     - loop bench, ring_gain_error_pct at every corner and wire scale;
       tests/test_loopcheck.py.
   * - 26
     - The closed loop had never settled with every block in transistors
       on the design that the rows describe.
     - lock rows rest on the settling run alone
     - make loop-full CORNER=c runs the whole-transistor loop beside the
       loop bench's settling run and prints the largest difference of
       their phase errors from the 50th cycle.
     - doc/loop_full.rst, one record a corner; doc/plots/lock_transient.png.
   * - 28
     - The box's lowest bandwidth was 3.27 MHz at ff, 9% above 3 MHz.
     - thin margin on a binding row
     - The aim raised from 4.5 to 5.25 MHz: GAIN_TARGET 643 in
       rtl/pump_calibration.sv, which the replay reads and from which
       the model derives its design loop gain (doc/notes/gain-spread.md).
     - pll bench, loop_bandwidth over the box at every corner;
       tests/test_calibration.py (the replay reads the RTL's constant).
   * - 29
     - jitter_ps was read at the corner's own passives only.
     - figure understated by up to 9%
     - jitter_ps is the worst over the passive box, and the log names
       the box point and gives the corner's own figure beside it.
     - pll bench at every corner; tests/test_report.py.

   * - 30
     - A software reading still running took over calibration. The
       sequencer left HOLD without looking at the monitor, and the
       monitor dropped the search's start while a software window was
       open, so SEARCH judged a 1,024-cycle count against 256.
     - self-test then enable, an ordinary sequence, fails or locks wrong
     - HOLD leaves for SEARCH, GAIN or CLOSE only with the monitor idle,
       the monitor takes no start while a count is pending, and a
       software window is renewed only in OFF or parked in HOLD, so the
       lock detector always opens its own 256-cycle windows
       (doc/notes/monitor-ownership.md).
     - logic bench cases for a continuous reading left on at N = 28, a
       single reading in OFF before N = 24, and both overrides with a
       continuous reading, each locked at the replay's codes;
       tests/test_controller_faults.py
   * - 31
     - The 16-cycle handshake deadline needed clk_div above about
       55.6 MHz, while band 0 at ss runs 40 to 56 MHz at N = 28, so
       readings there returned no_clock on a running clock.
     - self-test reports a dead clock
     - The count is taken 16 cycles after its window or as soon as the
       end boundary's echo is back, with 64 cycles (about 12.2 MHz) as
       the no-clock limit. The replay (model/calibration.py) and the
       controller description give the slowest clock of each corner.
     - logic bench readings at 40.0 MHz and at the slowest band 0 foot
       at N = 28 of each corner (40.4, 61.8 and 103.9 MHz at ss, tt and
       ff); tests/test_controller_faults.py, short_handshake
   * - 32
     - A single reading cut short by clear (a DIVIDE write, enable
       dropped, restart, relock) left single cleared and valid low for
       good.
     - a polling driver hangs
     - The request stays set until its count is in MONITOR. It runs
       again once the monitor is free, and a request made while the
       sequencer holds the monitor is answered in LOCKED by the next sum
       of four lock windows.
     - logic bench case, a single reading and a DIVIDE write 200 cycles
       later, completed at the new N; tests/test_controller_faults.py,
       single_cleared_at_start
   * - 33
     - The harness set the model oscillator back at every window, so
       every count was the floor of the curve's count and the replay
       agreement and monitor_err_pct held by construction, and the
       continuous-mode case passed with software continuous mode
       removed.
     - a check that cannot fail
     - The oscillator's phase runs on across windows. The monitor is
       read at N = 16 and 28 in every band with some count above the
       floor required, the continuous case follows a band change, and
       the replay agreement feeds the replay the counts that the
       controller measured (doc/notes/logic-bench-real-phase.md).
     - logic bench, monitor_every_band and replay_agreement;
       tests/test_logic_bench_faults.py (harness_phase_reset,
       monitor_single_only, pump_code_one_up)
   * - 34
     - The reset test read bus_read_data only with the bus idle, never
       STATUS or MONITOR, with clk_div stopped, and so saw 21 of 37
       output bits.
     - the reset row can pass on unknown outputs
     - Three resets (power-on and two in mid-sequence), each followed by
       a read of every address in the access phase and of STATUS and
       MONITOR after a window, with clk_div started after release,
       running through reset or stopped during it. Every one of the 37
       output bits is counted.
     - logic bench, reset_known; tests/test_logic_bench_faults.py,
       reset_state_unreset (44 unknown bits, where the former test read
       0)
   * - 35
     - The phase switch used 94% of a quarter period at ss with doubled
       wires: the new select rose 122.5 ps after the new phase on the ib
       to qb step at 7.7 GHz, because a falling pointer bit passed a
       two-stage flip-flop edge and an inverter before the decode.
     - no margin for mismatch at the binding corner
     - phase_mux stores each pointer bit in both senses, so every select
       is asserted one stage after advance. The four select delays now
       lie within 3.3 ps of each other, and the lead at ss with doubled
       wires is 57.1 ps against 23.9 ps (aim 32.5 ps). The phases'
       overlap is kept, with its reason beside the quadrature keepers
       (doc/notes/divider-switch-margin.md).
     - div bench, switch_margin_ps at every corner and wire scale; hand
       runs of the div deck at 1.05 times the top band (aim met at every
       corner and wire scale, doc/notes/divider-switch-margin.md).
   * - 36
     - Nothing measured the switch margin.
     - case 3's coverage empty
     - measure/divcheck.py prints switch_margin_ps, the least lead of a
       new select over the old phase's fall over every advance, and
       div_power_uw, from phases, selects and the divider's own supply
       written by bench/div.sp. scripts/prescaler_mc.tcl takes a wire
       scale and a slow threshold shift on the falling-bit path and
       prints each seed's margin. At ss with doubled wires the 20 seeds
       counted every modulus and read 54.57 to 60.38 ps, and 54.60 to
       58.34 ps with a 3-sigma slow shift (doc/prescaler_mc.rst,
       section 3). The div bench holds N = 19 for five fb periods, so
       that a count of 19 starts from every pointer position, and
       divcheck requires the period that spans a code change to count
       the old N (doc/notes/divider-steady-hold.md).
     - div bench at every corner and wire scale; make prescaler-mc;
       tests/test_divcheck.py (known answers, a select shifted by 23 ps,
       missing and garbled input; tests/faults/switch_new_phase.patch is
       caught); tests/test_div_faults.py and tests/test_div_deck.py with
       tests/faults/spanning_new_modulus.patch,
       held_after_any_count.patch and div_short_hold.patch.
   * - 37
     - The headroom check never swallowed (div_top at N = 16 only).
     - divider_headroom shown without the phase switch
     - div_top holds N = 16 and then N = 27 (S = 3) in one transient and
       div_top_ok needs every period of both to count exactly. make
       headroom records the highest input counted at N = 16 and 27 at
       tt, ss, ff and the four cross corners (doc/headroom.rst).
     - pll bench, div_top_ok at every corner and wire scale;
       tests/test_loopcheck.py (headroom cases), failed by
       tests/faults/headroom_end_modulus.patch and
       headroom_first_modulus.patch in tests/test_div_faults.py;
       doc/headroom.rst.
   * - 38
     - P and S reached the counters straight from the clk_ref register,
       and in lock clk_ref rises on the counters' load edge.
     - one stray period a DIVIDE write
     - divide_crossing hands the code to clk_div by a toggle handshake
       and holds it on the falling edge of clk_div, one prescaler period
       after the load edge; the crossing is declared in
       flow/constraint.sdc (doc/notes/divide-crossing.md).
     - logic bench, case divide_at_load_edge (a write within 50 ps of a
       load edge; tests/faults/divide_untimed.patch fails it); flow bench
       slack.
   * - 39
     - The PFD's on-time spread 2.5 to 1 over corners and wire load.
     - pump noise and spur grow with it
     - A reset chain of minimum slvt inverters with wider latch clear
       devices reads 31.35 to 68.41 ps over corners and wire scales
       (2.18 to 1, 40.40 ps at tt) in the pll bench. The side run that
       stopped with it ran on the Sparse solver; on KLU, which the
       whole-synthesizer decks now use, every side run runs to its end.
       The loop decks start each PFD input latch in the state its input
       holds. The new reset edges fail a 6 ps step in the settling run
       on the fast models, so the settling deck runs at 5 ps there and
       at 6 ps elsewhere (doc/notes/pfd-reset-delay.md, sections 7 to
       9). The on-time reading refuses up and dn pulses short of 95% of
       the supply, and upb and dnb pulses that stay above 5% of it.
     - pll bench, pfd_on_time_ps in the pump fit at every corner and
       wire scale; loop bench at every corner; tests/test_pumpfit.py;
       tests/test_settle_start.py (the ceiling).

5. Fourth review
----------------

A fourth round read the landed loop (commit 5b6f4aa) with the logs and
waveforms of a clean-clone sign-off run and ran the project's replay on
that run's fits. It ran no simulation of its own, except two runs of
make loop-full at ss and ff. Cases 40 to 44 are repaired here. The last
column names the run or test that now covers the case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - The ring-gain check compared the core at N = 28 with a curve into
       which sweep points at the same voltages had been merged, so it
       compared the sweep with itself, and it was folded into
       step_err_pct.
     - check that cannot fail on its own fault
     - The core's gain at vlock +-10 mV is read against the taps-only
       curve (the curve before the lock points joined it) at N = 28 and
       at the corner's worst-phase-margin and lowest-bandwidth N, which
       the loop bench takes from the model on its own replay and pump
       fit. ring_gain_err_pct is a figure of its own (locked row
       ring_gain_agreement), and step_err_pct is the step response alone.
     - loop bench at tt, ss and ff; tests/faults/ring_gain_curve.patch,
       run once on a copy (doc/notes/ring-gain-taps-curve.md);
       tests/test_report.py, tests/test_loopcheck.py.
   * - 41
     - The datasheet quoted whole-transistor and flow figures of runs
       other than those it named.
     - figures not traceable to their run
     - The datasheet and doc/loop_full.rst include the records that
       scripts/loop_full.tcl writes, and the performance and flow tables
       are generated by doc/tools/run_tables.py from one named run.
     - doc/loop_full/, doc/performance_tables.rst, doc/flow_table.rst;
       tests/test_run_tables.py.
   * - 42
     - The whole-transistor run started about 250 ps away from the
       settling run and was compared only from cycle 50.
     - acquisition never compared
     - A first-edge pass from the preset places the reference so that
       both runs start with fb 200 ps late. They are compared from cycle
       2, and the largest difference from cycle 50 is printed beside it.
     - make loop-full at tt, ss and ff (doc/loop_full/);
       tests/test_loopcheck.py.
   * - 43
     - The GAIN step's third tap lay away from the lock point, so at ff
       six N sat at pump code 0 and the gain read up to 16.2% low.
     - gain spread outside +-15% at ff
     - The middle tap of the fit is the bracketing pair's tap nearest the
       lock point and the third tap lies on the lock point's side, in
       rtl/pump_calibration.sv and the replay together. The spread is
       read against the aim at the corner's supply.
     - pll bench gain spread at every corner; logic bench codes
       (tests/cases/logic_reached.json, tests/test_calibration.py);
       doc/notes/third-tap-side.md.
   * - 44
     - The core_too_small fault caught route_clean by one violation.
     - fault that the next RTL change may stop catching
     - The fault is now ring_blockage: two rings of routing obstruction
       on every layer in the core margin, laid before global routing,
       so every port's net must cross them and the global router ends
       congested. Its count follows the port list, not the logic. The
       flow bench prints route_violations in every run, the congested
       cells where the global route stops (doc/notes/core-too-small-fault.md).
     - faults check of the sign-off run (ring_blockage, route_clean);
       doc/notes/core-too-small-fault.md.

6. Fifth review
---------------

A fifth round read the landed loop (commit 62ac4fc) with the logs of a
clean-clone sign-off run, ran the oscillator deck at the other end of
the temperature range, and ran CI on two cores. Cases 45 to 47 are
measured here. drift_tracking is met since the rising source and the centred band search were built.
route_settled is met in the two-core clean-clone run of commit c7a8678,
where the router first reached zero violations after pass 3; no design
of its own relieved the congestion (doc/notes/route-settled.md).
The last column names the run or test that covers the case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - A die calibrated at one end of -40 to 125 C cannot hold its band
       at the other. At ff, calibrated at -40 C, N = 17, 21 and 25 lie
       above their bands' tops at 125 C. At ss, calibrated at 125 C,
       N = 20 and 25 lie below their bands' bottoms at -40 C.
     - a converter calibrated cold loses its clock as it warms
     - The range bench replays the calibration at each corner and runs
       the picked bands at both window ends at the corner's own
       temperature and at the other one, read back from the
       simulator's output. It prints the room of every N to the nearer
       window end and drift_margin_pct (locked row drift_tracking), the
       held range of every N from the model, and the loop at the
       drifted lock point of the smallest room. Each ring stage has a
       rising current source (lvt below threshold, 0.28 vdd), which cuts
       the drift at fixed control at mid-window from 6 to 15% to -1 to
       +4% (-8 to +12% across the window), and
       the band search aims 5% above N x 250 MHz at mid-window, which
       centres the lock point in its band. drift_tracking is met at tt,
       ss and ff, and every N is held over the whole range. The loop at
       the drifted lock point misses 3 MHz at tt and ff and 55 deg at ff
       and stands in signoff/pending (drifted_loop).
     - range bench at tt, ss and ff (doc/range_table.rst,
       doc/notes/range-after-calibration.md); make fixed-control
       (doc/fixed_control/); make drift-settle (doc/drift_settle/);
       tests/test_drift.py with the five planted patches
       tests/faults/drift_*.patch; tests/test_tracking.py with
       tests/faults/tracking_one_end.patch.
   * - 46
     - route_clean is met only after the detailed router's last pass
       (pass 5), so the next small change of the logic can fail it.
     - a margin that nothing gated
     - The flow bench reads the router's log and prints route_zero_pass,
       the pass after which the violations first reach zero, and no
       figure when they never do or the log holds no pass count
       (locked row route_settled, at most pass 3). The band search's
       new count target changed the synthesized logic, and the route
       then settled after pass 3, the row's limit. Per-pass router
       reports of the stock flow on commit 0129d6d show no congested
       spot (no global-route overflow, placement density 0.41 to 0.58)
       and no violation near the P and S crossing after pass 1; the
       violations after passes 1 and 2 are spread over the core on the
       branches of high-fanout reset and gate-input nets. Six
       attempts (cell padding, routing capacity, a larger core, wide
       gates kept out of synthesis) left 14 to 54 violations after pass
       2 and none settled before pass 3, so the flow's settings are
       unchanged and the row is met at its limit. The ring_blockage
       copy read 124 violations after its pass 3 (120 shorts against
       the rings).
     - flow bench (doc/flow_table.rst, doc/notes/route-settled.md,
       sections 5 and 6); tests/test_flow.py on four cut router logs.
   * - 47
     - CI spent processor time on runs that no row reads, and a
       two-core machine refused it past 120 minutes.
     - CI that cannot land on two cores
     - The divider headroom run moved from the pll bench to the range
       bench, so filter_swap's three copies no longer run it. The noise
       and spur runs stay in the pll bench, because the locked rows
       random_jitter and reference_spur read that bench's figures. The
       ring_blockage copy stops after global routing. The loop bench
       with doubled wires runs no pump fit. The whole-synthesizer decks
       run on KLU, the settling deck at a 6 ps step ceiling after a held
       start, and the headroom deck from fb low.
     - two-core clean-clone run (doc/runtimes.rst, section 1);
       doc/notes/ci-processor-time.md, doc/notes/settle-step-ceiling.md,
       doc/notes/divider-deck-time.md.

7. Sixth review
---------------

A sixth round read the changes from commit 62ac4fc to b3e020a (the
ring's rising source and its bias, the PFD's reset path, the band
search's target, the range bench, the tracking model, the drift and
settling records) and ran single-threaded ngspice decks of its own on
copies of the project's oscillator, sweep and pump-fit decks. The rows
below give each case with its fix. The last column names the run or
test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - The loop calibrated at one temperature left its bandwidth box and
       55 deg of phase margin at the other, in both directions, and the
       range bench looked at one N only. ss N = 28 calibrated at 125 C
       and cooled to -40 C read 7.22 to 10.46 MHz and 52.6 deg, ff
       N = 23 warmed from -40 C 1.69 to 2.37 MHz and 48.9 deg.
     - serious
     - One reference current, a PTAT core's with an eighth of iref
       added, sets the pump's units and
       the preset taps' spacing (spice/bias_mirror.sp), so the pump
       current rises with temperature and the GAIN step's count step
       scales with it, which keeps the calibration exact at any
       temperature. The range bench judges the drifted loop at every N,
       with the pump run at the other temperature, and prints
       drift_bw_mhz and drift_pm_deg (rows drift_bandwidth and
       drift_phase_margin).
     - range bench at tt, ss and ff (doc/range_table.rst);
       doc/notes/pump-temperature.md and doc/notes/drift-every-n.md;
       tests/test_drift.py and tests/test_tracking.py with their
       patches in tests/faults/.
   * - 49
     - make drift-settle ran N = 21 at ff and N = 25 at ss, which barely
       drift, on a ring that was no longer built.
     - serious (coverage)
     - make drift-settle builds the range bench's per-N table the same
       way (scripts/drift_loop.tcl) and runs the N of the largest gain
       change and of the least room at ss and ff.
     - make drift-settle at ss and ff (doc/drift_settle/);
       tests/test_drift.py with tests/faults/drift_settle_any_corner.patch.
   * - 49
     - A corner that a bench does not serve ended in a Tcl stack trace.
       make drift-settle CORNER=tt stopped with the trace's last line,
       the error command itself, in place of its message.
     - a refusal that reads as a crash
     - deck::refuse in scripts/deck.tcl prints the message alone to
       stderr and exits 1, and the scripts that refuse a corner or an
       argument call it. deck.tcl also runs the script that tclsh was
       given inside a catch, so every uncaught error ends with its
       message as the last line and exit code 1. The trace is kept in
       tcl_trace.txt of the run folder.
     - tests/test_refusal.py (sweep.tcl and drift_settle.tcl at tt, an
       uncaught error of tuning_bench.tcl) with
       tests/faults/refusal_traced.patch.
   * - 50
     - doc/controller.rst (section 5.1) and the datasheet's section 1
       gave a band-search target of 256 counts in 256 cycles, while
       rtl/band_search.sv has TARGET = 269.
     - a reader predicts the wrong band
     - Both documents give 269 (256 x 1.05), and doc/controller.rst,
       section 5.1, gives the reason for the 5% aim with the room it
       gained.
     - reading; the calibration replay reads TARGET from the RTL
       (model/calibration.py).
   * - 51
     - The rising source's filter capacitor, 200 pF, was the largest
       device of the IP and of no stated kind, and its divider drew
       280 uA with enable low.
     - moderate
     - Enable opens the divider at both ends and discharges vrise.
       Crise is an nmos capacitor to vss (slvt, l = 20n, 4.6 million
       fins, 170 pF at tt on about 6,700 um2), and the divider is
       4.375 kOhm (160 uA at tt), so vrise still settles inside the
       1 us BIAS wait. The ring noise bench takes enable high for its
       noise runs' operating points.
     - osc and pll benches at tt, ss and ff; bench/ring_standby.sp for
       the standby current (doc/notes/rise-bias.md).
   * - 52
     - The tracking model took each band's window ends as straight
       lines between the two ends of the temperature range, and they
       bend. ff band 2's top end is 6.573, 6.291, 6.173, 6.092, 6.042,
       6.016 and 6.010 GHz at -40, 0, 25, 50, 75, 100 and 125 C, 2.8%
       below the straight line at 25 and 50 C. ss band 5's top dips to
       5.161 GHz at 100 C, below both of its end values. No N changed
       from held to lost in those runs, so track_whole_n = 13 stood by
       the edges' shape alone.
     - a held range that the model can misjudge
     - make fixed-control runs every band at five control voltages, the
       window's ends among them, at -40, 0, 25, 50, 75, 100 and 125 C,
       and keeps every point in a JSON record beside its table.
       model/held_range.py reads the held range of each N of a range
       bench's table from the band edges on that grid, interpolated
       between grid temperatures, and prints it beside the reading from
       the ends alone. CI keeps the two ends in the range bench.
     - make fixed-control (doc/fixed_control/after.json, outside CI)
       with python3 -m model.held_range, at tt, ss and ff on commit 73f0213
       (doc/notes/held-range-grid.md); tests/test_held_range.py with
       tests/faults/held_range_*.patch.
   * - 53
     - N = 28 on ff with every passive 20% high, calibrated at -40 C and
       warmed to 125 C, locked where the band is flat, at 2.64 MHz.
     - misses the drifted bandwidth
     - Ring switches 122 fins.
     - range bench, drift_bandwidth_fast_high_passives.
