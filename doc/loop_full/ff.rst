.. Written by scripts/loop_full.tcl (make loop-full CORNER=ff); do not edit.

Corner ff
---------

Schematic run of commit ef7c50a, ended 2026-12-26 03:31 UTC.
Every block in transistors at ff, N = 28, from preset 1 (0.2855 V) in band 4 at pump code 0,
0.918 us of simulated time (229.5 reference cycles), run in 7039 s on one ngspice thread.
The reference is placed from a first-edge pass at the preset so that fb starts 200 ps late, as in the settling run;
the difference is the run's fb - ref error less the loop bench's settling run's over the same reference cycles, the largest from cycle 2 and the largest from cycle 50.

::

    locked                         1
    lock_time_us                   0.2962
    phase_error_first_ps           279.05
    phase_error_final_ps           9.064
    phase_error_spread_ps          2.614
    vctrl_final_v                  0.29898
    vlock_curve_v                  0.29856071225522285
    compared_from                  2
    compared_to                    226
    largest_difference_ps          -29.09
    largest_difference_cycle       2
    full_error_at_from_ps          +404.06
    settle_error_at_from_ps        +433.16
    late_from                      50
    late_largest_difference_ps     +10.36
    late_largest_difference_cycle  50
    full_error_last_ps             +9.72
    settle_error_last_ps           +9.56
    run_seconds                    7039

