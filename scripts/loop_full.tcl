# ======================================================================
# loop_full.tcl : whole-transistor settling run at one corner
# ======================================================================
# Too long for CI (about three hours at a 2 ps step on one core), so it
# runs by make loop-full and its result is recorded in doc/loop_full.rst.

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] loop_common.tcl]
source [file join [file dirname [info script]] osc_sweep.tcl]
source [file join [file dirname [info script]] pump_fit.tcl]

bench_setup

# ----------------------------------------------------------------------
# Record, one file a corner, which doc/loop_full.rst includes; a run that
# fails writes its record too, as failed with the reason
# ----------------------------------------------------------------------
proc record {name lines} {
    write_record loop_full scripts/loop_full.tcl "make loop-full CORNER=$name" $name $lines
}

proc record_failure {name stage message} {
    record $name [list "Failed at its $stage: [string trim [lindex [split $message \n] 0]]"]
}

# Codes from the one calibration of every bench; the run starts at the
# tap voltage that the hold steps reach for the preset.
try {
    lassign [calibrated_curve $corner $dir] curve hold replay
    set point [calibration $replay 28]
} on error {message options} {
    record_failure $name "calibration" $message
    return -options $options $message
}

set fref 250e6
set start_ps 200
set params [lock_params $point 28]
dict set params vlock [dict get $point vpreset]

# First-edge pass: the same deck from the preset with the reference held,
# as the loop bench's lock-point pass, gives the first fb edge and the
# reference driver's delay.  The reference is then placed so that fb
# comes start_ps after it at the PFD, as in the settling run (fb 200 ps
# late), so that the two runs start from one error and are read from
# cycle 2.  The source's edge crosses mid-supply 10 ps after its start.
set first_params $params
dict set first_params tstop 5n
dict set first_params tref  1
deck::prepare $dir first [deck::compose $corner "* whole-transistor run from the preset, reference held" [lock_body] $first_params]
try {
    deck::run $dir first
    set edge [deck::python measure.loopcheck first-edge --probe $dir/first/probe_wave.txt\
                  --wave $dir/first/lock_wave.txt --vdd $vdd]
} on error {message options} {
    record_failure $name "first-edge pass" $message
    return -options $options $message
}
deck::write $dir/first/first.txt "$edge\n"
set first [deck::read_values $dir/first/first.txt]
set tref [expr {[dict get $first t_fb] - $start_ps * 1e-12 - [dict get $first driver_delay] - 10e-12}]
if {$tref <= 0} {
    set message "the first fb edge at [dict get $first t_fb] s comes too early to place the reference $start_ps ps ahead of it"
    record_failure $name "first-edge pass" $message
    error $message
}
say "first-edge pass ($name) from the preset: first fb edge at [format %.1f [expr {[dict get $first t_fb] * 1e12}]] ps,\
driver [format %.1f [expr {[dict get $first driver_delay] * 1e12}]] ps, core\
[format %.5f [expr {[dict get $first frequency_hz] / 1e9}]] GHz; reference at [format %.1f [expr {$tref * 1e12}]] ps"

# The loop bench's settling run, built as that bench builds it (the
# same start, step time and length), beside the whole-transistor run:
# the lock rows rest on it, so the two are read cycle by cycle.
set tstep [prepare_settle $corner $dir $curve $point $fref 42 100]

# The run stops at the settling run's phase step, so that both are
# judged settled over the same 100 reference cycles.  A fixed 1.2 us
# (300 cycles) was too short at ss, where the loop's slow pole (227 ns)
# needs about 340 cycles to settle from a preset half a tap off the
# lock point (doc/notes/ss-settling-tail.md).
set tstop $tstep
if {[info exists ::env(LOOP_FULL_STOP)]} {
    set tstop [spice_number $::env(LOOP_FULL_STOP)]
}
dict set params tref  $tref
dict set params tstop $tstop
deck::prepare $dir full [deck::compose $corner "* whole-transistor settling run" [lock_body] $params]

set started [clock seconds]
set beside [deck::start $dir settle]
try {
    deck::run $dir full
} on error {message options} {
    deck::stop $beside
    record_failure $name "whole-transistor run, after [elapsed $started]" $message
    return -options $options $message
}
set seconds [expr {[clock seconds] - $started}]
try {
    deck::finish $dir settle $beside
    set lines [deck::python measure.loopcheck settle --wave $dir/full/lock_wave.txt --vdd $vdd --vectors 6]
    deck::write $dir/full/result.txt "$lines\n"
    set lines [deck::python measure.loopcheck compare --wave $dir/full/lock_wave.txt --settle $dir/settle/settle_wave.txt\
                   --vdd $vdd --until $tstep]
    deck::write $dir/full/compare.txt "$lines\n"
} on error {message options} {
    record_failure $name "reading, after a run of $seconds s" $message
    return -options $options $message
}
set result [deck::read_values $dir/full/result.txt]
say "whole-transistor settling run ($name), N = 28, every block in transistors, took $seconds s"
say "  band [dict get $point band], preset [dict get $point preset] ([dict get $point vpreset] V),\
pump code [dict get $point pump_code]"
foreach key {lock_time_us phase_error_first_ps phase_error_final_ps phase_error_spread_ps vctrl_final_v} {
    say "  $key [dict get $result $key]"
}

set compare [deck::read_values $dir/full/compare.txt]
say "against the settling run (phase-domain oscillator and divider, the loop bench's run), cycles\
[dict get $compare compared_from] to [dict get $compare compared_to]:"
foreach key {largest_difference_ps largest_difference_cycle full_error_at_from_ps settle_error_at_from_ps\
             late_from late_largest_difference_ps late_largest_difference_cycle full_error_last_ps settle_error_last_ps} {
    say "  $key [dict get $compare $key]"
}
puts "locked = [dict get $result locked]"
puts "run_seconds = $seconds"
puts "settle_difference_ps = [expr {abs([dict get $compare largest_difference_ps])}]"

# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------
set lines [list "Every block in transistors at $name, N = 28, from preset [dict get $point preset]\
([dict get $point vpreset] V) in band [dict get $point band] at pump code [dict get $point pump_code],"]
lappend lines "[format %.3f [expr {$tstop * 1e6}]] us of simulated time ([format %.1f [expr {$tstop * $fref}]] reference cycles),\
run in $seconds s on one ngspice thread."
lappend lines "The reference is placed from a first-edge pass at the preset so that fb starts $start_ps ps late,\
as in the settling run;"
lappend lines "the difference is the run's fb - ref error less the loop bench's settling run's over the same\
reference cycles, the largest from cycle [dict get $compare compared_from] and the largest from cycle\
[dict get $compare late_from]."
lappend lines "" "::" ""
foreach key {locked lock_time_us phase_error_first_ps phase_error_final_ps phase_error_spread_ps vctrl_final_v} {
    lappend lines [format "    %-30s %s" $key [dict get $result $key]]
}
lappend lines [format "    %-30s %s" vlock_curve_v [dict get $point vlock]]
foreach key {compared_from compared_to largest_difference_ps largest_difference_cycle full_error_at_from_ps\
             settle_error_at_from_ps late_from late_largest_difference_ps late_largest_difference_cycle\
             full_error_last_ps settle_error_last_ps} {
    lappend lines [format "    %-30s %s" $key [dict get $compare $key]]
}
lappend lines [format "    %-30s %s" run_seconds $seconds] ""
record $name $lines
