.. Written by scripts/loop_full.tcl (make loop-full CORNER=tt); do not edit.

Corner tt
---------

Every block in transistors at tt, N = 28, from preset 5 (0.449518 V) in band 5 at pump code 8,
1.2us of simulated time, run in 13373 s on one ngspice thread (schematic, 2026-12-23).
The difference is the run's fb - ref error less the loop bench's settling run's over the same reference cycles.

::

    locked                     1
    lock_time_us               0.4398
    phase_error_first_ps       362.64
    phase_error_final_ps       -3.219
    phase_error_spread_ps      2.686
    vctrl_final_v              0.42916
    compared_from              50
    compared_to                287
    largest_difference_ps      -3.61
    largest_difference_cycle   53
    full_error_at_from_ps      -252.69
    settle_error_at_from_ps    -249.16
    full_error_last_ps         -2.50
    settle_error_last_ps       +0.02
