# Slow settling tail at ss

The loop is a type-2 charge-pump loop whose filter has its zero at R x C1, with C1/C2 about 30. Besides the complex pair that sets the bandwidth, its closed-loop response has a real pole a little above the zero frequency. A start away from the lock point is a frequency step, and the phase error left after the first peak decays with that slow pole. The slow tail seen at ss is this response. It is linear, it is what the model predicts, and the run that missed the settled test was too short for it. The whole-transistor run now lasts as long as the loop bench's settling run, up to its phase step, so both are judged over the same 100 reference cycles.

## 1. Failure

The make loop-full run at ss on commit b3e020a (schematic, 1.2 us, 8,677 s user) ended with locked 0. It started from preset 3 (0.3318 V) against a lock point of 0.3134 V. fb reached -496 ps by cycle 20 and came back slowly, to -135.7 ps at cycle 100, -36.3 ps at cycle 190 and -16.65 ps at cycle 290, so the last 100 cycles spread 17.3 ps against the 10 ps of the settled test. vctrl ended within 0.2 mV of the lock point. The loop bench's settling run from the same start read a lock time of 0.65 us, against 0.34 us on commit 1dadb62, whose preset lay 9 mV from its lock point.

## 2. Cause

The model was run at the ss calibration of the tree of commit 3466a4e (band 7, preset 3 at 0.331789 V, lock point 0.31336 V, 8.173 GHz/V, pump code 3), with the pump fit at the lock point (up 59.43 uA, down 58.94 uA, on-time 53.6 ps, static error -10.49 ps) and the filter at the corner (2.4 kOhm, 105.6 pF, 3.48 pF). The sampled loop of model/loop.py gives 6.13 MHz and 62.4 deg. Its closed-loop poles are a complex pair with a time constant of 16.8 ns and a real pole at 226.8 ns, against R x C1 = 253.4 ns. The slow pole's share of the error is proportional to the start's voltage error over R x Icp, and to first order it does not depend on the ring's gain. At ss it extrapolates to about 36 ps at the start for each mV of start error. The settled test asks for a spread of 10 ps over 100 cycles, so the cycles needed grow with the logarithm of the start error.

Two changes since commit 1dadb62 enlarged the tail. The ring's changes moved the lock point from 8.6 mV above the preset to 18.4 mV below it, and the calibration now picks code 3, which carries about 8% less current than code 4 did. The tail at a given cycle therefore more than doubled.

The model was compared with the settling run from the same start in two forms, the linear sampled loop (model/loop.py) and the event loop of model/acquisition.py, which runs the PFD and pump as pulses of the fitted currents, the filter exactly and the oscillator on the band's curve. Both start with the first fb edge as late as in the settling run (154.5 ps). The table below gives the phase error (fb less ref) by cycle. The settling run carries the pump's static error of about -10.5 ps, which the model leaves out.

| Cycle | Linear model (ps) | Event model (ps) | Settling run (ps) |
|---:|---:|---:|---:|
| 20  | -454.89 | -470.60 | -493.91 |
| 50  | -267.01 | -276.50 | -305.80 |
| 100 | -110.53 | -114.55 | -131.26 |
| 190 | -22.60  | -23.74  | -33.31  |
| 290 | -3.87   | -4.43   | -13.74  |

Less the static error, the settling run lies 3 to 7% above the event model from cycle 20 to 100 and within 1.4 ps of it from cycle 150 on. The first 100-cycle window that passes the settled test ends at cycle 326 in the linear model, 328 in the event model and 327 in the settling run. The whole-transistor run of commit b3e020a followed the settling run within 5.3 ps from cycle 50 on, and at 1.2 us the settling run's last 100 cycles spread 16.87 ps, against the 17.3 ps of the whole-transistor run.

## 3. Linearity

Three more scratch copies of the ss settling deck started at other voltages, with no phase step, to test whether the tail scales with the start. The table below lists the four runs. The cycle columns give the end of the first 100-cycle window that passes the settled test, and the time constant is a fit with a free offset over cycles 100 to 360 (100 to 297 for the 1.2 us run).

| Start from lock point | Settling run | Event model | Linear model | Spread at 1.2 us | Spread at 1.462 us | Tail time constant |
|---|---:|---:|---:|---:|---:|---:|
| +9.2 mV              | 289 | 290 | 289 | 8.35 ps  | not run | 216.3 ns |
| +18.4 mV (preset 3)  | 327 | 328 | 326 | 16.87 ps | 5.06 ps | 216.1 ns |
| +23.75 mV (half a tap) | 340 | 341 | 339 | 22.00 ps | 6.61 ps | 219.1 ns |
| -23.75 mV (half a tap) | 331 | 337 | 338 | 17.88 ps | 5.83 ps | 209.3 ns |

The tail follows the start in proportion. At cycle 100, less the static error, it reads 6.68, 6.55 and 6.60 ps per mV for the three starts above the lock point, and it lies 3 to 7% above the event model for every start. Its time constant sits 3 to 8% below the model's 226.8 ns in every run. A nonlinearity that made the tail would change its shape or its time constant with the start, and neither moves. These candidates were checked in the same runs.

- Dump node. The pump's dump node has no buffer, and it moves with the pump's average imbalance. It reached +88 mV from vctrl (start +9.2 mV), +187 mV (+23.75 mV) and -171 mV (-23.75 mV) at 84 to 128 ns, and sat at +3.5, +5.0 and 0.0 mV at 1.16 us. That is not in proportion to the start, and it shifts the final static error with the direction of the start (-13.61 ps from above and -6.47 ps from below, mean of the last 100 cycles at 1.462 us). Its share of the few percent between the settling run and the event model was not separated, but it does not make the tail.
- Hold buffer's release. Neither the settling run nor the whole-transistor run releases hold. Both start with vctrl and the filter's zero node at the preset by .ic, with hold low throughout, so the buffer plays no part in this tail. The release in the controller's sequence is covered by neither run.
- Pump current away from its fit. The event model holds the currents fitted at the lock point while vctrl crosses the start error (up to 23.75 mV), and it matches the settling run within 7%.
- PFD dead zone. Both pump pulses last at least the 53.6 ps on-time, and the tail keeps its time constant down to the static error. No dead zone shows.

## 4. Run length

The model gives the length that the settled test needs at each corner. The table below uses the calibration, pump fit and filter of each corner (scratch runs of the calibration and pump fit on the tree of commit 3466a4e) and starts with fb 200 ps late, as make loop-full does. The step cycle is where the loop bench's settling run steps its reference, (120 + 170 x res_scale x cap_scale + 0.5) cycles, and its settled test reads the 100 cycles ahead of it.

| Corner | R x C1 | Slow pole | Calibrated start | Cycles needed, calibrated start | Cycles needed, +-half a tap | Step cycle |
|---|---:|---:|---:|---:|---:|---:|
| tt | 176 ns | 140.0 ns | +9.85 mV  | 252 | 281 / 279 | 290.5 |
| ss | 253 ns | 226.8 ns | +18.43 mV | 328 | 342 / 338 | 365.5 |
| ff | 113 ns | none (complex pair at 61.7 ns) | +16.12 mV | 195 | 199 / 197 | 229.5 |

A 1.2 us run reads up to cycle 297, which is enough at tt and ff and misses every ss start more than about 10 mV from its lock point. The loop bench's step cycle covers the worst start at every corner. A scratch settling run at tt from +23.75 mV settled by cycle 278 and read a spread of 7.28 ps at its step (1.162 us), and the two ss runs from half a tap settled by cycles 340 and 331.

scripts/loop_full.tcl therefore ends the whole-transistor run at the settling run's step time (1.162, 1.462 and 0.918 us at tt, ss and ff), and its record gives the length in microseconds and cycles. LOOP_FULL_STOP still overrides it. Scaled from the runs at 1.2 us (11,562 s at tt on commit 1dadb62, 8,677 s at ss and 9,193 s at ff on commit b3e020a), a run is estimated at about 11,200 s at tt, 10,600 s at ss and 7,000 s at ff, inside the bench's 300 minutes. The scratch check of the changed script at ss ran the calibration and the first-edge pass and read the full deck's stop, 1.462e-6 s, equal to the settling run's step time. The full run itself was not run.

## 5. Finer preset

A finer preset was weighed and not taken. Halving the start error saves about the slow pole's time constant times ln 2, 39 cycles at ss. With taps vdd/28 apart the worst start is 11.9 mV, which the model settles by cycle 304 (above) and 297 (below) at ss and 258 and 253 at tt. The ss run would still miss 1.2 us from its worst start, and the change needs the bias mirror's ladder and the controller.

## 6. Runs

Every run was at ss unless named, on the tree of commit 3466a4e with the cells of the loop bench, one ngspice thread on one core, schematic. The table below lists them with their processor time.

| Run | What it ran | User time |
|---|---|---:|
| Scratch driver of the loop bench's parts | hold steps, oscillator sweep, replay, settling run to 1.63 us, pump fit | 613.7 s |
| Settling deck, start +9.2 mV | 1.2 us, no phase step, dump and zero nodes written | 376.7 s |
| Settling deck, start +23.75 mV | 1.47 us, no phase step | 473.5 s |
| Settling deck, start -23.75 mV | 1.47 us, no phase step | 464.6 s |
| Scratch calibration at tt and ff | hold steps, oscillator sweep, replay, pump fit | 120.7 s and 127.6 s |
| Settling deck at tt, start +23.75 mV | 1.17 us, no phase step | 372.6 s |
| scripts/loop_full.tcl up to the full deck | calibration and first-edge pass, full run stubbed | 120.3 s |

The model runs (model/loop.py and the event loop of model/acquisition.py, from the same start as each settling run) took a few seconds each. The make loop-full run at the new length, settling runs at ff and the loop bench as a whole were not run.
