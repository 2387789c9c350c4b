.. Written by scripts/drift_settle.tcl (make drift-settle CORNER=ss); do not edit.

Corner ss
---------

Schematic run of commit 052395b, ended 2026-12-25 07:38 UTC.

N = 25 calibrated at 125 C (band 7, preset 1 (0.236306 V), pump code 5, lock at 0.2180 V) and run at -40 C for 600 reference cycles from that lock point, with band 7's curve measured at -40 C, where N x 250 MHz lies at 0.2471 V.

- locked: 1
- lock time: 0.6780 us
- first phase error: 175.88 ps
- final phase error: 0.164 ps, spread 0.253 ps over the last cycles
- final vctrl: 0.24712 V
