.. Written by scripts/drift_settle.tcl (make drift-settle CORNER=ff); do not edit.

Corner ff
---------

Schematic run of commit 2356a6c, ended 2026-12-25 07:20 UTC.

N = 21 calibrated at -40 C (band 2, preset 2 (0.314704 V), pump code 0, lock at 0.3304 V) and run at 125 C for 600 reference cycles from that lock point, with band 2's curve measured at 125 C, where N x 250 MHz lies at 0.3273 V.

- locked: 1
- lock time: 0.2620 us
- first phase error: -18.24 ps
- final phase error: -10.211 ps, spread 1.061 ps over the last cycles
- final vctrl: 0.32744 V
