# N = 27 counts alternate 28 and 26

## 1. Failure

In the loop bench at ss, and at tt with wire_scale = 2, both transistor runs at N = 27 read 28, 26, 28, 26 oscillator cycles in successive fb periods, so count_ok was 0 there. N = 28 read 28 in every period, and the div bench at 7.7 GHz read all thirteen moduli.

## 2. Cause

The divider counted right (4, 4, 5, 5, 5, 4 prescaler cycles, 27 in every period). Two things met. The clkdiv-to-fb latency is almost exactly one oscillator period at these points, so every fb edge lands within a few ps of a clkdiv edge. And the delay from an oscillator edge to pout depended on the selected phase, about 10 ps later from i or ib than from q or qb at ss, so with S = 3 the pointer moves three steps a period and fb alternates between the two. The measurement counted clkdiv rising edges between fb rising edges, and an edge count flips by one when the boundary sits on an edge.

## 3. Phase mux and measurement

phase_mux now builds each series pull-up of its mux gates, and the pull-down of its final NAND, twice with the series order swapped, so every phase sees the same load (7 of the 10 ps). The measurement now takes each fb period's length over the mean oscillator period inside it, rounded, and reads a period more than a quarter cycle from a whole number as a miscount (cycles_per_period in measure/waveform.py). With it the earlier ss runs read 27 in every period.

## 4. Divide-by-2 edges

The output of tspc_div2 falls through two stages ahead of its buffer (the evaluate stack discharges y, then Np4 pulls fb up) but rises through one (Nn4 and Nn5 discharge fb). With a 2-fin evaluate stack the falling edge came 2.9 ps after the rising edge at ss. quadrature_div2 writes its master on one edge of half and its slave on the other, so the skew made the i-to-q and q-to-ib spacings unequal, and an fb period at odd S came out longer or shorter than N input cycles by up to 3.7 ps.

Nn2 and Nn3 are now 3 fins wide. The falling edge comes 2.6 ps sooner at ss, the rising edge is unchanged within 0.2 ps, and the clock load grows from 6 to 7 fins. Other sizes were tried on the same deck first. Nn2 alone at 3 or 4 fins left 2.3 to 2.4 ps at ss, Np4 at 4 fins left 1.5 ps, and Nn6 at 4 fins matched within 0.56 ps but made the rising edge 1 ps later. A 2-fin Np6 or 1-fin Nn4 and Nn5 turned the skew over, to between -1.4 and -10.1 ps at ss.

The delays were read with bench/tspc_skew.sp (schematic, hand runs of plain ngspice with each corner's header). Its clock comes through the div bench's two-inverter driver at 7.7 GHz, and half drives quadrature_div2 with the prescaler's wire loads. Each figure is the mean of four edges after six input cycles. The table gives the delay from the clkin rising edge to the half crossing at mid supply, and the skew is the falling delay less the rising delay.

| Corner | wire_scale | Rise, 2 fins (ps) | Fall, 2 fins (ps) | Skew, 2 fins (ps) | Rise, 3 fins (ps) | Fall, 3 fins (ps) | Skew, 3 fins (ps) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 17.5 | 19.6 | 2.10 | 17.6 | 17.7 | 0.07 |
| tt | 2 | 24.5 | 27.5 | 3.03 | 24.6 | 24.6 | -0.01 |
| ss | 1 | 23.5 | 26.4 | 2.90 | 23.7 | 23.8 | 0.14 |
| ss | 2 | 33.6 | 37.4 | 3.83 | 33.7 | 33.4 | -0.33 |
| ff | 1 | 13.4 | 15.0 | 1.54 | 13.5 | 13.5 | -0.03 |
| ff | 2 | 18.2 | 20.5 | 2.25 | 18.3 | 18.3 | -0.02 |

## 5. Results

The osc and div benches were run with `signoff sim signoff/pll.toml osc --corner X` (and div) at tt, ss and ff, each with its wire_scale = 2 row, on commit 37d9cc8 (2-fin stack) and on commit 14dd501 (3-fin stack). All figures are from the schematic. Every row of both benches was met in both sets of runs.

The oscillator figures did not move beyond the fourth digit. The table gives the highest band's top, where the wire_scale = 2 row at ss has the least margin, and the top with vctrl at the supply.

| Corner | wire_scale | fmax_ghz, 2 fins | fmax_ghz, 3 fins | fvdd_ghz, 2 fins | fvdd_ghz, 3 fins |
|---|---|---|---|---|---|
| tt | 1 | 10.6250 | 10.6250 | 11.0002 | 11.0003 |
| tt | 2 | 10.3174 | 10.3175 | 10.6818 | 10.6819 |
| ss | 1 | 7.8852 | 7.8853 | 8.2185 | 8.2185 |
| ss | 2 | 7.6278 | 7.6279 | 7.9499 | 7.9500 |
| ff | 1 | 13.9327 | 13.9328 | 14.2894 | 14.2896 |
| ff | 2 | 13.5955 | 13.5956 | 13.9465 | 13.9462 |

fmin_ghz, overlap_pct and ring_power_mw agree between the two sets within 0.0001 GHz, 0.002 % and 0.0002 mW.

The div bench read n_ok = 13 in all twelve runs, and pout_low_min_ps changed by 0.01 ps at most. The fb period error below was read from each run's div_wave.txt with a scratch script. It is the largest difference, over the 13 moduli, between an fb period and N periods of clkin, and it comes from the moduli with odd S.

| Corner | wire_scale | fb period error, 2 fins (ps) | fb period error, 3 fins (ps) |
|---|---|---|---|
| tt | 1 | 1.88 | 0.34 |
| tt | 2 | 2.40 | 0.82 |
| ss | 1 | 3.33 | 0.60 |
| ss | 2 | 3.72 | 0.67 |
| ff | 1 | 1.13 | 0.53 |
| ff | 2 | 1.30 | 1.08 |

The divider at 1.05 times the oscillator's top was run by hand as the pll bench's div_top deck (bench/div.sp at N = 16), with fvdd_ghz taken from each osc run above. It counted 16 in every fb period at every corner and wire scale with both stacks, up to 15.0 GHz at ff.

## 6. Status

The divide-by-2's edges now match within 0.35 ps at every corner and wire scale. The fb period error that remains follows the phase spacing of quadrature_div2, whose i-to-q spacing read 1.2 to 1.4 % of a clkin period long with doubled wire loads on the skew deck. The loop bench was not rerun, so count_ok at N = 27 has not been read with the 3-fin stack.

The div bench now holds each modulus for one fb period. On that schedule the same scratch script read the fb period error from the div runs of commits 0e5c336 and 477805a (`signoff sim signoff/pll.toml div --corner X`, both wire scales, schematic), which agreed within 0.001 ps: 0.35, 0.82, 0.60, 0.94, 0.54 and 1.09 ps at tt, tt doubled, ss, ss doubled, ff and ff doubled. The figure at ss with doubled wire loads is 0.27 ps above the table's, and 1.09 ps is the largest.
