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
# Each run copies the corner's header with its .temp line replaced,
# because ngspice keeps the last .temp and a second one would be easy to
# lose.  The code inputs and vctrl are read back in every point, so that
# the log shows what ran.
proc temperature_header {corner dir run temp} {
    set file [open [dict get $corner header]]
    set text [read $file]
    close $file
    if {[regsub -all -line {^\.temp\s.*$} $text ".temp $temp" text] != 1} {
        error "[dict get $corner header] holds no single .temp line"
    }
    file mkdir [file join $dir $run]
    set header [file join $dir $run header.spice]
    deck::write $header $text
    return $header
}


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
    foreach other $temps {
        set run [string map {- m} at_${other}c]
        set header [temperature_header $corner $dir $run $other]
        set body "$circuit\n[osc_sweep::control $vdd $points 1]"
        deck::prepare $dir $run [deck::compose [dict replace $corner header $header]\
            "* picked bands at $other C, $name calibration" $body]
        lappend runs $run
        lappend arguments --run=$other=[file join $dir $run $run.log]
    }
    say "picked bands [join $bands {, }] at [join $temps { and }] C, vctrl $low and [format %.4f $high] V"
}

set started [clock seconds]
deck::run $dir $runs
say "[expr {$wire1 ? {divider and temperature runs} : {divider run}}] ($name, transistors), [elapsed $started]"

# ----------------------------------------------------------------------
# Room after calibration
# ----------------------------------------------------------------------
if {$wire1} {
    puts [deck::python measure.drift table --replay $replay --process $process --temp $temp --vdd $vdd\
              {*}$arguments --out [file join $dir range_table.json]]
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
