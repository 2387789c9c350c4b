# ======================================================================
# drift_settle.tcl : settling run at the other end of the temperature range
# ======================================================================
# A die calibrated at the corner's own temperature is taken to the other
# end of the rated range: ff (calibrated at -40 C) to 125 C at N = 21 and
# ss (calibrated at 125 C) to -40 C at N = 25, the review's worst cases.
# The settling run of the loop bench (bias, PFD, pump and filter in
# transistors, oscillator and divider in the phase domain) runs at the
# other temperature, with the band, preset and pump code calibrated at
# the corner's own temperature and vctrl starting at the lock point found
# there.  The phase-domain oscillator takes the band's curve measured at
# the other temperature.  The whole drift is applied at once, which is a
# harder case than the slow drift of a warming die.  No row reads the
# run; make drift-settle CORNER=ff (or ss) runs it and writes its record
# to doc/drift_settle/CORNER.rst.

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] loop_common.tcl]
source [file join [file dirname [info script]] osc_sweep.tcl]
source [file join [file dirname [info script]] pump_fit.tcl]

bench_setup
set cases  {ff 21 ss 25}
set fref   250e6
set cycles 600

proc record {name lines} {
    write_record drift_settle scripts/drift_settle.tcl "make drift-settle CORNER=$name" $name [linsert $lines 0 ""]
}

if {![dict exists $cases $name]} {
    error "drift_settle runs at [join [dict keys $cases] { and }], not at $name"
}
set n [dict get $cases $name]
set own [dict get $corner temp]
set other [deck::python measure.drift ends --temp $own]

# ----------------------------------------------------------------------
# The one calibration at the corner's own temperature
# ----------------------------------------------------------------------
lassign [calibrated_curve $corner $dir] curve hold replay
set point [calibration $replay $n]
set band [dict get $point band]
say "calibrated at $own C for N = $n: [codes $point], lock at [format %.4f [dict get $point vlock]] V"

# ----------------------------------------------------------------------
# The band at the other temperature
# ----------------------------------------------------------------------
set header [temperature_header $corner $dir at_other $other]
set warm [dict replace $corner header $header]
set points {}
foreach tap {3 4 5 6 7 8 9 10 11} {
    lappend points $band [expr {$vdd * $tap / 14}]
}
set started [clock seconds]
set other_curve [osc_sweep::run $warm $dir other_taps $points]
say "band $band at $other C, taps 3 to 11 (transistors), [elapsed $started]"

# ----------------------------------------------------------------------
# Settling run at the other temperature
# ----------------------------------------------------------------------
set params [set_bits {} icp [dict get $point pump_code] 4]
set params [set_bits $params preset [dict get $point preset] 3]
dict set params n      $n
dict set params tstop  [expr {($cycles + 0.5) / $fref}]
dict set params vstart [dict get $point vlock]
dict set params phase0 0
dict set params tstep  1
dict set params pstep  0
deck::prepare $dir settle [settle_deck $warm "* settling run at $other C from the $own C calibration"\
    $other_curve $band $params]
set started [clock seconds]
try {
    deck::run $dir settle
} on error {message options} {
    record $name [list "Failed in its settling run: [string trim [lindex [split $message \n] 0]]"]
    return -options $options $message
}
say "settling run at $other C ($name: PFD, pump, filter and bias in transistors), [elapsed $started]"
set lines [deck::python measure.loopcheck settle --wave $dir/settle/settle_wave.txt --vdd $vdd]
deck::write $dir/settle/result.txt "$lines\n"
set result [deck::read_values $dir/settle/result.txt]
set drifted [lindex [deck::python model.oscillator voltage --curve $other_curve --band $band\
                         --frequency [expr {$n * $fref}]] end]
record $name [list \
    "N = $n calibrated at $own C ([codes $point], lock at [format %.4f [dict get $point vlock]] V) and\
run at $other C for $cycles reference cycles from that lock point, with band $band's curve measured at\
$other C, where N x 250 MHz lies at [format %.4f $drifted] V." "" \
    "- locked: [dict get $result locked]" \
    "- lock time: [dict get $result lock_time_us] us" \
    "- first phase error: [dict get $result phase_error_first_ps] ps" \
    "- final phase error: [dict get $result phase_error_final_ps] ps, spread [dict get $result phase_error_spread_ps] ps over the last cycles" \
    "- final vctrl: [dict get $result vctrl_final_v] V"]
foreach key [dict keys $result] {
    puts "drift_$key = [dict get $result $key]"
}
