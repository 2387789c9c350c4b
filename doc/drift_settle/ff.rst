.. Written by scripts/drift_settle.tcl (make drift-settle CORNER=ff); do not edit.

Corner ff
---------

Schematic run of commit 73f0213 with uncommitted changes, ended 2026-12-25 22:36 UTC.

N = 23 (largest gain change, smallest room) calibrated at -40 C (band 2, preset 4 (0.4077 V), pump code 4, lock at 0.3885 V) and run at 125 C for 600 reference cycles from that lock point, with band 2's curve measured at 125 C, where N x 250 MHz lies at 0.4543 V.

- locked: 1
- lock time: 0.2980 us
- first phase error: 232.02 ps
- final phase error: -6.097 ps, spread 0.003 ps over the last cycles
- final vctrl: 0.45450 V

