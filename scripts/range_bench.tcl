# ======================================================================
# range_bench.tcl : calibrated bands over temperature, and divider headroom
# ======================================================================

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] loop_common.tcl]
source [file join [file dirname [info script]] osc_sweep.tcl]
source [file join [file dirname [info script]] pump_fit.tcl]
source [file join [file dirname [info script]] headroom_sweep.tcl]
source [file join [file dirname [info script]] drift_loop.tcl]

bench_setup

# With doubled wire loads only divider_headroom_wire2 reads this bench,
# so only the point that the headroom needs is run there.
set wire1 [expr {[dict get $corner wire_scale] == 1.0}]
if {$wire1} {
    drift_loop::check_corner $corner
}

# ----------------------------------------------------------------------
# Oscillator top: the calibration, or its one point
# ----------------------------------------------------------------------
if {$wire1} {
    lassign [calibrated_curve $corner $dir] curve hold replay
} else {
    set started [clock seconds]
    set curve [osc_sweep::run $corner $dir top [list 7 $vdd]]
    say "oscillator top ($name, transistors): band 7 at vctrl = vdd alone, [elapsed $started]"
}
set fvdd [lindex [deck::python model.oscillator frequency --curve $curve --band 7 --vctrl $vdd] end]
set fin [expr {1.05 * $fvdd}]
say "oscillator top ($name, transistors): band 7 at vctrl = vdd runs at [format %.4f [expr {$fvdd / 1e9}]] GHz"

# ----------------------------------------------------------------------
# Divider at 1.05 times the top, N = 16 and then 27
# ----------------------------------------------------------------------
deck::prepare $dir div_top [headroom::text $corner $fin "* divider at 1.05 times the oscillator top, N = 16 then 27"]
set runs [list div_top]

# ----------------------------------------------------------------------
# Room and the drifted loop at every N, beside the divider run
# ----------------------------------------------------------------------
if {$wire1} {
    set started [clock seconds]
    set drift [drift_loop::build $corner $dir $curve $replay $runs]
    puts [join [dict get $drift lines] \n]
    say "divider, temperature and pump runs ($name, transistors), [elapsed $started]"
} else {
    set started [clock seconds]
    deck::run $dir $runs
    say "divider run ($name, transistors), [elapsed $started]"
}

# ----------------------------------------------------------------------
# Divider headroom
# ----------------------------------------------------------------------
set lines [headroom::judge $dir/div_top/div_top_wave.txt $vdd $fin]
deck::write $dir/div_top/result.txt "$lines\n"
set result [deck::read_values $dir/div_top/result.txt]
say "divider run ($name, transistors) at [format %.4f [expr {$fin / 1e9}]] GHz, counts per fb period"
foreach n $headroom::moduli {
    say "  N = $n: [dict get $result counts_$n]"
}
puts "div_top_ok = [dict get $result div_top_ok]"
