# ======================================================================
# loop_full.tcl : whole-transistor settling run at one corner
# ======================================================================
# Too long for CI (about three hours for 1.2 us at a 2 ps step on one
# core), so it runs by make loop-full and its result is recorded in
# doc/loop_full.rst.

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] loop_common.tcl]
source [file join [file dirname [info script]] osc_sweep.tcl]
source [file join [file dirname [info script]] pump_fit.tcl]

bench_setup

# Codes from the one calibration of every bench; the run starts at the
# tap voltage that the hold steps reach for the preset.
lassign [calibrated_curve $corner $dir] curve hold replay
set point [calibration $replay 28]

set fref 250e6
set params [lock_params $point 28]
dict set params vlock [dict get $point vpreset]
dict set params tref  [expr {4e-9 - 200e-12}]
dict set params tstop [expr {[info exists ::env(LOOP_FULL_STOP)] ? $::env(LOOP_FULL_STOP) : "1.2u"}]
deck::prepare $dir full [deck::compose $corner "* whole-transistor settling run" [lock_body] $params]

# The loop bench's settling run, built as that bench builds it (the
# same start, step time and length), beside the whole-transistor run:
# the lock rows rest on it, so the two are read cycle by cycle.
set tstep [prepare_settle $corner $dir $curve $point $fref 42 100]

set started [clock seconds]
set beside [deck::start $dir settle]
try {
    deck::run $dir full
} on error {message options} {
    deck::stop $beside
    return -options $options $message
}
set seconds [expr {[clock seconds] - $started}]
deck::finish $dir settle $beside

set lines [deck::python measure.loopcheck settle --wave $dir/full/lock_wave.txt --vdd $vdd --vectors 6]
deck::write $dir/full/result.txt "$lines\n"
set result [deck::read_values $dir/full/result.txt]
say "whole-transistor settling run ($name), N = 28, every block in transistors, took $seconds s"
say "  band [dict get $point band], preset [dict get $point preset] ([dict get $point vpreset] V),\
pump code [dict get $point pump_code]"
foreach key {lock_time_us phase_error_first_ps phase_error_final_ps phase_error_spread_ps vctrl_final_v} {
    say "  $key [dict get $result $key]"
}

set lines [deck::python measure.loopcheck compare --wave $dir/full/lock_wave.txt --settle $dir/settle/settle_wave.txt\
               --vdd $vdd --until $tstep]
deck::write $dir/full/compare.txt "$lines\n"
set compare [deck::read_values $dir/full/compare.txt]
say "against the settling run (phase-domain oscillator and divider, the loop bench's run), cycles\
[dict get $compare compared_from] to [dict get $compare compared_to]:"
foreach key {largest_difference_ps largest_difference_cycle full_error_at_from_ps settle_error_at_from_ps\
             full_error_last_ps settle_error_last_ps} {
    say "  $key [dict get $compare $key]"
}
puts "locked = [dict get $result locked]"
puts "run_seconds = $seconds"
puts "settle_difference_ps = [expr {abs([dict get $compare largest_difference_ps])}]"

# ----------------------------------------------------------------------
# Record, one file a corner, which doc/loop_full.rst includes
# ----------------------------------------------------------------------
set text ".. Written by scripts/loop_full.tcl (make loop-full CORNER=$name); do not edit.\n\n"
set title "Corner $name"
append text "$title\n[string repeat - [string length $title]]\n\n"
append text "Every block in transistors at $name, N = 28, from preset [dict get $point preset]\
([dict get $point vpreset] V) in band [dict get $point band] at pump code [dict get $point pump_code],\n"
append text "[dict get $params tstop]s of simulated time, run in $seconds s on one ngspice thread\
(schematic, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]).\n"
append text "The difference is the run's fb - ref error less the loop bench's settling run's\
over the same reference cycles.\n\n::\n\n"
foreach key {locked lock_time_us phase_error_first_ps phase_error_final_ps phase_error_spread_ps vctrl_final_v} {
    append text [format "    %-26s %s\n" $key [dict get $result $key]]
}
foreach key {compared_from compared_to largest_difference_ps largest_difference_cycle full_error_at_from_ps\
             settle_error_at_from_ps full_error_last_ps settle_error_last_ps} {
    append text [format "    %-26s %s\n" $key [dict get $compare $key]]
}
file mkdir [file join $deck::root doc loop_full]
deck::write [file join $deck::root doc loop_full $name.rst] $text
