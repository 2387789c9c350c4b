# Settling run: the first reference edge was lost

A trial of the settling run at tt (bench/loop_settle.sp through a scratch command bench, N = 28 in band 5 of the first-cut ring, preset 0.35 V, schematic PFD, pump, filter and bias) read vctrl at 0.284 V after the first 8 ns, 66 mV below the preset, and the phase error then swung to -1.85 ns before the loop pulled in. The run needed about 0.6 us to settle, and the old run's 1.6 us was spent largely on this start.

Cause: the reference source rose at t = 0, while the clock driver and the PFD were still at their start state, so the PFD missed that edge and saw the fb edge 200 ps later first. The down current then ran for most of a reference period and took about 190 fC off C2.

Fix: the reference and the phase-domain fb edges are both drawn half a cycle late, so the first rising edge of each comes at 2 ns. The same trial then started with a 115 ps error and held vctrl within 15 mV of the preset during the pull-in.

What remains is the loop's own settling from a preset up to half a tap (25 mV) off the lock point. The frequency step leaves a phase error that decays with the filter's zero (R x C1, about 180 ns, 125 ns measured), so the settled test (100 cycles within 50 ps and a 10 ps spread) is met after about 250 cycles in the trial. The loop bench therefore steps the reference at 270.5 cycles.

In the clean-clone sign-off run of commit ed90bda the settled window began at cycle 159 at tt and 84 at ff, and at ss the loop still drifted by 14 ps over the 100 cycles ahead of the step at cycle 270, so locked read 0 there. The decay follows R x C1, which is 1.44 times the nominal at ss and 0.64 times at ff, so the step now comes at 120 + 170 x res_scale x cap_scale cycles (290 at tt, 365 at ss, 229 at ff).
