# Transistor run stopped at preset code 0

The lock-point run at N = 27 of the loop bench at tt with wire_scale 2 (clean-clone sign-off run of commit ed90bda, schematic) stopped at 1.09 ns with "Timestep too small ... trouble with node vpre1#branch". bench/loop_lock.sp held the preset sources at 0 V, which after the three-bit preset is code 0 (ladder tap 4), while hold is low.

Cause, as far as read: with code 0 the transmission-gate tree of bias_mirror leaves a branch whose solution the solver could not follow at that step. The same deck with the preset at code 3 (preset0 and preset1 at vdd) ran to its end, while a copy at code 0 with the step limit cut from 2 ps to 1.5 ps stopped the same way.

Fix: the transistor runs hold the preset at code 3, the value it has after the controller's HOLD. Hold is low in these runs, so vpreset does not reach vctrl and the loop is the same. The convergence at code 0 is not mended in bias_mirror, and the settling and hold runs at codes 0 to 7 ran at every corner.
