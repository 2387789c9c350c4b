# ======================================================================
# loop_full.tcl : whole-transistor settling run at one corner
# ======================================================================
# Too long for CI (about three hours for 1.2 us at a 2 ps step on one
# core), so it runs by make loop-full and its result is recorded in
# doc/loop_full.rst.

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] loop_common.tcl]
source [file join [file dirname [info script]] osc_sweep.tcl]

bench_setup

# Codes from the calibration replay on this corner's oscillator sweep,
# as in the loop bench; the run starts at the preset's voltage.
lassign [calibrated_curve $corner $dir 28] curve replay
set point [calibration $replay 28]

set params [lock_params $point 28]
dict set params vlock [dict get $point vpreset]
dict set params tref  [expr {4e-9 - 200e-12}]
dict set params tstop [expr {[info exists ::env(LOOP_FULL_STOP)] ? $::env(LOOP_FULL_STOP) : "1.2u"}]
deck::prepare $dir full [deck::compose $corner "* whole-transistor settling run" [lock_body] $params]

set started [clock seconds]
deck::run $dir full
set seconds [expr {[clock seconds] - $started}]

set lines [deck::python measure.loopcheck settle --wave $dir/full/lock_wave.txt --vdd $vdd --vectors 6]
deck::write $dir/full/result.txt "$lines\n"
set result [deck::read_values $dir/full/result.txt]
say "whole-transistor settling run ($name), N = 28, every block in transistors, took $seconds s"
foreach key {lock_time_us phase_error_first_ps phase_error_final_ps phase_error_spread_ps vctrl_final_v} {
    say "  $key [dict get $result $key]"
}
puts "locked = [dict get $result locked]"
puts "run_seconds = $seconds"

# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------
set text ".. Written by scripts/loop_full.tcl (make loop-full); do not edit.\n\n"
append text "Whole-transistor settling run\n=============================\n\n"
append text "Every block in transistors at $name, N = 28, from preset [dict get $point preset]\
([dict get $point vpreset] V) in band [dict get $point band] at pump code [dict get $point pump_code],\n"
append text "[dict get $params tstop]s of simulated time, run in $seconds s on one ngspice thread.\n\n::\n\n"
foreach key {locked lock_time_us phase_error_first_ps phase_error_final_ps phase_error_spread_ps vctrl_final_v} {
    append text [format "    %-24s %s\n" $key [dict get $result $key]]
}
deck::write [file join $deck::root doc loop_full.rst] $text
