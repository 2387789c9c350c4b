.. Written by scripts/drift_settle.tcl (make drift-settle CORNER=ff); do not edit.

Corner ff
---------

Schematic run of commit 7321dea, ended 2026-12-26 01:55 UTC.

N = 23 (largest gain change, smallest room) calibrated at -40 C (band 2, preset 4 (0.4089 V), pump code 3, lock at 0.3885 V) and run at 125 C for 600 reference cycles from that lock point, with band 2's curve measured at 125 C, where N x 250 MHz lies at 0.4543 V.

- locked: 1
- lock time: 0.4820 us
- first phase error: 232.70 ps
- final phase error: -6.114 ps, spread 0.000 ps over the last cycles
- final vctrl: 0.45450 V
- bandwidth read from the settling: 3.066 MHz against the model's 3.446 MHz at the drifted lock point (loop gain 0.8727 times the model's, fit residual 1.50% over 400 reference cycles)

