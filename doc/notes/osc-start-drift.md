# Oscillator bench reads short of settled with doubled wire loads

With wire_scale = 2 the ring's frequency drifts over its first tens of cycles (tt band 4 went from 3.87 to 4.53 GHz over 30 cycles in a hand run). The osc bench measures rising edges 2 to 5, so its curves at wire_scale = 2 are not settled. The loop bench's calibration replay at tt with wire_scale = 2 put the lock point at 7.052 GHz in the transistor core instead of 7.0 GHz, where wire_scale = 1 gave 7.008 GHz.

Cause: the switched-off bank plates and their wire loads charge slowly through the off switches after the enable pulse.

Fix: none yet. The doubled-wire rows are stretch rows. The oscillator bench needs a longer settling time before its measure, or a start state for the plates, before those rows can be read.
