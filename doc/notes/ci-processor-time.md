# CI over 200 processor-minutes

Found in the fourth design review: the clean-clone run of commit 5b6f4aa took 273 processor-minutes and 62 min 29 s on 8 cores, against 200 and 40, and the run of commit 0e4ab49 249 processor-minutes. On a machine of two cores that is more than the 120 minutes after which CI is refused.

Cause, part 1: both figures were measured beside whole-transistor runs, and a run's processor time grows when the machine is oversubscribed, because the BSIM-CMG evaluation shares the caches and memory. The same 5 ns first-edge deck took 72 s of processor time with about fifteen runs on five cores and 41 s (8.25 s a nanosecond, the whole-transistor figure of doc/runtimes.rst) on a core of its own. The run of commit 183c55e, on a free machine, took 186 processor-minutes on nearly the same benches.

Cause, part 2: what each bench run costs alone, read from runs of each deck of a pll bench folder at tt one after another (processor seconds, on a busy machine, so somewhat high): the oscillator sweep 91 (search 32, taps 59), hold steps 7, lock points 9, pump fit 21, divider at the top 86, ring impulse sensitivity 33, ring noise 8 and the spur run 30. The loop bench adds the settling run (about 570 s at tt, 700 s at ss, in proportion to its reference cycles), two lock-point runs of 5 ns, the ring-gain side runs and two transistor runs of 10 reference cycles, each about 46 ns of the whole synthesizer at 8.25 s a nanosecond. The four loop bench runs (tt, ss, ff and tt with doubled wire loads) are about half of the total.

Attempt 1, a longer time step (not taken): the settling run's step is held at 5 ps. The spur deck, which is the same circuit, ran 27% faster at 7 ps and 31% faster at 8 ps with the same figures within 0.4 ps, but the settling run from the preset stopped on a time step too small at node iref at 7 ps at ff and at 10 ps at tt and ff, also with a 1 fF wire load on iref. reltol at 2e-3 and 5e-3 saved 1% and 7% on the first-edge deck. The kit sets the step, as doc/notes/kit-step-limit.md found for the ring.

Attempt 2, runs that no row reads (taken): with doubled wire loads the rows read only the loop bench's lock and power at tt and the pll bench's divider headroom and spur, so at wire scale 2 the loop bench leaves out N = 27's lock-point and transistor runs and the ring-gain side runs, and the pll bench leaves out the two ring noise runs and the jitter. Every row keeps every corner it had.

Attempt 3, simulated time already settled (taken): the side runs stop after 18 ring periods and read the last 8 (the gain moved by at most 0.06% against 12 periods at tt), the transistor runs stop 10.2 reference cycles after the reference's first edge, where the eleventh fb edge has passed (10.5 before), and each oscillator sweep point runs six guessed cycles after 200 ps, a cycle more than its fifth edge needs (seven before). The loop bench at tt gave the same figures to the printed digits.

Attempt 4, wall time (taken): where the settling run runs beside the rest (four cores or more), N = 27's transistor run now runs beside N = 28's. On a busy machine the loop bench at tt took 1026 s of wall time against 1585 s.

Result: the clean-clone run of commit e62658a on 8 free cores took 223.4 processor-minutes and 40 min 29 s (doc/runtimes.rst, section 2), against 273 for commit 5b6f4aa measured beside two other runs. The 200 processor-minutes are still missed, and ci_time stays in signoff/pending. The loop bench runs are 106 processor-minutes of it (the transistor runs and the settling run, whose step the kit holds), so the next attempt has to take runs out of the loop bench or the faults rather than shorten them.

Attempt 5, a sparser floorplan for the flow (not taken): the flow bench and the ring_blockage fault's copy of it are 2487 of the 13405 processor-seconds, and detailed routing is 793 of the flow's 1071 (the route log of the clean-clone run of e62658a: 1161 violations after the first pass, 113 after the second). `signoff sim signoff/pll.toml flow` ran on a copy of commit 1f2b12f with CORE_UTILIZATION 40 and PLACE_DENSITY 0.50 in place of 50 and 0.60, on two cores of its own: 1331 processor-seconds (1239.4 user, 91.9 system), 13 min 2 s of wall time, routing 871.5 user seconds (1295, 138, 39 and 0 violations after passes 0 to 3) against 758.1, clean, setup slack 0.2051 ns and hold slack 0.0175 ns. The two figures come from runs under different loads (the clean-clone run shared the 8 cores with the other benches), but routing alone rose by 15%: the larger core costs more than the looser placement saves, so the floorplan stays at 50% and 0.60.

Analysis for the next attempt: the controller's size. The flow routes 6534 cells, 537 of them full adders and 556 half adders. A generic synthesis of the RTL (`yosys: synth -flatten`, no mapping to the kit) gives 6858 cells for pll_controller and 5714 for pump_calibration alone, so the pump calibration is about four fifths of the logic, and most of it is combinational products (span x delta, 2 x bend x error and delta x delta in SLOPE, and (3 x code + 25) x slope for each of the 16 codes of SCAN), arithmetic used once per calibration. Computing them over the SLOPE step's cycles with one shift-add unit, and stepping the SCAN product by 3 x slope a code, would shrink the controller and with it every step of the flow, in both the flow bench and the ring_blockage fault. As a bound, the same generic synthesis of a scratch copy of the RTL with those four general products replaced by sums (not a working controller, only a count) gives 2953 cells for pll_controller and 1841 for pump_calibration: the general multipliers are about 3900 of the 6858 cells, 57%. A scratch copy that loads 25 x slope in SLOPE and steps the SCAN product by 3 x slope a code (the same codes, the same cycles) gives 6660 cells, so that change alone is worth about 3% and was not kept; the SLOPE step's products carry the size. It changes the cycles of the GAIN step, so the replay (model/calibration.py) and the logic bench record change with it. Built as attempt 6.

Attempt 6, a smaller controller and no phase step with doubled wires (taken): rtl/pump_calibration.sv makes every product of the GAIN step with one shift-add unit, one multiplier bit a cycle: local = span x delta + 2 x bend x error, the chord 2 x delta x delta, 3 x slope, and 25 x slope less 6 x 643 x delta, the distance of code 0, in 62 cycles of SLOPE where it took one; SCAN then adds 3 x slope a code with the same adder. The codes are the same: the logic bench at tt (`signoff sim signoff/pll.toml logic --corner tt`, commit cab83de) reached the same band, preset and pump code as before at every N of 16 to 28, 61 cycles later (5340 to 6510 cycles to CLOSE where it took 5279 to 6449; 6510 at N = 28), and the replay (model/calibration.py, SLOPE_CYCLES) takes the same cycles. A generic synthesis (`yosys: synth -flatten`) gives 3212 cells for pll_controller against 6858, and 2083 for pump_calibration against 5714. `signoff sim signoff/pll.toml flow --corner tt` on that tree, beside the logic bench for its first minutes: 3732 instances after synthesis, 907 processor-seconds (855.8 user, 51.7 system) against 1071 in the clean-clone run of e62658a, detailed routing 587.4 user seconds (1007, 67, 33 and 0 violations after passes 0 to 3) against 758.1, clean, setup slack 0.196 ns and hold slack 0.0175 ns. Routing did not shrink with the cell count: it is about 2 minutes of processor time a pass at this size. The same flow with ABC_AREA = 1 (not taken) synthesised 3936 instances and took 967 processor-seconds (routing 677.8 user seconds). With doubled wire loads no row reads the settling run's phase step (model_agreement is judged with the design's wire loads), so there the run ends 2 cycles after the step's time in place of 42: the loop bench at tt with doubled wires (`signoff sim signoff/pll.toml loop --corner tt --at wire_scale=2.0`) still met lock_wire2 and power_wire2 (1.7286 mW).

Attempt 7, ring-gain side runs of 13 ring periods (taken): the side runs read the last 8 periods after the first 3, where they ran 18 and read the last 8 after the first 6. Read from the side runs of the clean-clone run of e62658a (tt at N = 16, 23 and 28, ss at 20, 27 and 28, ff at 21 and 28), the core's gain so read stands within 0.12% of its reading over the last 8 of 18 periods (largest +0.117% at ss, N = 27), with the thirteenth rising edge inside the run as it was in every one of those runs (12.39 to 12.79 periods in), and within 0.30% (tt, N = 23) read from the twelfth, should the thirteenth fall past the end. The row's limit is 10%. This cuts 5 of 18 ring periods from each side run, about 14 of the 50 simulated nanoseconds that the side runs of the three corners take.

Result of attempt 6: the clean-clone run of commit cab83de (attempt 6 without attempt 7), with an empty HOME under /usr/bin/time -v, ended SIGNOFF PASS with exit 0: pytest passed 350 tests, the spec check 23 of 23 items in 1890 s and the faults check 4 of 4 in 731 s. It took 44 min 25 s and 262.5 processor-minutes (15563.3 s user, 189.4 s system), but from about its twentieth minute other bench runs (pll and loop benches in three other trees) shared the machine, and every folder's processor time grew with them: the loop bench at tt took 2287 processor-seconds against 1792 in the run of e62658a, and the pll bench at tt 296 against 243. The figure is not comparable and is not taken as ci_time. In the same run the flow took 951 processor-seconds against 1071 and the ring_blockage fault's flow 1156 against 1416, although the machine was busier, so the smaller controller saves at least 380 processor-seconds.

Result of attempts 6 and 7 with the divider and sampling-clock work: the clean-clone run of commit 9779834 on a free machine took 271.5 processor-minutes and 46 min 55 s (doc/runtimes.rst, section 2), more than before. The flow took 1113 processor-seconds and the ring_blockage fault's flow 1269, against 1071 and 1416 in the run of e62658a. The runs that grew are those that the same commit made longer or larger: the pll bench runs (341 to 453 s against 223 to 280 s), whose headroom run now holds N = 27 after N = 16 (about 56 s more a run at tt by the hand runs of doc/notes/divider-headroom-swallow.md) and reruns three times in filter_swap, the div bench runs (240 to 267 s against 177 to 210 s), whose deck now writes the phases, selects and divider supply, and the loop bench runs (1175 to 2162 s against 1058 to 1827 s), whose transistor runs carry the two added pointer flip-flops and write clkout and four supply currents. How much of the loop bench's rise comes from each of these was not measured, and no single bench was timed alone on this commit. ci_time stays in signoff/pending, seven attempts recorded. The analysis stands: the loop bench's transistor runs, its settling run at the 5 ps step that the kit holds, and a pll bench at every corner for the model fault are most of the budget, and each of them is required by a row at every corner.

Attempt 8, KLU on the whole-synthesizer deck, shorter lock-point runs and no pump fit with doubled wires (taken): bench/loop_lock.sp selects `.options klu`. It is the deck of the loop bench's lock-point runs (pass1_28, pass1_27), its ring-gain side runs (side_N_lo, side_N_hi) and its transistor runs (lock_28_early, lock_27_late), and of the first-edge and whole-transistor runs of make loop-full, and the log of each of those runs reads "Using KLU as Direct Linear Solver". The noise decks keep Sparse, because KLU breaks .noise, and the settling deck is unchanged. The lock-point runs stop at 4.7 ns in place of 5 ns, because nothing after the first fb edge is read and that edge came at 4.31 to 4.39 ns (N = 27 and 28 at tt, ss and ff, and N = 28 at tt with doubled wires). A copy of the tt pass1_28 deck run to 4.7 ns gave the same time points and values as the same deck run to 5 ns, up to its end. With doubled wire loads the loop bench leaves out the pump fit, which feeds only the step response's agreement and the choice of N for the ring gain, both read with the design's wire loads.

The solver alone was timed on copies of the tt decks of the run before, each run once with Sparse and once with KLU, the two side by side on one core each. The table gives user seconds.

| Run | Simulated | Sparse | KLU | Change |
|---|---|---|---|---|
| side_16_lo | 3.25 ns | 34.8 | 22.2 | -36% |
| pass1_28 | 5 ns | 55.1 | 38.6 | -30% |
| lock_27_late | 45.1 ns | 388.7 | 351.4 | -10% |

The gain is largest over the ring's start from its parked state, so the long transistor runs gain about 10%, less than the 22 to 27% that the design review read on the N = 28 deck cut to 6 ns. The two copies of lock_27_late gave the same count_ok, sign_ok and power figures. The same pass1_28 deck on KLU took 47.1 s to 5 ns and 41.0 s to 4.7 ns, one run after the other. The settling deck (bench/loop_settle.sp, the tt deck cut to 0.1 us) took 49.3 s with Sparse and 44.7 s with KLU, one run after the other, 9% less. It was left unchanged.

`signoff sim signoff/pll.toml loop --corner tt`, which runs tt and tt with doubled wires side by side, was run under /usr/bin/time -v on two cores of its own (taskset), before on commit 9db3a29 and after on commit f9e2b91. Every figure of both runs came out the same to its printed digits. At tt these are locked 1, step_err_pct 3.304, count_ok 1, sign_ok 1, power_mw 1.6622, clkout_duty_pct 48.038, clkout_rise_ps 24.646, clkout_fall_ps 19.773 and ring_gain_err_pct 1.056, with the lock points at 6.98461 and 6.73603 GHz; with doubled wires locked 1 and power_mw 1.7286. The runs took 3005.6 processor-seconds and 31 min 23 s before, and 2516.2 and 26 min 11 s after, 16% less. The next table gives the wall time of each kind of run in seconds, one ngspice run a core, read from the times of its log file.

| Runs | tt before | tt after | Doubled wires before | Doubled wires after |
|---|---|---|---|---|
| pass1 (2 at tt, 1 with doubled wires) | 132.5 | 88.6 | 64.1 | 47.3 |
| side (6 runs) | 263.3 | 128.1 | not run | not run |
| lock_28_early | 402.4 | 337.0 | 434.3 | 330.8 |
| lock_27_late and settling run | 938.2 | 885 | 492.3 | 471 |
| pump fit | 26.6 | 21.5 | 28.7 | not run |
| hold steps, sweeps and lock points | 94.9 | 84.0 | 92.7 | 84.8 |

The figures after for lock_27_late and the settling run are the bench's own timing line less lock_28_early. Note that the decks that did not change ran about 10% faster in the run after, so part of the difference comes from the load that other runs put on the machine, and the solver's own share is that of the first table. The loop bench with doubled wires alone (`signoff sim signoff/pll.toml loop --corner tt --at wire_scale=2.0`, commit f9e2b91) took 1029.0 processor-seconds and 17 min 8 s, and met lock_wire2 and power_wire2 (1.7286 mW).

Not taken, because each changes a figure that a row reads or lies outside the loop bench: a shorter transistor run (10.1 in place of 10.2 reference cycles, about 1% of each, moves the power and clock reading windows), side runs cut inside their thirteenth period (about 1%, and the last edge read would fall out at some corners), a start of the transistor runs nearer their first fb edge (the 4.3 ns ahead of the reference, about 10% of each, changes the divider's start state), and a lock-point sweep of five cycles in place of six (a few seconds, but the sweep is the one calibration of every bench).

Attempt 9, the runs that no row reads and the settling deck's step (taken): the divider headroom run left the pll bench for the range bench, so the three pll copies of filter_swap no longer run it. The noise and spur runs stay in the pll bench, because the locked rows random_jitter and reference_spur read that bench's figures, so phase_margin's bench cannot shed them. The ring_blockage patch now also stops its copy's router after pass 3 (doc/notes/route-settled.md). The settling deck holds its clock sources low over the first nanosecond and runs at a 6 ps step ceiling in place of 5 (doc/notes/settle-step-ceiling.md), and the headroom deck starts fb low, 16 input cycles shorter (doc/notes/divider-deck-time.md). Before it was taken, the 6 ps ceiling was run by `signoff sim` on the merged tree for the pll bench at ss and ff (both wire scales), for the pll bench at tt, ss and ff on a copy with tests/faults/filter_swap.patch applied (phase_margin read -1.68, -1.71 and -1.63 deg, every spur run ran), and for the loop bench at ss (every loop row met).

Result of attempts 8 and 9 with the range bench added: the two-core clean-clone run of commit 3a21703 (doc/runtimes.rst, section 1.5) took 1 h 48 min 57 s and 204.8 processor-minutes, against 2 h 26 min 17 s and 272.8 for commit 62ac4fc in the fifth design review. The 110 minutes on two cores are met, and the 200 processor-minutes are missed by 4.8, so ci_time stays in signoff/pending. In that run the loop bench took 768 to 1493 processor-seconds a corner, the flow 1077, the ring_blockage copy 1066, the range bench 132 to 295, the pll bench 129 to 204 and its filter_swap copies 170 to 206.

Analysis for the next attempt. The spec stage took 5445 s and the faults 1039 s. The faults run in the order that signoff/pll.toml lists them, so the ring_blockage copy, the longest, started last and ran its detailed router with one of the two cores idle for much of its end. Listing ring_blockage first would overlap it with the shorter copies, a wall-time gain of a few minutes with no change of processor time. The one calibration's oscillator sweep runs at every corner of the loop, pll, range and logic benches and in filter_swap's three copies, 17 sweeps of about 80 to 110 s. The first point of the search and the first point of each band in the taps run simulate six cycles of the band floor's guess, two to three times the ring's period there, and a guess taken from the search's own mid-window reading of the band would shorten them with the same edges read (an estimated 3 to 4 processor-minutes over CI). The transistor runs spend about 4.3 ns of their 45 ns ahead of the reference's first edge, set by the divider's start state, which the div bench shares.

Measurement after the temperature issue (no attempt of this note): the two-core clean-clone run of commit c7a8678 (doc/runtimes.rst, section 1.3) took 1 h 47 min 53 s and 202.1 processor-minutes. It adds the ring's rising source, the range bench's runs at the corner's own temperature and about the drifted lock point (range bench 137 to 306 processor-seconds a run, against 132 to 295), and a spur run of 32 cycles in place of 16 (pll bench 166 to 201 s, against 129 to 204; filter_swap's copies 207 to 253, against 170 to 206; doc/notes/spur-in-lock.md). The flow took 766 s in place of 1077, because the band search's new constant let the router settle after pass 3, and the loop benches at tt, ss and ff took 100 to 160 s less each. The 200 processor-minutes are missed by 2.1, and the analysis above still names the next attempts.

Measurement after the PFD's reset path landed (no attempt of this note): the two-core clean-clone run of commit 1be7d97 (doc/runtimes.rst, section 1.2) took 2 h 0 min 32 s and 226.4 processor-minutes, past the 120 minutes at which a two-core machine refuses CI. Three loop bench runs outside CI held other cores over its first 23 minutes, and the div deck of commit 0129d6d, run after it on an idle machine, took 227 s against 171 s in the run of commit c7a8678, so the machine's speed on the day is part of the growth. The design's own additions are the held N = 19 in the div bench (+16% in paired runs at tt with doubled wires, doc/runtimes.rst, section 1), the settling run's 5 ps ceiling on the fast models (about 110 s in the loop bench at ff), the tests that apply the clock, power, headroom and divider patches to copies, and the new PFD's edges in every transistor run, which were not measured apart. A run on an idle machine is the next measurement, and the attempts named above are still the ways to bring the figure down.

Attempt 10, cheaper fault copies and no unread runs (taken): the ring_blockage patch lays its rings before global routing, and the flow bench reads a global route that ends congested (GRT-0116) as its result, with the congested cells of the router's report as route_violations (doc/notes/core-too-small-fault.md, last section). The fault's copy now stops after global routing. On one core it took 184 processor-seconds against 946 in the run of commit da4a5af, and read route_violations = 117 against a limit of 0. The clean flow on the same tree met all four flow rows (route_violations = 0, route_zero_pass = 3) in 811 processor-seconds. A scratch configuration in a scratch copy of the tree, holding only the osc and flow benches, the band_overlap and route_clean rows and two faults, was run with `taskset -c 1,4 signoff run signoff/scratch.toml --only faults` (1478 processor-seconds, 15 min 5 s). ring_blockage was caught by route_clean at 117. The other fault named the item band_overlap/tt to find out whether a fault can run one corner of a row. It ran the osc bench at all three corners (the copy's spec check took 249 s) and was not caught, because the spec check picks a fault's rows by name alone (checks/spec.py in signoff) and every item is a whole row. The faults on band_overlap, phase_margin and logic_bench therefore keep their corners and benches. The osc bench no longer runs its band 7 point at the supply, and the pll bench runs the loop model only with the design's wire loads (doc/notes/unread-runs.md), which save about 2% of the osc bench and 3 s a pll run with doubled wire loads. Together the changes should take about 13 processor-minutes off a two-core CI run, all but about 20 s of it from the ring_blockage copy. No whole CI run was made.

Attempt 11, one calibration for the benches of a corner (taken): the loop, pll, range and logic benches each built the same calibration at a corner (hold steps, the oscillator sweep, the lock points and two replays; about 95 to 110 processor-seconds at tt), eight times more than the corners need in a CI run (tt: four benches, ss and ff: three, tt with doubled wires: two). calibrated_curve (scripts/loop_common.tcl) now publishes its fit files and log lines in build/calibration under a SHA-256 key of everything it reads (the corner's supply, temperature and scales, its header and cells less their comment lines, and every file under bench/, spice/, scripts/, measure/, model/ and rtl/), and a later bench at the same key copies them and says so in its log. Two benches that start together each build it, and the first to publish wins. tests/test_calibration_cache.py holds the key and the copy, with a patch that leaves the cells out of the key. On commit 2cf3f9b, run one after the other on one core, `signoff sim signoff/pll.toml pll --corner tt --at wire_scale=1.0` built it and the range bench at tt then copied it and read the same figures as the fourth pump attempt's range run (drift_bw_mhz 3.9425 to 5.8527, drift_pm_deg 58.6865, drift_margin 1.94%). The expected saving is about 8 x 100 processor-seconds, less where two benches of a corner start together.

The settling deck's ceiling could not be raised (doc/notes/settle-step-ceiling.md, section 6): no scheme tried kept every edge within 0.1 ps of the present run and cost less, so the deck is unchanged.

Result of attempts 10 and 11: the two-core clean-clone run of commit 5dbc669 (doc/runtimes.rst, section 1) took 1 h 43 min 53 s and 194.3 processor-minutes, against 1 h 54 min 19 s and 214.2 for commit da4a5af. Read from its logs, the calibration was built once for each of the six corner and wire-scale pairs and copied by the other eight benches. The ring_blockage copy took 201 processor-seconds. The 110 minutes and 200 processor-minutes are met, and the 100 minutes and 180 processor-minutes now asked are missed by 3.9 minutes and 14.3 processor-minutes, so ci_time stays in signoff/pending. Runs outside CI held other cores for the first 77 minutes, and their effect was not measured. What is left: the settling deck's steps (breakpoint windows about the fb edges that the event model predicts, doc/notes/settle-step-ceiling.md, section 6.3), and the transistor runs' 4.3 ns ahead of the first reference edge.

Attempt 12, four smaller cuts (taken):

- The settling deck selects KLU. The settling decks of tt, ss and ff, run whole as composed and with KLU side by side, took the same time points, moved no edge by more than 0.001 ps and took 4.1% and 4.2% less user time at tt and ff and 1.7% more at ss, and 2.8% less at tt in a second pair (doc/notes/settle-step-ceiling.md, section 7.1). The phase step in a run of its own was weighed there (section 7.2) and not built: a step run from the lock point needs about as many cycles as the present run spends after its first settled window, so it saves at most 8 cycles, at ss.
- The calibration's key holds, of the RTL, its localparam lines alone (scripts/loop_common.tcl, calibration::key). The replay reads two of them, the search's and the gain's targets (model/calibration.py), and nothing else of the RTL. The search_direction fault changes only the band search's logic, so its copy now copies the calibration that the spec check built, where its logic bench built its own (153 processor-seconds in the run of commit 5dbc669, against 41 for the logic bench that copies). A scratch copy of commit 99a9687 with the fault's patch and the tt calibration copied in, as signoff's copy holds it, ran `signoff sim signoff/pll.toml logic --corner tt`: it copied the calibration and missed logic_bench by 21 failures (at most 0) and unreachable_flagged (0 against at least 1). tests/test_calibration_cache.py holds the key to the targets and to nothing else of the RTL, with a patch that leaves the localparams out.
- The pump fit at N = 28's code and lock point, the same deck in the loop and pll benches of a corner, is kept beside the calibration under its key, the code and the lock point (calibration::prepare_pump and read_pump), and the second bench copies it. `signoff sim signoff/pll.toml pll --corner tt --at wire_scale=1.0` on commit 99a9687 made it and the loop bench at tt then copied it. tests/test_calibration_cache.py holds the keeping and copying, with a patch that files the fit without the calibration's key. About 20 processor-seconds at each of tt, ss and ff.
- The detailed router takes the pin access that the global route step computed (flow/config.mk, DETAILED_ROUTE_ARGS with -no_pin_access and the stock flow's other arguments). ORFS's global route step runs pin access before it routes, and the router ran it again on the same placement: 1 min 52 s of processor time in each step of the flow at tt on commit af1f149. `signoff sim signoff/pll.toml flow` ran before (commit af1f149) and after on the same busy machine: the same violations after each pass (977, 101, 40, 0), setup slack 0.0945 ns and hold slack 0.0180 ns both times, the routed database written out as DEF byte for byte the same, and the route step took 981 user seconds against 1072. The global route step's repairs resized, buffered and moved nothing in either run. Timed as a pair on the tree of commit 882d609 with the controller's repairs, before (the router's own pin access) and after, side by side on two cores each (taskset -c 4,5 and 6,7, with two other runs on the machine) under /usr/bin/time -v: 1458.8 against 1355.4 processor-seconds (1402.8 and 1299.6 user), 14 min 9 s against 13 min 21 s, and the same figures (setup slack 0.0965 ns, hold slack 0.0177 ns, violations 939, 61, 22 and 0). The ring_blockage copy stops after the global route, so it keeps its one pin access.

`signoff sim signoff/pll.toml loop --corner tt --at wire_scale=1.0` on commit 99a9687, which copied the calibration and the pump fit that the pll bench had made, read every figure the same to its printed digit as the same command on commit af1f149 (lock time 0.3620 us, step error 4.398%, power 1.4699 mW, clkout duty 47.893%, rise 24.646 ps and fall 19.773 ps, ring gain error 0.965%).

- make test ran pytest beside the sign-off (make -j2 pytest signoff), to use the core that waits while pytest runs. It broke the flow bench in the two-core clean-clone run of commit 8f4a64c: the flow's own make inherited -j2 through MAKEFLAGS and stopped at once on "No rule to make target 2_1_floorplan.sdc", so setup_slack, hold_slack, route_clean and route_settled gave no value. `MAKEFLAGS=-j2 signoff sim signoff/pll.toml flow` stops the same way. make test runs pytest and the sign-off one after the other again.

Together these are expected to take about 4 to 6 processor-minutes off a two-core CI run, short of the 14.3 that the run of commit 5dbc669 missed by. The loop bench's runs are what remain, each read by a row at every corner: the settling run at the kit's step (section 6 of doc/notes/settle-step-ceiling.md), the transistor runs of ten reference cycles that loop_correction names, their 4.3 ns ahead of the first reference edge, and the lock-point and ring-gain runs.
