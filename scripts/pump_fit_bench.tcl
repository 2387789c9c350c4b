# ======================================================================
# pump_fit_bench.tcl : pump and hold fits as a command bench
# ======================================================================

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] loop_common.tcl]
source [file join [file dirname [info script]] pump_fit.tcl]

bench_setup

# Code 4 (60 uA) at mid window stands for a lock point.
set code  4
set vctrl [format %.4f [expr {$vdd / 2}]]

set started [clock seconds]
set path [pump_fit::currents $corner $dir $code $vctrl]
say "pump fit ($name, transistors) at code $code, vctrl = $vctrl V: $path, [elapsed $started]"

set started [clock seconds]
set path [pump_fit::hold_steps $corner $dir]
say "hold steps ($name, transistors): $path, [elapsed $started]"

dict for {figure value} $pump_fit::figures {
    puts "$figure = $value"
}
