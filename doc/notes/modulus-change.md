# Modulus change counted as neither N

## 1. Design

P and S are taken at the load edge, the pout rising edge that ends the load period (the period in which the P count is 1). At that edge p_counter loads P and s_counter loads the thermometer code of S, so each interval between load edges holds 4P + S input cycles of one code. modulus_control turns each swallow into an advance one pout period later, so the advances of a count fall in its pout periods 2 to S + 1.

## 2. Failure

In the div bench at tt, ss and ff the fb periods read 16 16 16 17 17 17 18 18 18 18 19 19 21 20 20 21 21 21 and then three of each N up to 28. The step to 19 appeared one load late, and the first period after the step from 19 to 20 counted 21. divcheck passed these runs because it judged only the periods wholly inside each modulus's window.

## 3. Cause

The counters captured P and S at the right edge. fb, however, was retimed from the terminal count or load, so it rose at the start of the load period, one pout period before the load edge. Each fb period therefore began with the last pout period of the previous count. For every code from 16 to 28 but one, that period holds no advance. At N = 19 (P = 4, S = 3) the third advance falls in pout period 4, the load period, and was counted in the next fb period.

The two fb periods that span a change into or out of 19 add up as follows, in input cycles.

| Step | Load period of the old code | Periods 1 to P - 1 of the new code | fb period |
|---|---|---|---|
| 18 to 19 | 4 | 4 + 5 + 5 | 18 |
| 19 to 20 | 5 | 4 + 4 + 4 + 4 | 21 |

A cycle model of the counters with fb at the start of the load period gives the whole list of section 2.

## 4. Fix

fb is now load delayed by one pout period. The retime flip-flop of p_counter takes load_b in place of the AOI of terminal count and load, and the AOI (8 devices) is removed. fb rises on the load edge, so each fb period holds one whole count of one code, and a new code is counted from the first load edge after it arrives. fb is high for one pout period in place of two, and its delay from the pout edge is unchanged.

The divider start state of bench/div.sp, which the loop runs reuse, is unchanged. fb starts high, and load is high in that state, so the first fb rising edge is the second load edge, one pout period later than before.

## 5. Check

divcheck judges every fb period. A period must count the N in force when it began or an N whose code arrived before it ended. A modulus counts in n_ok only when every period that allows it passes and at least one period that began after its code arrived counts it exactly. The div bench holds each modulus for two fb periods, and the next code arrives six input cycles into the second, so that period spans the change.

The runs below were made on the schematic, each with one ngspice thread on a machine shared with other runs. The first is a hand run of the tt deck that signoff composed, one input cycle shorter than the final bench, with the former p_counter put back. The others are `signoff sim signoff/pll.toml div` runs of the fixed counters, and each read the fb periods 16 16 17 17 18 18 19 19 and so on to 28 28. The bench now simulates 76.9 ns in place of 116.1 ns.

| Run | Counters | n_ok | Wall time |
|---|---|---|---|
| tt, hand run | former | 11 | 494 s |
| tt | fixed | 13 | 432 s |
| tt, wire_scale 2 | fixed | 13 | 484 s |
| ss | fixed | 13 | 396 s |
| ss, wire_scale 2 | fixed | 13 | 388 s |
| ff | fixed | 13 | 444 s |
| ff, wire_scale 2 | fixed | 13 | 449 s |

The hand run read 16 16 17 17 18 18 18 19 21 20 21 21 and then two of each N up to 28. divcheck rejected the period that read 18 after the step to 19 and the one that read 21 after the step to 20.

The rule was later narrowed to the N in force when the period began, since the period that spans a step must count the old N (doc/notes/divider-steady-hold.md).

The pll bench reuses the deck with the code steps moved past its end. Its `signoff sim` run at tt read 16 in each of six fb periods at 1.05 times the oscillator top, with and without doubled wire loads (div_top_ok = 1 in both, 208 s for the bench).

To bring the CI within its processor budget the div bench now holds each modulus for one fb period, with the next code six input cycles into it, and simulates 39.7 ns. Runs of the deck of commit 805f523 (`signoff sim signoff/pll.toml div`, schematic) read one period of each N from 16 to 28 with the fixed counters at tt and ss, with and without doubled wire loads (n_ok = 13, 176 to 188 s a run at tt). The same deck with the former p_counter put back, in a scratch copy at tt, read 16 17 18 18 21 21 22 and on to 28 and gave n_ok = 11 at both wire scales, so the one-period schedule still rejects the late and the wrong modulus.
