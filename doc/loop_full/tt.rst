.. Written by scripts/loop_full.tcl (make loop-full CORNER=tt); do not edit.

Corner tt
---------

Schematic run of commit ef7c50a with uncommitted changes, ended 2026-12-26 03:59 UTC.
Every block in transistors at tt, N = 28, from preset 2 (0.2978 V) in band 6 at pump code 0,
1.162 us of simulated time (290.5 reference cycles), run in 8756 s on one ngspice thread.
The reference is placed from a first-edge pass at the preset so that fb starts 200 ps late, as in the settling run;
the difference is the run's fb - ref error less the loop bench's settling run's over the same reference cycles, the largest from cycle 2 and the largest from cycle 50.

::

    locked                         1
    lock_time_us                   0.3641
    phase_error_first_ps           136.02
    phase_error_final_ps           3.420
    phase_error_spread_ps          2.457
    vctrl_final_v                  0.29001
    vlock_curve_v                  0.2897063608389495
    compared_from                  2
    compared_to                    287
    largest_difference_ps          +25.26
    largest_difference_cycle       2
    full_error_at_from_ps          +7.05
    settle_error_at_from_ps        -18.21
    late_from                      50
    late_largest_difference_ps     -3.43
    late_largest_difference_cycle  247
    full_error_last_ps             +4.17
    settle_error_last_ps           +6.86
    run_seconds                    8756

