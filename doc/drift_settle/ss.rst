.. Written by scripts/drift_settle.tcl (make drift-settle CORNER=ss); do not edit.

Corner ss
---------

Schematic run of commit 73f0213 with uncommitted changes, ended 2026-12-25 22:59 UTC.

N = 24 (largest gain change) calibrated at 125 C (band 6, preset 4 (0.3827 V), pump code 4, lock at 0.3753 V) and run at -40 C for 600 reference cycles from that lock point, with band 6's curve measured at -40 C, where N x 250 MHz lies at 0.3507 V.

- locked: 1
- lock time: 0.7460 us
- first phase error: -238.96 ps
- final phase error: 3.801 ps, spread 1.034 ps over the last cycles
- final vctrl: 0.35074 V

N = 25 (smallest room) calibrated at 125 C (band 7, preset 1 (0.2043 V), pump code 2, lock at 0.2193 V) and run at -40 C for 600 reference cycles from that lock point, with band 7's curve measured at -40 C, where N x 250 MHz lies at 0.2472 V.

- locked: 1
- lock time: 0.8340 us
- first phase error: 171.94 ps
- final phase error: 6.351 ps, spread 0.286 ps over the last cycles
- final vctrl: 0.24721 V

