.. Written by scripts/loop_full.tcl (make loop-full); do not edit.

Whole-transistor settling run
=============================

Every block in transistors at tt, N = 28, from preset 5 (0.45 V) in band 5 at pump code 6,
1.2us of simulated time, run in 8030 s on one ngspice thread.

::

    locked                   1
    lock_time_us             0.4518
    phase_error_first_ps     363.21
    phase_error_final_ps     -2.107
    phase_error_spread_ps    2.468
    vctrl_final_v            0.42916
