# Divider bench held no swallowing modulus

## 1. Gap

The div bench held each modulus for one fb period. Every period therefore began at the pointer position left by another modulus, and no swallowing count was ever followed by a second count of its own. The case that matters most, N = 19 (P = 4, S = 3), puts its third advance in the load period, about four input cycles before the load edge at which s_counter reloads and the next count begins. In the one-period schedule that advance was followed once, by N = 20 (S = 0), from one pointer position (qb).

## 2. Design

bench/div.sp now holds N = 19 for five fb periods. Each count of 19 moves the pointer three phases, so successive periods start at qb, ib, q, i and qb. The first starts after a count of 18, and the other four each follow a whole count of 19, one from every pointer position. The third advance of each count of 19, in its load period, takes a different step each time (q to ib, i to q, qb to i, ib to qb, q to ib), so every step is made next to a load edge and followed by a count of 19. The code steps keep their place six input cycles into a period, so the last period of 19 spans the step to 20 and must still count 19.

The table gives the fb periods of the run in input cycles from the first load edge, with the pointer that the cycle model of the counters puts at the start of each. The run read the same pointer from the selects at every corner.

| fb period | Begins | N | Pointer at the start | Count before |
|---|---|---|---|---|
| 1 | 16 | 16 | i | 16 |
| 2 | 32 | 17 | i | 16 |
| 3 | 49 | 18 | q | 17 |
| 4 | 67 | 19 | qb | 18 |
| 5 | 86 | 19 | ib | 19 |
| 6 | 105 | 19 | q | 19 |
| 7 | 124 | 19 | i | 19 |
| 8 | 143 | 19 | qb | 19 |
| 9 to 17 | 162 to 350 | 20 to 28 | ib, ib, qb, q, i, i, q, qb, ib | N - 1 |

Every modulus with an odd S (17, 19, 21, 23, 25 and 27) reaches every position in four periods. N = 19 is the only one whose last advance falls in the load period. N = 17 would cost 68 more cycles in place of 76, but its one advance falls in the second pout period, far from the load edge.

## 3. Check

measure/divcheck.py judges every fb period against the code in force when the period began. A period in which the code changes must count the old N, because the holding register of rtl/divide_crossing.sv hands the code over on the falling edge of clk_div (fb) and the counters take it at the next load edge. The former rule also let that period count the new N, so a divider that took a code one period early passed. A line of the log names such a period ("the new code's N a period early").

The check reads the pointer at each fb rising edge as the select that rose last before it (the start state's select before any has risen). It fails the run, printing no figure, when no swallowing modulus has periods that start from all four positions after a count of its own. It prints the pointer at every period's start, the counts of the held periods, and the least lead of the phase switch over their advances.

The checks were shown to fail on patches that break them, each applied to a copy of the tree by tests/test_div_faults.py or, for the deck, tests/test_div_deck.py.

| Patch in tests/faults | Breaks | Fails |
|---|---|---|
| spanning_new_modulus.patch | the spanning period may count the new N | 3 tests of tests/test_divcheck.py (the step up, the step down, the run with 20 counted a period early) |
| held_after_any_count.patch | every period of a swallowing modulus counts as held | 3 tests (the held positions, the run with a hold of four periods, the printed hold of the good run) |
| div_short_hold.patch (bench/div.sp) | N = 19 held for four periods | tests/test_div_deck.py, whose cycle model finds no count of 19 before the period at qb |
| switch_margin_one_scale.patch (doc/tools/margins.py) | the doubled-wire switch margin read from the wire scale 1 run | 4 tests of tests/test_margins.py |

By hand, the new check read the waveforms of the former deck's tt run (section 4) and failed with "no swallowing modulus is held over periods that start from every pointer position after a count of its own", printing no figure.

tests/test_div_deck.py also checks the deck's schedule itself against the cycle model: every period counts the N in force at its start, every code step lies at least 5 cycles after a load edge and 9 before the next, and the run ends at least 1.5 cycles after the last load edge.

## 4. Cost

The run grows from 305.8 to 381.8 input cycles, 39.71 to 49.58 ns at 7.7 GHz (+9.87 ns, +24.9%). The deck now sets `.options klu`. KLU gives the same edges (every crossing of the phases, selects, pout and fb within 1.2e-4 ps of Sparse in the runs below) for less processor time.

Three copies of the tt deck (single wire loads) that `signoff sim` composed were run side by side in plain ngspice, one thread each, each pinned to its own core of three that the prescaler runs shared, under /usr/bin/time. Sharing the cores inflates every figure alike, so the ratios are the measure.

| Deck | Simulated | Processor s (user + system) | Against the former deck |
|---|---|---|---|
| one period a modulus, Sparse (commit 0129d6d) | 39.71 ns | 318.75 (318.23 + 0.52) | |
| N = 19 held five periods, Sparse | 49.58 ns | 390.48 (389.61 + 0.87) | +22.5% |
| N = 19 held five periods, KLU (commit 633c35d) | 49.58 ns | 359.16 (358.48 + 0.68) | +12.7% |

The bench therefore grows by about 13% of its processor time, inside the 15% that CI allows it. Two `signoff sim signoff/pll.toml div --corner tt` runs (both wire scales each), started a minute apart on the same shared cores, took 598.5 processor-seconds (596.33 user, 2.12 system, former deck) and 713.1 (710.26 user, 2.85 system, new deck). They ran under different loads and are not used for the comparison.

Four periods of 19 would have cost 57 cycles in place of 76, but the period at qb would then follow a count of 18. A first count of 19 ahead of the first fb edge would save a period, but the schedule would then start at 19, while the range bench's headroom deck takes this deck's code steps and needs N = 16 from the start (scripts/headroom_sweep.tcl and its tests).

## 5. Results

The div bench was run with `signoff sim signoff/pll.toml div --corner X` at tt, ss and ff (each with both wire scales) on the tree of commit 633c35d (schematic, estimated wire loads). Every run counted every modulus (n_ok = 13), every held period counted 19 from ib, q, i and qb, and the pointer read from the selects at each fb edge matched the cycle model of section 2.

The table gives switch_margin_ps and, for each step, the lead of the advance that a count of 19 makes in its load period (the least of the five periods of 19 where a step occurs twice).

| Corner | wire_scale | n_ok | switch_margin_ps | i to q (ps) | q to ib (ps) | ib to qb (ps) | qb to i (ps) | div_power_uw |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 13 | 85.88 | 86.1 | 93.4 | 88.3 | 95.8 | 46.75 |
| tt | 2 | 13 | 74.10 | 74.3 | 82.9 | 75.7 | 84.3 | 64.35 |
| ss | 1 | 13 | 74.03 | 74.2 | 83.2 | 76.6 | 85.6 | 41.27 |
| ss | 2 | 13 | 57.07 | 57.3 | 68.2 | 58.3 | 69.5 | 57.43 |
| ff | 1 | 13 | 94.09 | 94.2 | 100.8 | 96.5 | 103.1 | 56.20 |
| ff | 2 | 13 | 85.66 | 85.8 | 93.5 | 87.5 | 95.3 | 75.50 |

The advance in the load period came 4.07 to 4.39 input cycles before the fb edge, and its lead lies within 0.3 ps of the least lead of the same step over the whole run, so a count that ends next to a swallow switches as well as any other. switch_margin_ps is still set by the first i to q advance, in the period of 17. The leads per step were read from the runs' waveforms with divcheck's own switch_margins (a scratch script, not kept). The `signoff sim` runs took 713.1 (tt), 723.3 (ss) and 841.6 (ff) processor-seconds for both wire scales, and 10 min 45 s, 16 min 30 s and 19 min 3 s of wall time, on three cores shared with the prescaler runs.

The power covers more periods of 19, which swallow three cycles in 19, so div_power_uw rose at every corner (at tt from 45.14 to 46.75 uW, and from 62.10 to 64.35 uW with doubled wire loads). switch_margin_ps equals, at every corner and wire scale, the figure of the former deck on the same cells (doc/notes/divider-switch-margin.md, section 4), and pout_low_min_ps at tt equals that of the former deck's run of section 4.

## 6. Other users of the deck

scripts/prescaler_mc.tcl runs this deck for every seed, so a seed now simulates 49.58 ns. The range bench's headroom deck (scripts/headroom_sweep.tcl) sets every code step and the stop of its own, and now also runs with KLU. A hand run of that deck as headroom::text composes it (tt, 11.5503 GHz, single wire loads, plain ngspice with one thread on a shared core, tree of commit 633c35d) counted 16,16,16,16,16 and 27,27,27,27,27 (div_top_ok = 1) in 180.9 processor-seconds. The range bench itself was not run. The loop bench takes only the .ic lines, which are unchanged.

A later pair of runs on an otherwise idle machine, the div bench at tt with doubled wire loads on commit 0129d6d and on commit 1be7d97 at once (`taskset -c N signoff sim signoff/pll.toml div --corner tt --at wire_scale=2.0 -j 1`), took 227.4 and 263.9 user seconds, 16% more for the held deck, above the 15% aimed at (doc/runtimes.rst, section 1.2).
