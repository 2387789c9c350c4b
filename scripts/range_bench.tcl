# ======================================================================
# range_bench.tcl : calibrated bands over temperature, and divider headroom
# ======================================================================

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] loop_common.tcl]
source [file join [file dirname [info script]] osc_sweep.tcl]
source [file join [file dirname [info script]] pump_fit.tcl]
source [file join [file dirname [info script]] headroom_sweep.tcl]

bench_setup
set low  0.15
set high [expr {$vdd - 0.15}]
set temp [dict get $corner temp]
set process $::env(SIGNOFF_PROCESS)

# With doubled wire loads only divider_headroom_wire2 reads this bench,
# so only the point that the headroom needs is run there.
set wire1 [expr {[dict get $corner wire_scale] == 1.0}]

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
# Picked bands at the other end of the temperature range
# ----------------------------------------------------------------------
# Each run at another temperature has its own header
# (temperature_header in scripts/loop_common.tcl).  The code inputs and
# vctrl are read back in every point, so that the log shows what ran.
if {$wire1} {
    set bands [deck::python measure.drift bands --replay $replay]
    set temps [deck::python measure.drift ends --temp $temp]
    # The bottom ends go first and then the top ends, each in rising band
    # order, so that every point but the first of each end runs for a
    # guess from the point before it (osc_sweep::control).
    set points {}
    foreach end [list $low $high] {
        foreach band $bands {
            lappend points $band [format %.4f $end]
        }
    }
    set circuit [deck::circuit bench/osc_sweep.sp]
    set arguments {}
    # The same points at the corner's own temperature give the window's
    # ends there, from which the held range of every N is read.
    deck::prepare $dir at_own [deck::compose $corner "* picked bands at $temp C, $name calibration"\
        "$circuit\n[osc_sweep::control $vdd $points 1]"]
    lappend runs at_own
    foreach other $temps {
        set run [string map {- m} at_${other}c]
        set header [temperature_header $corner $dir $run $other]
        set body "$circuit\n[osc_sweep::control $vdd $points 1]"
        deck::prepare $dir $run [deck::compose [dict replace $corner header $header]\
            "* picked bands at $other C, $name calibration" $body]
        lappend runs $run
        lappend arguments --run=$other=[file join $dir $run $run.log]
    }
    say "picked bands [join $bands {, }] at $temp C and at [join $temps { and }] C, vctrl $low and [format %.4f $high] V"
}

set started [clock seconds]
deck::run $dir $runs
say "[expr {$wire1 ? {divider and temperature runs} : {divider run}}] ($name, transistors), [elapsed $started]"

# ----------------------------------------------------------------------
# Room after calibration
# ----------------------------------------------------------------------
if {$wire1} {
    set table [file join $dir range_table.json]
    puts [deck::python measure.drift table --replay $replay --process $process --temp $temp --vdd $vdd\
              {*}$arguments --own [file join $dir at_own at_own.log] --out $table]
    puts [deck::python model.tracking range --table $table]

    # ------------------------------------------------------------------
    # The loop where the drift leaves the least room
    # ------------------------------------------------------------------
    # The worst N's band runs again at the other temperature at four
    # points about its drifted lock point; with the window's ends there
    # they make the band's curve, from which the model reads the lock
    # point, the ring's gain and the loop's bandwidth and phase margin
    # with the pump code calibrated at the corner's own temperature.
    set worst [deck::python measure.drift worst --table $table --curve $curve]
    lassign $worst worst_n worst_band worst_temp
    set sides [lrange $worst 3 end]
    set points {}
    foreach vctrl $sides {
        lappend points $worst_band $vctrl
    }
    set run [string map {- m} side_${worst_temp}c]
    set header [temperature_header $corner $dir $run $worst_temp]
    deck::prepare $dir $run [deck::compose [dict replace $corner header $header]\
        "* band $worst_band about the drifted lock point of N = $worst_n at $worst_temp C, $name calibration"\
        "$circuit\n[osc_sweep::control $vdd $points 1]"]
    set started [clock seconds]
    deck::run $dir [list $run]
    say "band $worst_band at $worst_temp C, vctrl [join $sides {, }] V (N = $worst_n, transistors), [elapsed $started]"
    set other_log [file join $dir [string map {- m} at_${worst_temp}c] [string map {- m} at_${worst_temp}c].log]
    set drift_curve [file join $dir fits drift_curve.json]
    deck::python measure.drift curve --band $worst_band --temp $worst_temp --vdd $vdd --process $process\
        --log $other_log --log [file join $dir $run $run.log] --out $drift_curve
    lassign [filter_values $corner] r c1 c2
    puts [deck::python model.tracking loop --table $table --replay $replay --curve $drift_curve\
              --r $r --c1 $c1 --c2 $c2 --r-scale [dict get $corner res_scale] --c-scale [dict get $corner cap_scale]\
              --out [file join $dir drift_loop.json]]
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
