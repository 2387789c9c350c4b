.. Written by scripts/drift_settle.tcl (make drift-settle CORNER=ss); do not edit.

Corner ss
---------

Schematic run of commit 7321dea with uncommitted changes, ended 2026-12-26 02:07 UTC.

N = 24 (largest gain change) calibrated at 125 C (band 6, preset 4 (0.3833 V), pump code 4, lock at 0.3753 V) and run at -40 C for 600 reference cycles from that lock point, with band 6's curve measured at -40 C, where N x 250 MHz lies at 0.3507 V.

- locked: 1
- lock time: 0.7260 us
- first phase error: -238.53 ps
- final phase error: 3.274 ps, spread 1.055 ps over the last cycles
- final vctrl: 0.35074 V
- bandwidth read from the settling: 6.149 MHz against the model's 7.362 MHz at the drifted lock point (loop gain 0.8183 times the model's, fit residual 2.17% over 400 reference cycles)

N = 25 (smallest room) calibrated at 125 C (band 7, preset 1 (0.2007 V), pump code 2, lock at 0.2193 V) and run at -40 C for 600 reference cycles from that lock point, with band 7's curve measured at -40 C, where N x 250 MHz lies at 0.2472 V.

- locked: 1
- lock time: 0.8140 us
- first phase error: 171.77 ps
- final phase error: 5.202 ps, spread 0.569 ps over the last cycles
- final vctrl: 0.24720 V
- bandwidth read from the settling: 3.424 MHz against the model's 4.692 MHz at the drifted lock point (loop gain 0.7150 times the model's, fit residual 1.11% over 400 reference cycles)

