# ======================================================================
# drift_settle.tcl : settling run at the other end of the temperature range
# ======================================================================
# A die calibrated at the corner's own temperature is taken to the other
# end of the rated range (ff from -40 to 125 C, ss from 125 to -40 C).
# The N come from the range bench's per-N table, built here the same way
# (drift_loop::build): the N whose ring gain changes most and the N with
# the least room, one run where they coincide.  Each runs the loop
# bench's settling run (bias, PFD, pump and filter in transistors,
# oscillator and divider in the phase domain) at the other temperature,
# with the band, preset and pump code calibrated at the corner's own and
# vctrl starting at the lock point found there.  The phase-domain
# oscillator takes the band's curve measured at the other temperature.
# The whole drift is applied at once, a harder case than the slow drift
# of a warming die.  The bandwidth is read from the run's settling by
# fitting the sampled loop's answer to a frequency step with a free gain
# (measure/settle_bandwidth.py), beside the model's at the drifted lock
# point.  No row reads the run; make drift-settle CORNER=ff
# (or ss) runs it and writes its record to doc/drift_settle/CORNER.rst,
# and with LIST=1 it stops after listing the runs it would make.

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] loop_common.tcl]
source [file join [file dirname [info script]] osc_sweep.tcl]
source [file join [file dirname [info script]] pump_fit.tcl]
source [file join [file dirname [info script]] drift_loop.tcl]

set served {ff ss}
if {$::env(SIGNOFF_CORNER) ni $served} {
    deck::refuse "drift_settle runs at [join $served { and }] only, not at $::env(SIGNOFF_CORNER)"
}
bench_setup
set fref   250e6
set cycles 600
set listing [expr {[info exists ::env(DRIFT_SETTLE_LIST)] && $::env(DRIFT_SETTLE_LIST) ne ""}]

proc record {name lines} {
    write_record drift_settle scripts/drift_settle.tcl "make drift-settle CORNER=$name" $name [linsert $lines 0 ""]
}

set own [dict get $corner temp]
set other [drift_loop::check_corner $corner]

# ----------------------------------------------------------------------
# The one calibration at the corner's own temperature, and the table
# ----------------------------------------------------------------------
lassign [calibrated_curve $corner $dir] curve hold replay
set drift [drift_loop::build $corner $dir $curve $replay]
foreach line [dict get $drift lines] {
    say [regsub {^# } $line {}]
}
set cases {}
foreach line [split [deck::python model.tracking cases --loop [dict get $drift loop]] \n] {
    set n [lindex $line 0]
    set reasons [join [lrange $line 2 end]]
    lappend cases [list $n [lindex $line 1] $reasons]
    set point [calibration $replay $n]
    say "settling run at N = $n, taken to [lindex $line 1] C ($reasons): [codes $point], from\
[format %.4f [dict get $point vlock]] V for $cycles reference cycles, after band [dict get $point band]'s taps 3 to 11"
}
if {$listing} {
    say "listed only (LIST=1): no settling run made"
    return
}

# ----------------------------------------------------------------------
# Each case: its band at the other temperature, then the settling run
# ----------------------------------------------------------------------
set warm [dict replace $corner header [temperature_header $corner $dir at_other $other]]
lassign [filter_values $corner] r c1 c2
set text {}
foreach case $cases {
    lassign $case n
    set reasons [lindex $case 2]
    set point [calibration $replay $n]
    set band [dict get $point band]
    say "calibrated at $own C for N = $n: [codes $point], lock at [format %.4f [dict get $point vlock]] V"

    set points {}
    foreach tap {3 4 5 6 7 8 9 10 11} {
        lappend points $band [expr {$vdd * $tap / 14}]
    }
    set started [clock seconds]
    set other_curve [osc_sweep::run $warm $dir other_taps_$n $points]
    say "band $band at $other C, taps 3 to 11 (transistors), [elapsed $started]"

    set params [set_bits {} icp [dict get $point pump_code] 4]
    set params [set_bits $params preset [dict get $point preset] 3]
    dict set params n      $n
    dict set params tstop  [expr {($cycles + 0.5) / $fref}]
    dict set params vstart [dict get $point vlock]
    dict set params phase0 0
    dict set params tstep  1
    dict set params pstep  0
    set run settle_$n
    deck::prepare $dir $run [settle_deck $warm "* settling run at $other C from the $own C calibration, N = $n"\
        $other_curve $band $params]
    set started [clock seconds]
    try {
        deck::run $dir $run
    } on error {message options} {
        lappend text "N = $n ($reasons) failed in its settling run: [string trim [lindex [split $message \n] 0]]" ""
        record $name $text
        return -options $options $message
    }
    say "settling run at $other C, N = $n ($name: PFD, pump, filter and bias in transistors), [elapsed $started]"
    set lines [deck::python measure.loopcheck settle --wave $dir/$run/settle_wave.txt --vdd $vdd]
    deck::write $dir/$run/result.txt "$lines\n"
    set result [deck::read_values $dir/$run/result.txt]
    set drifted [lindex [deck::python model.oscillator voltage --curve $other_curve --band $band\
                             --frequency [expr {$n * $fref}]] end]
    # The bandwidth that the run's settling shows, against the model's at
    # the drifted lock point (measure/settle_bandwidth.py)
    set fitted [deck::python measure.settle_bandwidth --wave $dir/$run/settle_wave.txt --vdd $vdd\
                    --loop [dict get $drift loop] --n $n --temp $other --r $r --c1 $c1 --c2 $c2]
    deck::write $dir/$run/bandwidth.txt "$fitted\n"
    set bandwidth [deck::read_values $dir/$run/bandwidth.txt]
    lappend text \
        "N = $n ($reasons) calibrated at $own C ([codes $point], lock at [format %.4f [dict get $point vlock]] V)\
and run at $other C for $cycles reference cycles from that lock point, with band $band's curve measured at\
$other C, where N x 250 MHz lies at [format %.4f $drifted] V." "" \
        "- locked: [dict get $result locked]" \
        "- lock time: [dict get $result lock_time_us] us" \
        "- first phase error: [dict get $result phase_error_first_ps] ps" \
        "- final phase error: [dict get $result phase_error_final_ps] ps, spread [dict get $result phase_error_spread_ps] ps over the last cycles" \
        "- final vctrl: [dict get $result vctrl_final_v] V" \
        "- bandwidth read from the settling: [dict get $bandwidth settle_bw_mhz] MHz against the model's\
[dict get $bandwidth model_bw_mhz] MHz at the drifted lock point (loop gain [dict get $bandwidth settle_gain_ratio]\
times the model's, fit residual [dict get $bandwidth settle_fit_residual_pct]% over\
[dict get $bandwidth settle_fit_cycles] reference cycles)" ""
    foreach key [dict keys $result] {
        puts "drift_${key}_n$n = [dict get $result $key]"
    }
    foreach key {settle_bw_mhz model_bw_mhz settle_gain_ratio} {
        puts "drift_${key}_n$n = [dict get $bandwidth $key]"
    }
}
record $name $text
