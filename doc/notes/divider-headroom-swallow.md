# Divider headroom never swallowed

## 1. Failure

The pll bench's headroom run (div_top) fed the divider 1.05 times the oscillator's top at N = 16 (P = 4, S = 0) only, and the other modulus the project ran near the top, N = 28, also has S = 0. divider_headroom was therefore met without the phase switch ever advancing, and no highest-input figure existed at a modulus with S > 0. The cross-corner sweep ran the div bench at 7.7 GHz only, below the ring's top at every cross corner.

## 2. Design

div_top now holds N = 16 and then N = 27 (P = 6, S = 3) in one transient, so every N = 27 period holds three advances of the phase switch. The deck is bench/div.sp with its code steps moved (scripts/headroom_sweep.tcl, headroom::params). measure.loopcheck headroom judges every whole fb period after the first against the modulus in force when the period began. div_top_ok is 1 only when every period of both moduli counts exactly, with five periods of each at least. The bench log prints the counts of each modulus.

The table gives the schedule in input cycles from the start of the run.

| Part | Input cycles |
|---|---|
| start state to the first load edge | 1.8 |
| first load edge to the first fb edge | 16 |
| first fb period, not read | 16 |
| N = 16 periods read | 5 x 16 |
| N = 27 periods read | 5 x 27 |
| after the last load edge | 0.3 ns |

The headroom deck now starts its retime flip-flop low, so fb rises at the first load edge and the 16 cycles above are gone (doc/notes/divider-deck-time.md).

bench/div.sp steps its code one modulus at a time, so 27 is reached only through every code from 17 up (change1 to change11). Those eleven steps come 21 ps apart in one burst, centred 6.5 input cycles after the load edge that begins the last N = 16 period. p_counter and s_counter read P and S only while load is high, in the last pout period before a load edge, so no intermediate code is taken. The period that spans the burst counts 16, because the code is taken at the load edge that ends it. At the grid's highest input (18.75 GHz) the burst ends 8.6 cycles after that load edge, and load rises about 12 cycles after it. change12 (N = 28) is moved past the end of the run.

A second run at N = 27 alone was not chosen. It would need the first load edge, a period not read and five read periods of 27, about 191 input cycles and the tail, against the 119 cycles that the single run adds to the N = 16 run. Both are short next to the bench's other runs, but CI is over its processor budget.

## 3. Cost

The run now simulates 248.8 input cycles and 0.3 ns, against 129.8 cycles before. At the inputs of section 4 that adds 10.60 ns at tt, 14.09 ns at ss and 8.23 ns at ff, and 10.91, 14.56 and 8.43 ns with doubled wire loads, 66.8 ns over the six pll bench runs of CI. The filter_swap fault reruns the pll bench at tt, ss and ff and adds 32.9 ns more.

The processor time was measured on hand runs of the two decks at tt, 11.5 GHz, single wire loads, composed by the project's deck assembly from the files of commit d51bea7 and run in plain ngspice with one thread under /usr/bin/time. The former deck (N = 16 alone, code steps past the run) took 123.4 s (123.25 s user, 0.17 s system) and the new deck 179.5 s (179.13 s user, 0.33 s system), 56.1 s more. The cost of a run is close to a fixed amount per input cycle, because the time step is a fixed share of the input period, so each of the nine pll bench runs of a CI run (six for the rows, three for filter_swap) should add about the same, about 500 processor-seconds in all. That total is an estimate from the one tt pair and was not measured in a CI run.

## 4. Results

The pll bench was run with `signoff sim signoff/pll.toml pll --corner X` at tt, ss and ff on commit d51bea7. Each such run also runs the corner's wire_scale = 2 row. Every figure is from the schematic. Every fb period read counted its modulus exactly at every corner and wire scale, so divider_headroom and divider_headroom_wire2 are met. The table gives the oscillator top that each run read from its own sweep, the divider input (1.05 times that top) and the counts of the fb periods read.

| Corner | wire_scale | Oscillator top (GHz) | Input (GHz) | N = 16 counts | N = 27 counts | div_top_ok |
|---|---|---|---|---|---|---|
| tt | 1 | 11.0003 | 11.5503 | 16 16 16 16 16 | 27 27 27 27 27 | 1 |
| tt | 2 | 10.6819 | 11.2160 | 16 16 16 16 16 | 27 27 27 27 27 | 1 |
| ss | 1 | 8.2185 | 8.6295 | 16 16 16 16 16 | 27 27 27 27 27 | 1 |
| ss | 2 | 7.9500 | 8.3475 | 16 16 16 16 16 | 27 27 27 27 27 | 1 |
| ff | 1 | 14.2896 | 15.0041 | 16 16 16 16 16 | 27 27 27 27 27 | 1 |
| ff | 2 | 13.9462 | 14.6435 | 16 16 16 16 16 | 27 27 27 27 27 | 1 |

The three `signoff sim` runs took 422 s (tt), 469 s (ss) and 498 s (ff) of wall time, each with its two wire scales side by side. The other rows of the bench read as before. lock_time (stretch, 29.192 us) stays missed and is on the pending list for another cause.

In the hand run at tt and 11.5 GHz of section 3 the fb edges fell 0.8 input cycles after the nominal load edges (1.8 + 16 k cycles), the burst lay 5.2 to 7.8 cycles into its period, and the last fb edge came 2.6 cycles before the end of the run.

## 5. Headroom sweep

`make headroom` (scripts/headroom_sweep.tcl) runs the same deck at tt, ss, ff and the four cross corners of scripts/sweep.tcl, single wire loads, on a fixed grid of 48 input frequencies from 7.00 to 18.75 GHz in 0.25 GHz steps. At each corner the next frequency halves the wider of the two moduli's brackets between the highest frequency counted and the lowest missed (measure.loopcheck headroom-search), for at most 12 runs. doc/headroom.rst is generated from the runs kept in build/headroom and names the command and commit of each corner's runs.

The first sweep (`make headroom` on commit d51bea7, two runs at a time) took the corners in order. Its runs took 212 to 334 s of wall time on a machine shared with other designers' runs, so at that pace ff and the cross corners would not have been reached before the record was due. It was stopped at 16:49 UTC after the runs in flight had ended, and the search was made to let the corners take turns and to go on from the runs kept in build/headroom (commits e7e0736 and 8102f44). The sweep was then resumed with `make headroom HEADROOM_RESUME=1` on commit 8102f44 and ended at 17:53 UTC with every bracket closed. The two sweeps made 46 runs (9951 s of run wall time, one ngspice thread each, 157 to 461 s a run).

The table gives the record's highest inputs (schematic, wire_scale 1), beside 1.05 times the oscillator top at tt, ss and ff from the pll bench runs of section 4. An input of 18.75 GHz is the top of the grid, and no miss was found below it there.

| Corner | N = 16 highest (GHz) | N = 27 highest (GHz) | 1.05 times the top (GHz) |
|---|---|---|---|
| tt | 18.75 | 18.75 | 11.55 |
| ss | 17.00 | 16.25 | 8.63 |
| ff | 18.75 | 18.75 | 15.00 |
| ss_cold | 18.00 | 18.00 | not run here |
| ff_hot_low | 18.75 | 18.75 | not run here |
| ss_passive_lo | 17.00 | 16.25 | not run here |
| ff_passive_hi | 18.75 | 18.75 | not run here |

N = 27 misses before N = 16 at ss and ss_passive_lo (16.5 GHz), so the phase switch sets the limit at the slow corners at 125 C. Both still count at about 1.9 times the ss input of the headroom row. Above the limit the counts do not simply drift by one. At 16.5 to 17.0 GHz at ss the N = 27 periods read 39, or 22 and 23, or no whole number, and at 17.25 GHz the N = 16 periods read 24. These runs judge counts only, so they say nothing of the select margin of design-review case 35, which is read on the switch waveforms with doubled wire loads.

## 6. Checks of the check

The new checks were each shown to fail on a patch that breaks what they guard, applied to a copy of the tree under build/ and not kept.

| Patch | Breaks | Result |
|---|---|---|
| spice/divider.sp feeds vss to the prescaler's swallow input | the phase switch never advances | hand run of the new deck at tt, 11.5 GHz: N = 16 read 16 16 16 16 16 (the former check passes), N = 27 read 24 24 24 24 24, div_top_ok = 0 |
| div_top_ok taken from the first modulus alone | the second modulus is not judged | 3 tests of tests/test_loopcheck.py fail |
| each fb period judged by the modulus in force when it ends | the period that spans the change is claimed by N = 27 | 6 tests fail |
| the sweep's next frequency one grid step above the highest pass | the search walks and runs out of runs | 3 tests fail |
| the burst centred 11.5 cycles into the period | the burst falls in the load window | the 3 burst placement tests fail |

The two patches to measure/loopcheck.py in the table were later written again from it and kept as tests/faults/headroom_end_modulus.patch and tests/faults/headroom_first_modulus.patch. tests/test_div_faults.py applies each to a copy of the tree and sees the same 6 and 3 tests of tests/test_loopcheck.py fail, and no other headroom test.

The tests use fb waves with known counts (both moduli exact, a lost swallow reading 24, a count one off in either modulus, the moduli in the wrong order, the change placed before the spanning period, four periods of 27, a stopped divider), a search run against dividers that count up to known frequencies in both orders, and a missing or garbled wave, runs file or schedule, each of which must fail.

## 7. Open

README.md, doc/characteristics.rst, doc/runtimes.rst and doc/tools/results_table.py still describe the headroom run as N = 16 alone, and doc/design_review.rst has no coverage entry for case 37 yet. They were not changed here.

scripts/headroom_sweep.tcl reads first_load and the `echo schedule` lines of bench/div.sp to place the burst. A change to that deck's first load edge, its step ramps (20 ps) or the form of those lines needs the same change in headroom::params, and the burst tests check its placement against the load windows. A holding register that captures the code on fb (design-review case 38) would leave the burst valid, because the burst ends well before the next fb edge.

The processor time of a whole CI run with the new div_top was not measured.

## 6. Cells of the record

The record in doc/headroom.rst was made on the divider cells of commits d51bea7 and 8102f44, before phase_mux stored each pointer bit in both senses (doc/notes/divider-switch-margin.md). The sweep was not run again on the new cells. The pll bench's div_top at 1.05 times the top band was read on the new cells in the sign-off run named in the datasheet.
