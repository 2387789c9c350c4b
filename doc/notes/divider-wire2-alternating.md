# N = 27 counts alternate 28 and 26

In the loop bench at ss, and at tt with wire_scale = 2, both transistor runs at N = 27 read 28, 26, 28, 26 oscillator cycles in successive fb periods, so count_ok was 0 there. N = 28 read 28 in every period, and the div bench at 7.7 GHz read all thirteen moduli.

Cause: the divider counted right (4, 4, 5, 5, 5, 4 prescaler cycles, 27 in every period). Two things met. The clkdiv-to-fb latency is almost exactly one oscillator period at these points, so every fb edge lands within a few ps of a clkdiv edge. And the delay from an oscillator edge to pout depended on the selected phase, about 10 ps later from i or ib than from q or qb at ss, so with S = 3 the pointer moves three steps a period and fb alternates between the two. The measurement counted clkdiv rising edges between fb rising edges, and an edge count flips by one when the boundary sits on an edge.

Fix: phase_mux now builds each series pull-up of its mux gates, and the pull-down of its final NAND, twice with the series order swapped, so every phase sees the same load (7 of the 10 ps). The measurement now takes each fb period's length over the mean oscillator period inside it, rounded, and reads a period more than a quarter cycle from a whole number as a miscount (cycles_per_period in measure/waveform.py). With it the earlier ss runs read 27 in every period.

Left: the divide-by-2 output of tspc_div2 rises about 3 ps sooner than it falls at ss (2.2 ps at tt), which still moves fb with the pointer position. It is listed in signoff/pending.
