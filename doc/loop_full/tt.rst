.. Written by scripts/loop_full.tcl (make loop-full CORNER=tt); do not edit.

Corner tt
---------

Schematic run of commit 1dadb62, ended 2026-12-24 07:22 UTC.
Every block in transistors at tt, N = 28, from preset 5 (0.449518 V) in band 5 at pump code 8,
1.2us of simulated time, run in 11562 s on one ngspice thread.
The reference is placed from a first-edge pass at the preset so that fb starts 200 ps late, as in the settling run;
the difference is the run's fb - ref error less the loop bench's settling run's over the same reference cycles, the largest from cycle 2 and the largest from cycle 50.

::

    locked                         1
    lock_time_us                   0.4241
    phase_error_first_ps           130.69
    phase_error_final_ps           -3.198
    phase_error_spread_ps          2.609
    vctrl_final_v                  0.42916
    vlock_curve_v                  0.42631964308378834
    compared_from                  2
    compared_to                    287
    largest_difference_ps          +63.06
    largest_difference_cycle       10
    full_error_at_from_ps          -7.60
    settle_error_at_from_ps        -59.50
    late_from                      50
    late_largest_difference_ps     +21.57
    late_largest_difference_cycle  50
    full_error_last_ps             -2.48
    settle_error_last_ps           +0.02
    run_seconds                    11562

