# ======================================================================
# logic_bench.tcl : controller RTL against the typical oscillator curve
# ======================================================================

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] loop_common.tcl]
source [file join [file dirname [info script]] osc_sweep.tcl]
source [file join [file dirname [info script]] pump_fit.tcl]

bench_setup

# ----------------------------------------------------------------------
# The one calibration: hold steps, oscillator curve and replay
# ----------------------------------------------------------------------
# The harness's oscillator runs at the taps that the hold steps reach,
# as the replay does.
lassign [calibrated_curve $corner $dir] curve hold replay

# ----------------------------------------------------------------------
# Controller in Icarus, loops closed by the Python model
# ----------------------------------------------------------------------
set started [clock seconds]
exec python3 [file join $deck::root tests logic run.py] --curve $curve --hold $hold \
    --dir [file join $dir logic] >@stdout 2>@stderr
say "controller runs (RTL in Icarus, oscillator from the curve), [elapsed $started]"
