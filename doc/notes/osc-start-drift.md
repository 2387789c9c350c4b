# Oscillator bench read the power-up crossings, not a drift

This note replaced an earlier one, which said that with wire_scale = 2 the ring drifted over its first tens of cycles (tt band 4 from 3.87 to 4.53 GHz) as the switched-off bank plates charged through their switches. The ring does not drift. Some osc bench points read the wrong period because the window of clkout edges 2 to 5 began on a crossing made while the deck powered up.

Every point starts from zero volts (uic). While the deck powers up, before enable releases the ring at 115 ps, clkout crosses mid supply once or twice. Whether the second counted rising edge is such a crossing or a ring edge depends on the band and vctrl, so the window spanned either three settled periods or the ring's start.

The table below gives the frequency in GHz of the first-cut ring with doubled wire loads, read three ways: rising edges 2 to 5 counted from zero (as the bench did), edges 2 to 5 counted from 200 ps, and edges 37 to 40 or 15 to 18. It comes from hand runs of the first-cut bench/osc.sp circuit (ring, buffer and whole prescaler) with the tt and ss headers at wire_scale 2, each point a 42-cycle (or 21-cycle) transient from zero as in the bench.

| Corner | Band | vctrl | Edges 2 to 5 from zero | Edges 2 to 5 from 200 ps | Settled |
|---|---|---|---|---|---|
| tt | 0 | 0.15 V | 1.964 | not run | 1.960 (37 to 40) |
| tt | 0 | 0.55 V | 2.696 | 2.773 | 2.773 (15 to 18) |
| tt | 4 | 0.15 V | 3.725 | 4.256 | 4.256 (15 to 18) |
| tt | 4 | 0.35 V | 5.187 | not run | 5.188 (37 to 40) |
| tt | 7 | 0.55 V | 8.466 | not run | 8.470 (37 to 40) |
| ss | 0 | 0.15 V | 1.207 | 1.156 | 1.156 (15 to 18) |
| ss | 4 | 0.15 V | 2.540 | 2.719 | 2.719 (15 to 18) |
| ss | 4 | 0.35 V | 3.354 | not run | 3.355 (37 to 40) |
| ss | 7 | 0.515 V | 5.751 | not run | 5.758 (37 to 40) |

Band 4 at 0.35 V read its settled frequency from the first window (5.188 GHz at tt, 3.355 GHz at ss), which is the case that the earlier note was checked against. Band 4 at 0.15 V read 12.5% low at tt and 6.6% low at ss, and band 0 at 0.15 V read 4.4% high at ss. A trace of ring0 in the tt band 4 case at 0.15 V held a period of 235.0 ps from its first edge after enable, and its bank plates held their levels from the first cycle, so the bank does not settle slowly. With the scaled ring the errors were smaller (band 7 at vdd - 0.15 V with doubled wire loads read 1.0% low at ss and 0.3% low at tt).

Cause: the bench counted edges from the start of the run, and the first counted edges were not all ring edges.

Fix: bench/osc.sp counts edges 2 to 5 after 200 ps, so its first counted edge is a ring edge after enable and its window starts one period later. In the hand runs above this reads within 0.01% of the settled frequency in every case. The scaled ring at ss with doubled wire loads (hand run of bench/osc.sp of commit 4f81538) still reads 0.12% low in band 7 at 0.515 V (7.628 against 7.637 GHz at edges 15 to 18), where its first cycles after enable run slightly slow, and within 0.01% in band 0 at 0.15 V. The earlier claim that the doubled-wire figures are read before the ring settles no longer holds for the osc bench of commit 4273513 and later.
