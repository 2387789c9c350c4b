.. Written by scripts/loop_full.tcl (make loop-full CORNER=ff); do not edit.

Corner ff
---------

Schematic run of commit 1dadb62, ended 2026-12-24 07:25 UTC.
Every block in transistors at ff, N = 28, from preset 3 (0.367197 V) in band 3 at pump code 2,
1.2us of simulated time, run in 11704 s on one ngspice thread.
The reference is placed from a first-edge pass at the preset so that fb starts 200 ps late, as in the settling run;
the difference is the run's fb - ref error less the loop bench's settling run's over the same reference cycles, the largest from cycle 2 and the largest from cycle 50.

::

    locked                         1
    lock_time_us                   0.2882
    phase_error_first_ps           253.42
    phase_error_final_ps           7.132
    phase_error_spread_ps          0.102
    vctrl_final_v                  0.38112
    vlock_curve_v                  0.3794693643093525
    compared_from                  2
    compared_to                    226
    largest_difference_ps          +63.09
    largest_difference_cycle       23
    full_error_at_from_ps          +337.49
    settle_error_at_from_ps        +340.89
    late_from                      50
    late_largest_difference_ps     +28.93
    late_largest_difference_cycle  50
    full_error_last_ps             +7.14
    settle_error_last_ps           +8.72
    run_seconds                    11704

