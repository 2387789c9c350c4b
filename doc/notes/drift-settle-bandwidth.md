# Bandwidth read from the drifted settling runs

make drift-settle now reads the loop's bandwidth from each settling run and prints it beside the model's at the drifted lock point (measure/settle_bandwidth.py). The run starts at the old lock point with the ring at the other temperature, so its errors are the loop's answer to a frequency step. They are fitted with the sampled loop of model/loop.py answering a ramp and a step of the uncorrected error, plus a free offset, with the loop gain scaled by a free factor g. The run's bandwidth is the unity-gain frequency of the model's loop at g times its gain.

## 1. Figures

The runs are make drift-settle at ss and ff on commit 7321dea (schematic, the landed pump reference), recorded in doc/drift_settle/. The model's loop takes the pump current and ring gain that the range bench's drifted loop reads at the other temperature, and the corner's filter.

| Corner, N, taken to | Run (MHz) | Model (MHz) | g | Fit residual |
|---|---:|---:|---:|---:|
| ff, N = 23, 125 C | 3.066 | 3.446 | 0.873 | 1.50% |
| ss, N = 24, -40 C | 6.149 | 7.362 | 0.818 | 2.17% |
| ss, N = 25, -40 C | 3.424 | 4.692 | 0.715 | 1.11% |

## 2. The same fit on the loop bench's own settling run

The fit was run, as a scratch script, on the tt settling run of the loop bench of the pump's fourth attempt (the landed circuit, single wire loads), over the 280 cycles between the start at preset 2 and the phase step. It gives g = 0.87 (0.90 with the offset held at the run's final error and the step at its first error). The same run's phase step, judged as model_agreement judges it, agrees best near g = 1.0 (step error 4.4% at g = 1, 6.4% at 0.95, 11.7% at 0.87, 17.0% at 0.8).

So the loop answers a small phase step as the model does, and answers a start away from its lock point, whose correction needs net charge of one sign for many cycles, as a loop about 10% slower at tt and up to 29% slower in the ss run taken to -40 C. The start at tt lies only 8 mV from the lock point, so the ring's gain along the swing does not explain it.

## 3. Cause

Not analysed. One candidate is the pump's dump node, which has no buffer: it drifts by up to about 190 mV during a start (doc/notes/ss-settling-tail.md, section 3) and moves the charge that each pulse delivers while the pulses are one-sided. The follower that holds it at vctrl is not built yet (doc/notes/pump-dump-mismatch.md). No row reads these figures, and the drifted runs lock at both corners.
