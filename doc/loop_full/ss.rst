.. Written by scripts/loop_full.tcl (make loop-full CORNER=ss); do not edit.

Corner ss
---------

Schematic run of commit 1dadb62, ended 2026-12-24 07:10 UTC.
Every block in transistors at ss, N = 28, from preset 3 (0.331789 V) in band 7 at pump code 4,
1.2us of simulated time, run in 10867 s on one ngspice thread.
The reference is placed from a first-edge pass at the preset so that fb starts 200 ps late, as in the settling run;
the difference is the run's fb - ref error less the loop bench's settling run's over the same reference cycles, the largest from cycle 2 and the largest from cycle 50.

::

    locked                         1
    lock_time_us                   0.3362
    phase_error_first_ps           225.58
    phase_error_final_ps           -9.936
    phase_error_spread_ps          6.460
    vctrl_final_v                  0.34094
    vlock_curve_v                  0.34034896239145535
    compared_from                  2
    compared_to                    296
    largest_difference_ps          +14.43
    largest_difference_cycle       14
    full_error_at_from_ps          +249.98
    settle_error_at_from_ps        +257.35
    late_from                      50
    late_largest_difference_ps     +4.83
    late_largest_difference_cycle  50
    full_error_last_ps             -12.27
    settle_error_last_ps           -9.16
    run_seconds                    10867

