# Hold follower loses its gain at the upper preset taps

With the preset widened to taps 4 to 11 (vdd x 4/14 to vdd x 11/14), a DC sweep of vpreset with hold high (scratch bench: bias_mirror and charge_pump, vctrl loaded by 1 GOhm) left vctrl 5.5 mV short at 0.45 V, 23 mV at 0.50 V and 55 mV at 0.55 V at tt. The hold step run at tt (bench/hold_steps.sp, hand run) reached 476 mV at code 6 and 494 mV at code 7. At ss the follower failed from about 0.43 V and at ff from about 0.50 V.

Cause: the output device (Npout, lvt, 240 fins) needed about 0.41 V of source-gate voltage to carry the 600 uA of the output sink, so stage1 sat near 0.27 V. The input pair's tail follows vpreset less one gate-source voltage, and above about 0.45 V it reached stage1, which pushed the input device out of saturation and the first stage lost its gain.

Fix: the first-stage loads and the output device are slvt, the loads have 24 fins in place of 6, and the sink has 24 fins in place of 70 (about 240 uA). The output device then runs at low current density and stage1 sits near 0.44 V. The sink size was chosen between 15, 18 and 24 fins for the least error over the taps at tt, ss and ff.

The same sweep now stays within 2.2 mV of vpreset from 0.20 V to 0.55 V at every corner. The hold step runs of the pumpfit bench (signoff sim, schematic) reach every tap within 1.3 mV at tt, 2.5 mV at ss and 0.8 mV at ff, and the pump bench (signoff sim, schematic) gives a hold power of 178 uW at tt, against 467 uW before.

The lower output current costs drive into a charged C1. At ss the pump bench's hold pump started at vdd is still more than 2 mV from tap 7 after 209 ns, and after its step up to tap 8 it stays more than 1 mV off, because the filter's C1 (tau 253 ns at ss) still draws current through R. In the controller's sequence vctrl starts at 0 V and moves one tap at a time, and there the run at ss settles within 0.5 mV of its final value in 66 to 152 ns.
