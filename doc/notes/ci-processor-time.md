# CI over 200 processor-minutes

Found in the fourth design review: the clean-clone run of commit 5b6f4aa took 273 processor-minutes and 62 min 29 s on 8 cores, against 200 and 40, and the run of commit 0e4ab49 249 processor-minutes. On a machine of two cores that is more than the 120 minutes after which CI is refused.

Cause, part 1: both figures were measured beside whole-transistor runs, and a run's processor time grows when the machine is oversubscribed, because the BSIM-CMG evaluation shares the caches and memory. The same 5 ns first-edge deck took 72 s of processor time with about fifteen runs on five cores and 41 s (8.25 s a nanosecond, the whole-transistor figure of doc/runtimes.rst) on a core of its own. The run of commit 183c55e, on a free machine, took 186 processor-minutes on nearly the same benches.

Cause, part 2: what each bench run costs alone, read from runs of each deck of a pll bench folder at tt one after another (processor seconds, on a busy machine, so somewhat high): the oscillator sweep 91 (search 32, taps 59), hold steps 7, lock points 9, pump fit 21, divider at the top 86, ring impulse sensitivity 33, ring noise 8 and the spur run 30. The loop bench adds the settling run (about 570 s at tt, 700 s at ss, in proportion to its reference cycles), two lock-point runs of 5 ns, the ring-gain side runs and two transistor runs of 10 reference cycles, each about 46 ns of the whole synthesizer at 8.25 s a nanosecond. The four loop bench runs (tt, ss, ff and tt with doubled wire loads) are about half of the total.

Attempt 1, a longer time step (not taken): the settling run's step is held at 5 ps. The spur deck, which is the same circuit, ran 27% faster at 7 ps and 31% faster at 8 ps with the same figures within 0.4 ps, but the settling run from the preset stopped on a time step too small at node iref at 7 ps at ff and at 10 ps at tt and ff, also with a 1 fF wire load on iref. reltol at 2e-3 and 5e-3 saved 1% and 7% on the first-edge deck. The kit sets the step, as doc/notes/kit-step-limit.md found for the ring.

Attempt 2, runs that no row reads (taken): with doubled wire loads the rows read only the loop bench's lock and power at tt and the pll bench's divider headroom and spur, so at wire scale 2 the loop bench leaves out N = 27's lock-point and transistor runs and the ring-gain side runs, and the pll bench leaves out the two ring noise runs and the jitter. Every row keeps every corner it had.

Attempt 3, simulated time already settled (taken): the side runs stop after 18 ring periods and read the last 8 (the gain moved by at most 0.06% against 12 periods at tt), the transistor runs stop 10.2 reference cycles after the reference's first edge, where the eleventh fb edge has passed (10.5 before), and each oscillator sweep point runs six guessed cycles after 200 ps, a cycle more than its fifth edge needs (seven before). The loop bench at tt gave the same figures to the printed digits.

Attempt 4, wall time (taken): where the settling run runs beside the rest (four cores or more), N = 27's transistor run now runs beside N = 28's. On a busy machine the loop bench at tt took 1026 s of wall time against 1585 s.

Result: the clean-clone run of commit e62658a on 8 free cores took 223.4 processor-minutes and 40 min 29 s (doc/runtimes.rst, section 1), against 273 for commit 5b6f4aa measured beside two other runs. The 200 processor-minutes are still missed, and ci_time stays in signoff/pending. The loop bench runs are 106 processor-minutes of it (the transistor runs and the settling run, whose step the kit holds), so the next attempt has to take runs out of the loop bench or the faults rather than shorten them.

Attempt 5, a sparser floorplan for the flow (not taken): the flow bench and the ring_blockage fault's copy of it are 2487 of the 13405 processor-seconds, and detailed routing is 793 of the flow's 1071 (the route log of the clean-clone run of e62658a: 1161 violations after the first pass, 113 after the second). `signoff sim signoff/pll.toml flow` ran on a copy of commit 1f2b12f with CORE_UTILIZATION 40 and PLACE_DENSITY 0.50 in place of 50 and 0.60, on two cores of its own: 1331 processor-seconds (1239.4 user, 91.9 system), 13 min 2 s of wall time, routing 871.5 user seconds (1295, 138, 39 and 0 violations after passes 0 to 3) against 758.1, clean, setup slack 0.2051 ns and hold slack 0.0175 ns. The two figures come from runs under different loads (the clean-clone run shared the 8 cores with the other benches), but routing alone rose by 15%: the larger core costs more than the looser placement saves, so the floorplan stays at 50% and 0.60.

Analysis for the next attempt: the controller's size. The flow routes 6534 cells, 537 of them full adders and 556 half adders. A generic synthesis of the RTL (`yosys: synth -flatten`, no mapping to the kit) gives 6858 cells for pll_controller and 5714 for pump_calibration alone, so the pump calibration is about four fifths of the logic, and most of it is combinational products (span x delta, 2 x bend x error and delta x delta in SLOPE, and (3 x code + 25) x slope for each of the 16 codes of SCAN), arithmetic used once per calibration. Computing them over the SLOPE step's cycles with one shift-add unit, and stepping the SCAN product by 3 x slope a code, would shrink the controller and with it every step of the flow, in both the flow bench and the ring_blockage fault. As a bound, the same generic synthesis of a scratch copy of the RTL with those four general products replaced by sums (not a working controller, only a count) gives 2953 cells for pll_controller and 1841 for pump_calibration: the general multipliers are about 3900 of the 6858 cells, 57%. A scratch copy that loads 25 x slope in SLOPE and steps the SCAN product by 3 x slope a code (the same codes, the same cycles) gives 6660 cells, so that change alone is worth about 3% and was not kept; the SLOPE step's products carry the size. It changes the cycles of the GAIN step, so the replay (model/calibration.py) and the logic bench record change with it. Built as attempt 6.

Attempt 6, a smaller controller and no phase step with doubled wires (taken): rtl/pump_calibration.sv makes every product of the GAIN step with one shift-add unit, one multiplier bit a cycle: local = span x delta + 2 x bend x error, the chord 2 x delta x delta, 3 x slope, and 25 x slope less 6 x 643 x delta, the distance of code 0, in 62 cycles of SLOPE where it took one; SCAN then adds 3 x slope a code with the same adder. The codes are the same: the logic bench at tt (`signoff sim signoff/pll.toml logic --corner tt`, commit cab83de) reached the same band, preset and pump code as before at every N of 16 to 28, 61 cycles later (5340 to 6510 cycles to CLOSE where it took 5279 to 6449; 6510 at N = 28), and the replay (model/calibration.py, SLOPE_CYCLES) takes the same cycles. A generic synthesis (`yosys: synth -flatten`) gives 3212 cells for pll_controller against 6858, and 2083 for pump_calibration against 5714. `signoff sim signoff/pll.toml flow --corner tt` on that tree, beside the logic bench for its first minutes: 3732 instances after synthesis, 907 processor-seconds (855.8 user, 51.7 system) against 1071 in the clean-clone run of e62658a, detailed routing 587.4 user seconds (1007, 67, 33 and 0 violations after passes 0 to 3) against 758.1, clean, setup slack 0.196 ns and hold slack 0.0175 ns. Routing did not shrink with the cell count: it is about 2 minutes of processor time a pass at this size. The same flow with ABC_AREA = 1 (not taken) synthesised 3936 instances and took 967 processor-seconds (routing 677.8 user seconds). With doubled wire loads no row reads the settling run's phase step (model_agreement is judged with the design's wire loads), so there the run ends 2 cycles after the step's time in place of 42: the loop bench at tt with doubled wires (`signoff sim signoff/pll.toml loop --corner tt --at wire_scale=2.0`) still met lock_wire2 and power_wire2 (1.7286 mW).

Attempt 7, ring-gain side runs of 13 ring periods (taken): the side runs read the last 8 periods after the first 3, where they ran 18 and read the last 8 after the first 6. Read from the side runs of the clean-clone run of e62658a (tt at N = 16, 23 and 28, ss at 20, 27 and 28, ff at 21 and 28), the core's gain so read stands within 0.12% of its reading over the last 8 of 18 periods (largest +0.117% at ss, N = 27), with the thirteenth rising edge inside the run as it was in every one of those runs (12.39 to 12.79 periods in), and within 0.30% (tt, N = 23) read from the twelfth, should the thirteenth fall past the end. The row's limit is 10%. This cuts 5 of 18 ring periods from each side run, about 14 of the 50 simulated nanoseconds that the side runs of the three corners take.

Result of attempt 6: the clean-clone run of commit cab83de (attempt 6 without attempt 7), with an empty HOME under /usr/bin/time -v, ended SIGNOFF PASS with exit 0: pytest passed 350 tests, the spec check 23 of 23 items in 1890 s and the faults check 4 of 4 in 731 s. It took 44 min 25 s and 262.5 processor-minutes (15563.3 s user, 189.4 s system), but from about its twentieth minute other bench runs (pll and loop benches in three other trees) shared the machine, and every folder's processor time grew with them: the loop bench at tt took 2287 processor-seconds against 1792 in the run of e62658a, and the pll bench at tt 296 against 243. The figure is not comparable and is not taken as ci_time. In the same run the flow took 951 processor-seconds against 1071 and the ring_blockage fault's flow 1156 against 1416, although the machine was busier, so the smaller controller saves at least 380 processor-seconds.

Result of attempts 6 and 7 with the divider and sampling-clock work: the clean-clone run of commit 9779834 on a free machine took 271.5 processor-minutes and 46 min 55 s (doc/runtimes.rst, section 1), more than before. The flow took 1113 processor-seconds and the ring_blockage fault's flow 1269, against 1071 and 1416 in the run of e62658a. The runs that grew are those that the same commit made longer or larger: the pll bench runs (341 to 453 s against 223 to 280 s), whose headroom run now holds N = 27 after N = 16 (about 56 s more a run at tt by the hand runs of doc/notes/divider-headroom-swallow.md) and reruns three times in filter_swap, the div bench runs (240 to 267 s against 177 to 210 s), whose deck now writes the phases, selects and divider supply, and the loop bench runs (1175 to 2162 s against 1058 to 1827 s), whose transistor runs carry the two added pointer flip-flops and write clkout and four supply currents. How much of the loop bench's rise comes from each of these was not measured, and no single bench was timed alone on this commit. ci_time stays in signoff/pending, seven attempts recorded. The analysis stands: the loop bench's transistor runs, its settling run at the 5 ps step that the kit holds, and a pll bench at every corner for the model fault are most of the budget, and each of them is required by a row at every corner.
