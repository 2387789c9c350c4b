# Phase switch margin of the prescaler

## 1. Design

The prescaler swallows an input cycle by moving its two-bit Gray pointer (sel1 sel0) one phase on, from i to q, ib, qb and back to i. The new phase rises one input cycle after the old one, and pout stays high only if the new select is asserted before the old phase falls. The switch margin is that lead. phase_mux now stores each pointer bit twice, in both senses, in TSPC flip-flops clocked by advance (z0 and z1 low for a one, z0n and z1n low for a zero). The select decode reads these nodes, so every select is asserted by an edge that falls one stage after advance, whichever way the bit moves. The inverters that make sel0 and sel1 still feed the delayed copies, the release of the old select and modulus_control.

The quadrature phases stay high longer than half a period, because each latch node of quadrature_div2 is written in one direction only and follows the other way through its one-fin keeper. This overlap widens the switch window by 0.07 to 0.20 input cycles at 7.7 GHz. It is kept as it is. At 7.7 GHz the aim below is met on the select delay alone, while at 1.05 times the top band with doubled wire loads (tt, ff) part of the margin rests on the overlap (section 4), so the one-fin keepers that set it must not be made stronger.

## 2. Measurement

measure/divcheck.py prints two figures from the div bench, besides n_ok and pout_low_min_ps.

| Figure | Definition |
|---|---|
| switch_margin_ps | At every rising crossing of a select through mid-supply, the time from that crossing to the fall through mid-supply that ends the old phase's high pulse (the one in progress, or the last one begun). The smallest over every advance of the run. Negative when the old phase fell first. |
| div_power_uw | Mean power drawn from the divider's own supply (Vdivider in bench/div.sp), from the second fb rising edge to the last, so over whole fb periods after the start state has settled. |

The check also prints, as comments, the least lead of each of the four steps with the select's delay after the new phase's rise, and the narrowest high pulse of each phase in input cycles. It fails when a phase, a select or the supply current is missing from div_switch.txt, when a line cannot be read, and when the run holds no advance onto one of the four phases.

## 3. Cells before the change

The div bench was run with `signoff sim signoff/pll.toml div --corner X` at tt, ss and ff (each runs both wire scales) on commit 0e5c336, whose cells are those of 5b73df9. The figures come from the schematic. The table gives the least lead of each step and the select delay of the slowest step.

| Corner | wire_scale | n_ok | i to q (ps) | q to ib (ps) | ib to qb (ps) | qb to i (ps) | switch_margin_ps | Select delay, ib to qb (ps) | div_power_uw |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 13 | 90.1 | 97.6 | 71.2 | 78.4 | 71.21 | 69.5 | 44.48 |
| tt | 2 | 13 | 78.2 | 86.9 | 51.4 | 59.8 | 51.42 | 90.4 | 61.26 |
| ss | 1 | 13 | 79.1 | 88.4 | 53.0 | 61.7 | 52.98 | 92.2 | 39.29 |
| ss | 2 | 13 | 62.0 | 73.4 | 23.9 | 34.9 | 23.95 | 122.5 | 54.71 |
| ff | 1 | 13 | 97.7 | 104.4 | 83.9 | 90.5 | 83.93 | 54.3 | 53.45 |
| ff | 2 | 13 | 89.2 | 97.0 | 70.1 | 77.7 | 70.09 | 68.8 | 71.83 |

On the steps where a pointer bit falls (ib to qb, qb to i) the select came 19 to 38 ps later than on the steps where a bit rises, because the falling bit passed the flip-flop's precharged stage, its output stage and the sel inverter before the series PMOS decode. At ss with doubled wire loads the select came 122.5 ps after the new phase, 94% of the 129.9 ps input cycle, and the 23.9 ps that were left came from the phases' overlap alone (i, q, ib and qb high for at least 2.135, 2.200, 2.135 and 2.176 input cycles).

## 4. Cells after the change

The aim is a lead of at least a quarter of an input cycle: 32.5 ps at 7.7 GHz, and at 1.05 times the oscillator's top (band 7, control at the supply) 21.6 ps at tt, 29.0 ps at ss and 16.7 ps at ff (22.3, 29.9 and 17.1 ps with doubled wire loads).

The div bench was rerun with the same commands on commit 477805a. Every row of the bench stayed met (n_ok = 13 in all six runs), and pout_low_min_ps did not change. The table gives the same columns as section 3, with the select delay of the slowest step, which is now i to q.

| Corner | wire_scale | n_ok | i to q (ps) | q to ib (ps) | ib to qb (ps) | qb to i (ps) | switch_margin_ps | Select delay, i to q (ps) | div_power_uw |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 13 | 85.9 | 93.3 | 88.1 | 95.7 | 85.88 | 54.8 | 45.14 |
| tt | 2 | 13 | 74.1 | 82.7 | 75.5 | 84.1 | 74.10 | 67.7 | 62.10 |
| ss | 1 | 13 | 74.0 | 83.2 | 76.4 | 85.6 | 74.03 | 71.1 | 39.88 |
| ss | 2 | 13 | 57.1 | 68.2 | 58.1 | 69.5 | 57.07 | 89.3 | 55.49 |
| ff | 1 | 13 | 94.1 | 100.8 | 96.4 | 103.1 | 94.09 | 44.1 | 54.24 |
| ff | 2 | 13 | 85.7 | 93.4 | 87.4 | 95.2 | 85.66 | 53.3 | 72.84 |

The four select delays now lie within 3.3 ps of each other at every corner. At ss with doubled wire loads the falling-bit steps gained 34 ps and the rising-bit steps lost about 5 ps, because advance now clocks four flip-flops instead of two. A larger advance driver in modulus_control was not tried. Without any phase overlap the lead would be one input cycle less the select delay, 40.6 ps at ss with doubled wire loads, still above the 32.5 ps aim. The phases' high times did not change.

At 1.05 times the oscillator's top the div bench's deck was run by hand (plain ngspice, one thread) on the cells of commit 477805a, on a copy of the composed deck with each corner's header and fin changed, and measure/divcheck.py read the results. The tops are the fvdd_ghz figures of the osc bench runs recorded in divider-wire2-alternating.md, whose ring, buffer and deck are unchanged since. The table gives the input frequency, the aim, the figures before (cells of 0e5c336) and after, and the select delay of the slowest step after. Every modulus from 16 to 28 counted right in every run, before and after. A first set of these hand runs kept the closing .param lines of the composed ss deck, which signoff writes after the circuit, so every corner ran at 0.665 V with doubled wire loads. Those runs were discarded and made again with each corner's own lines.

| Corner | wire_scale | Input (GHz) | Aim (ps) | switch_margin_ps before | switch_margin_ps after | Select delay after (ps) | n_ok after |
|---|---|---|---|---|---|---|---|
| tt | 1 | 11.5503 | 21.6 | 27.89 | 42.51 | 54.7 | 13 |
| tt | 2 | 11.2160 | 22.3 | 10.36 | 32.99 | 67.6 | 13 |
| ss | 1 | 8.6294 | 29.0 | 38.88 | 60.08 | 71.0 | 13 |
| ss | 2 | 8.3475 | 29.9 | 13.54 | 46.64 | 89.3 | 13 |
| ff | 1 | 15.0041 | 16.7 | 20.73 | 30.72 | 44.0 | 13 |
| ff | 2 | 14.6435 | 17.1 | 8.39 | 23.82 | 53.1 | 13 |

Before the change the aim was missed at every corner with doubled wire loads (10.36, 13.54 and 8.39 ps at tt, ss and ff). After it the aim is met at every corner and wire scale. With doubled wire loads at tt and ff the select comes 0.76 and 0.78 input cycles after the new phase, so there the lead rests partly on the phases' overlap (2.14 to 2.21 input cycles of high time at these inputs). At the same deck the last fb edge came at most 166 ps (ss, doubled wire loads) after its load edge at 302 cycles, inside the two cycles that the run leaves.

The pll bench's divider_headroom row was read with `signoff sim signoff/pll.toml pll --corner X` (both wire scales), at ss on commit 0525970 and at tt and ff on commit e3cec53, whose cells are those of 477805a. Its sweep put the top at 8.2185 and 7.9500 GHz at ss and 14.2896 and 13.9462 GHz at ff, the osc bench's figures (the tt log was not kept). div_top_ok read 1 at every corner and wire scale. The bench's other rows were met, except lock_time (29.2 us), which stands on the pending list. The pll bench was not run on the cells before the change.

## 5. Power

div_power_uw is read from the div bench runs of section 4 (commit 477805a, schematic). It covers the whole divider (prescaler, s_counter and p_counter) at a 7.7 GHz input, averaged over N = 17 to 28. The input driver and the code and fb buffers of the bench have a supply of their own, so the charge of the divider's clock input is not in the figure. The two true-sense flip-flops added 0.6 to 1.0 uW (1.1 to 1.5%) to the figures of section 3.

| Corner | wire_scale | div_power_uw before | div_power_uw after |
|---|---|---|---|
| tt | 1 | 44.48 | 45.14 |
| tt | 2 | 61.26 | 62.10 |
| ss | 1 | 39.29 | 39.88 |
| ss | 2 | 54.71 | 55.49 |
| ff | 1 | 53.45 | 54.24 |
| ff | 2 | 71.83 | 72.84 |

The divider draws far less than the 1.05 mW that the block budget gives its five cells at tt. For scale, "An Ultra Low-power Low-Voltage Programmable Frequency Divider for PLL Frequency Synthesizer" gives 603 uW for its divider from 0.8 to 2.2 GHz at 0.6 V in a 0.13 um process, about 270 uW per GHz of input at its top frequency. The divider here draws 39.9 uW at ss (5.2 uW per GHz) and 55.5 uW with doubled wire loads (7.2 uW per GHz). Only the abstract's figure was read, so its conditions (load, temperature, measured or simulated) are not known, and the two figures differ in process, supply and frequency range. The figures here are schematic figures with estimated wire loads, not extracted layout.

## 6. Mismatch

scripts/prescaler_mc.tcl takes a wire scale and a slow shift in sigmas as its fourth and fifth arguments, and prints switch_margin_ps for every seed. The shift lowers delvtrand of the devices that assert the new select when a bit falls (Nn2d, Nn2e, Nn3d, Nn3e, Npia, Npib, Npka, Npkb in phase_mux) by that many sigmas of their own size, on top of the seed's draw. A negative delvtrand slows both device types in the kit's models (a DC check at tt: -30 mV took 7% off the drain current of a one-fin lvt NMOS and PMOS, +30 mV added 7%).

`tclsh scripts/prescaler_mc.tcl ss 1 1 2.0 3` (seed 0, ss, doubled wire loads, 3 sigma slow, schematic, commit 0525970, whose cells are those of 477805a) read n_ok = 13 and switch_margin_ps = 56.75, with the falling-bit selects 90.4 and 90.6 ps after the new phase against 88.3 and 87.7 ps without mismatch. The 20-seed run at ss with doubled wire loads (`tclsh scripts/prescaler_mc.tcl ss 20 2 2.0`) was not run, for want of time, so the margin's spread over seeds is not known. Both 20-seed runs at ss with doubled wire loads, with and without the slow shift, were made later on cells equal to those of 477805a, and are recorded in doc/prescaler_mc.rst, section 3.

## 7. Not done

The following were not run or not changed:

- the 20-seed prescaler run at ss with doubled wire loads, with and without the slow shift;
- the loop bench, whose transistor runs at N = 27 swallow through the new pointer and take the div bench's start state, so count_ok and power_mw have not been read on these cells;
- a larger advance driver in modulus_control, which would win back the 5 ps that the rising-bit selects lost.

The first item was done later (doc/prescaler_mc.rst, section 3).

switch_margin_ps and div_power_uw are printed figures, and no limit row reads them. doc/tools/margins.py now puts switch_margin_ps at both wire scales into the margin table against the quarter-cycle aim.
