.. Written by scripts/loop_full.tcl (make loop-full CORNER=ss); do not edit.

Corner ss
---------

Schematic run of commit ef7c50a with uncommitted changes, ended 2026-12-26 04:25 UTC.
Every block in transistors at ss, N = 28, from preset 3 (0.3263 V) in band 7 at pump code 1,
1.462 us of simulated time (365.5 reference cycles), run in 10325 s on one ngspice thread.
The reference is placed from a first-edge pass at the preset so that fb starts 200 ps late, as in the settling run;
the difference is the run's fb - ref error less the loop bench's settling run's over the same reference cycles, the largest from cycle 2 and the largest from cycle 50.

::

    locked                         1
    lock_time_us                   0.6121
    phase_error_first_ps           130.57
    phase_error_final_ps           -15.425
    phase_error_spread_ps          3.703
    vctrl_final_v                  0.31368
    vlock_curve_v                  0.31334622029739806
    compared_from                  2
    compared_to                    362
    largest_difference_ps          +27.01
    largest_difference_cycle       2
    full_error_at_from_ps          -12.14
    settle_error_at_from_ps        -39.15
    late_from                      50
    late_largest_difference_ps     -3.03
    late_largest_difference_cycle  362
    full_error_last_ps             -14.09
    settle_error_last_ps           -11.06
    run_seconds                    10325

