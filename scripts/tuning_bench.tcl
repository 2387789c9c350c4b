# ======================================================================
# tuning_bench.tcl : every band over the control window, for the plot
# ======================================================================

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] loop_common.tcl]
source [file join [file dirname [info script]] osc_sweep.tcl]

bench_setup
set steps 8

set low  0.15
set high [expr {$vdd - 0.15}]
set points {}
for {set band 0} {$band < 8} {incr band} {
    for {set step 0} {$step <= $steps} {incr step} {
        lappend points $band [expr {$low + ($high - $low) * $step / $steps}]
    }
}
set started [clock seconds]
set curve [osc_sweep::run $corner $dir tuning $points]
file copy -force $curve [file join $dir tuning.json]
say "tuning sweep ($name, wire_scale [dict get $corner wire_scale], transistors): every band at\
[expr {$steps + 1}] points from $low to [format %.3f $high] V, [elapsed $started]"
puts "points = [expr {8 * ($steps + 1)}]"
