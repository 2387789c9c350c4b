# ======================================================================
# logic_bench.tcl : controller RTL against the typical oscillator curve
# ======================================================================

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] loop_common.tcl]
source [file join [file dirname [info script]] osc_sweep.tcl]

bench_setup

# ----------------------------------------------------------------------
# Oscillator curve
# ----------------------------------------------------------------------
# Every band at the mid-window tap for the search and the monitor, and
# taps 4 to 11 of the bands that the search ends on.
set curve [oscillator_curve $corner $dir 16 28]

# ----------------------------------------------------------------------
# Controller in Icarus, loops closed by the Python model
# ----------------------------------------------------------------------
set started [clock seconds]
exec python3 [file join $deck::root tests logic run.py] --curve $curve \
    --dir [file join $dir logic] >@stdout 2>@stderr
say "controller runs (RTL in Icarus, oscillator from the curve), [elapsed $started]"
