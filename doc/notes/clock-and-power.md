# Sampling clock and block power

## 1. Design

The analog core (spice/synth_core.sp) has one supply pin for each group of blocks, and the loop bench's transistor deck (bench/loop_lock.sp) feeds each pin from its own source at the corner's supply. The groups pass full-swing levels to each other, so every pin is held at the same voltage. The table below gives the groups, with the budget at tt and 7.0 GHz that the architecture sets for their blocks.

| Pin | Source | Blocks | Budget |
|---|---|---|---|
| vdd_ring | Vring | ring_vco | 1.5 mW |
| vdd_buffer | Vbuffer | output_buffer (clkout into the 20 fF sampler load, clkdiv into the prescaler) | 0.6 mW |
| vdd_divider | Vdivider | tspc_div2, quadrature_div2, phase_mux, modulus_control, s_counter, p_counter | 1.05 mW |
| vdd_pump | Vpump | bias_mirror with its 10 uA reference (Iref), pfd, charge_pump, loop_filter | 0.29 mW |

The first divide-by-2 is clocked from the buffer's clkdiv branch, so the charge of its clock gates is drawn from vdd_buffer and not from vdd_divider. The deck writes the four source currents to supply_wave.txt, their sum as the supply vector of lock_wave.txt, and clkout alone to clock_wave.txt. Only those vectors are added to the .save list.

## 2. Measurement

Power is read by measure/loopcheck.py (lock) from the first reference edge of each transistor run to its end, 10.2 reference cycles, as before. power_mw is the mean power of the summed supplies, which the power and power_wire2 rows read, and power_ring_mw, power_buffer_mw, power_divider_mw and power_pump_mw are those of the four sources over the same window. The reading fails when the four differ from the sum by more than 0.1%. The loop bench prints the block figures of the N = 28 run (lock_28_early) and logs those of N = 27. No row judges them.

The sampling clock is read by measure/clockcheck.py from clkout of the N = 28 run, at 7.0 GHz into the 20 fF sampler load, over the last four of the run's 10.2 reference cycles (its last 16 ns, 111 or 112 whole periods). The duty cycle is the high time at mid-supply over the whole periods there, and the rise and fall times are the mean 20 to 80% times of the supply over the edges there. Each crossing is interpolated linearly between accepted time points, which lie at most 2 ps apart on the clock's edges (the run's maximum step, reached on most of the edges). On a raised-cosine edge locked to a 2 ps grid the interpolation stays within 0.08 ps for 20 to 80% times of 11 to 25 ps, whereas the samples alone would read each crossing only to within 2 ps. The run starts with the reference 150 ps early, so over the read window the loop is still pulling fb in (from 64 to 35 ps at tt), and clkout runs 0.19 to 0.28% fast (7.0136 GHz at ff to 7.0197 GHz at ss).

## 3. Results

The table below gives the figures of the loop bench runs (schematic, every block in transistors). The tt runs are `signoff sim signoff/pll.toml loop --corner tt` on commit 3fef76b, which runs tt with both wire scales. The ss and ff runs are `signoff sim signoff/pll.toml loop --corner ss --at wire_scale=1.0` and the same at ff, on the tree of commit 2c27e5e, which differs from 3fef76b by a comment only. The tt command run again on commit 73a171b printed the same figures and rows to the last digit.

| Figure | tt | tt, wire_scale 2 | ss | ff |
|---|---|---|---|---|
| pump code at N = 28 | 8 | 10 | 4 | 2 |
| clkout_duty_pct | 48.038 | 47.763 | 43.328 | 49.883 |
| clkout_rise_ps | 24.646 | 25.772 | 38.231 | 16.283 |
| clkout_fall_ps | 19.773 | 20.684 | 28.982 | 13.947 |
| power_ring_mw | 1.4446 | 1.4817 | 0.8070 | 2.2334 |
| power_buffer_mw | 0.0913 | 0.0988 | 0.0742 | 0.1042 |
| power_divider_mw | 0.0359 | 0.0493 | 0.0320 | 0.0432 |
| power_pump_mw | 0.0904 | 0.0989 | 0.0708 | 0.0738 |
| power_mw | 1.6621 | 1.7286 | 0.9840 | 2.4545 |

The duty cycle falls to 43.3% at ss, where the rise is 9 ps slower than the fall. It varies by less than 0.2 point from period to period at every corner (48.015 to 48.088% at tt), and the slowest single edge is within 0.03 ps of the mean. At N = 27 (lock_27_late, tt) the core draws 1.5649 mW, of which 1.3614 mW in the ring, 0.0876 mW in the buffer, 0.0414 mW in the divider, which swallows there, and 0.0744 mW in the pump group at pump code 4 (code 8 at N = 28).

The same runs met every loop row, as the table below shows.

| Row | Limit | tt | tt, wire_scale 2 | ss | ff |
|---|---|---|---|---|---|
| lock_typical, lock_every_corner, lock_wire2 | locked = 1 | 1 | 1 | 1 | 1 |
| loop_count | at least 1 | 1 | | 1 | 1 |
| loop_correction | at least 1 | 1 | | 1 | 1 |
| power, power_wire2 | at most 20 mW | 1.6621 | 1.7286 | 0.9840 | 2.4545 |
| model_agreement | at most 20% | 3.304 | | 2.337 | 4.926 |
| ring_gain_agreement | at most 10% | 1.056 | | 2.137 | 0.811 |

## 4. Against the budget

The table below sets the tt figures against the budgets of section 1.

| Group | Budget | tt | Share | tt, wire_scale 2 | Share |
|---|---|---|---|---|---|
| Ring | 1.5 mW | 1.4446 mW | 96% | 1.4817 mW | 99% |
| Buffer | 0.6 mW | 0.0913 mW | 15% | 0.0988 mW | 16% |
| Divider | 1.05 mW | 0.0359 mW | 3.4% | 0.0493 mW | 4.7% |
| Pump, bias, detector and filter | 0.29 mW | 0.0904 mW | 31% | 0.0989 mW | 34% |
| Whole | 3.44 mW | 1.6621 mW | 48% | 1.7286 mW | 50% |

Every group is within its budget. The ring takes 87% of the whole, because its current is set by the jitter row (doc/notes/ring-power.md). The divider draws about a thirtieth of its budget. Its figure grows by 37% with doubled wire loads, so the wire loads carry about a third of its switched charge.

## 5. The whole against the single supply

The split leaves the power row's reading unchanged. Copies of the two tt N = 28 decks of section 3 with the single source and the synth_core.sp of commit 5b73df9, and the same parameters, were run outside signoff on one ngspice thread (about 8 and 9 min). They gave 1.6621 mW at tt and 1.7286 mW with doubled wire loads, over the same 20,628 and 20,629 time points from the first reference edge, equal to the four-source runs to the fourth decimal, and the same power in every reference cycle. The run's own spread is larger than that. As the pump pulls vctrl, the mean power of each reference cycle runs from 1.6599 to 1.6641 mW at tt, 1.7259 to 1.7304 mW with doubled wire loads, 0.9819 to 0.9853 mW at ss and 2.4521 to 2.4560 mW at ff. The clean-clone run of commit e62658a gave 1.662, 0.984 and 2.454 mW at tt, ss and ff and 1.729 mW with doubled wire loads, within 0.001 mW of the runs of section 3.

## 6. Checks

tests/test_clockcheck.py holds the clock reading to synthetic clocks of known duty and edge times (45%, 12 ps rise, 18 ps fall, and the same with rise and fall swapped at 55%), to a clock whose edges sit at one place on a 2 ps grid, to a clock whose duty alternates, in both orders, and to a clock that settles only in the last reference cycles. A missing file, a file without the clock vector, a garbled line, a run shorter than the window, a stopped clock and a clock short of the rails must fail. tests/test_loopcheck.py holds the block power to unequal known currents, to a start-up surge ahead of the first reference edge, to a missing supplies file or vector, to blocks that miss the whole, and the deck to its wiring (each source on its own pin of the core, and the written and summed currents in the reader's order).

The patches in the table below are kept in tests/faults/, each headed as a deliberate test bug. tests/test_check_faults.py applies each to a copy of measure/, bench/ and spice/, runs the clock or power cases of the two test files there, and requires the tests named in the table to fail. It also requires the same cases to pass on an unpatched copy.

| Patch | Breaks | Tests that fail |
|---|---|---|
| clock_edges_swapped | rise and fall read from each other's edges | known duty and edges (both samplings), edges interpolated between samples, rise and fall swapped |
| clock_duty_from_low | duty read from the low time | known duty and edges (both samplings), rise and fall swapped, alternating duty (both orders) |
| clock_from_run_start | clock read from the run's start | known duty and edges (both samplings), last reference cycles only, run shorter than the window |
| clock_edges_on_samples | edge times read on the samples, without interpolation | edges interpolated between samples |
| power_ring_buffer_swapped | ring and buffer currents read in each other's place | power of each block, power from the first reference edge, supply wiring |
| power_blocks_unchecked | blocks never held to the summed supplies | blocks that miss the whole |
| power_blocks_from_run_start | block power read from the run's start | power from the first reference edge |
| power_sources_swapped | ring and buffer sources on each other's pin in the deck | supply wiring |

## 7. Doubled wire loads at ss and ff

CI runs the loop bench with doubled wire loads at tt alone, so the clock at ss and ff with doubled wire loads is read in runs of their own. The table below gives them, from `taskset -c N signoff sim signoff/pll.toml loop --corner CORNER --at wire_scale=2.0 -j 1` on commit 1be7d97 (schematic, N = 28 in lock at 7.0 GHz, the same reading as section 2). Both runs locked, and power_wire2 read 1.1822 mW at ss and 2.3333 mW at ff. The tt figures with doubled wire loads are in the clean-clone run's clock table.

| Corner | clkout_duty_pct | clkout_rise_ps | clkout_fall_ps |
|---|---|---|---|
| ss, wire_scale 2 | 42.011 | 39.905 | 30.585 |
| ff, wire_scale 2 | 49.692 | 17.024 | 14.581 |

## 8. Limits

- The clock figures are those of the schematic with estimated wire loads, at 7.0 GHz only. The sampler's 20 fF is an ideal capacitor.
- The whole-transistor settling run (make loop-full) uses the same deck, so it now writes the four supply currents and clkout over its 1.2 us as well, about 110 MB of text a corner that no figure of it reads.
