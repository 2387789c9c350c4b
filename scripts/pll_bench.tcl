# ======================================================================
# pll_bench.tcl : loop model, ring noise and spur at one corner
# ======================================================================

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] loop_common.tcl]
source [file join [file dirname [info script]] osc_sweep.tcl]
source [file join [file dirname [info script]] pump_fit.tcl]
source [file join [file dirname [info script]] ring_noise.tcl]

bench_setup
set fref 250e6
set spur_cycles 32
set spur_read 8
set fits [file join $dir fits]
file mkdir $fits
lassign [filter_values $corner] r c1 c2

# With doubled wire loads only the spur is read, so the ring noise runs
# and the loop model are left out there.
set wire1 [expr {[dict get $corner wire_scale] == 1.0}]

# ----------------------------------------------------------------------
# The one calibration: hold steps, oscillator curve and replay
# ----------------------------------------------------------------------
lassign [calibrated_curve $corner $dir] curve hold replay
set point [calibration $replay 28]
set band [dict get $point band]
set vlock [dict get $point vlock]
set kvco [dict get $point gain_hz_v]

# ----------------------------------------------------------------------
# Decks at the lock point of N = 28
# ----------------------------------------------------------------------
# The pump fit and the ring noise fit need nothing from each other, so
# they run as one pool; the spur run follows, since it starts from the
# pump fit's static error.
set pump_run [calibration::prepare_pump $corner $dir [dict get $point pump_code] $vlock]
set runs $pump_run
if {$wire1} {
    lappend runs {*}[ring_noise::prepare $corner $dir $band $vlock]
}
set started [clock seconds]
deck::run $dir $runs
say "pump fit and ring noise runs ($name, transistors), [elapsed $started]"

# ----------------------------------------------------------------------
# Pump and ring fits at the lock point of N = 28
# ----------------------------------------------------------------------
calibration::read_pump $corner $dir [dict get $point pump_code] $vlock $pump_run
set pump [file join $dir fits pump.json]
say "pump fit ($name, transistors) at code [dict get $point pump_code], vctrl = [format %.4f $vlock] V"
set static_error [dict get [fit_values $pump static_error_s] static_error_s]

# Reference spur, read in lock: the settling deck starts at the lock
# point with fb off the reference by the static error that the pump fit
# predicts from the charge that aligned edges leave (on-time mismatch,
# switch charge and leakage), so the loop starts where it stays, and
# the ripple's fundamental is read over the last cycles.  The drift of
# the error over those cycles tells whether it did: a loop started at
# zero error settles towards the static error with the zero's R x C1
# (about 180 ns), and was still moving by -0.36 and +0.42 ps a cycle at
# ss and ff in the last 8 of 16 cycles (doc/notes/spur-in-lock.md).
# The prediction is a first-order one: with the ring's rising source the
# N = 28 lock point at ff moved down to the log middle of its band, the
# pump fit there predicted +12.2 ps and the loop settled to +8.7 ps by
# about cycle 24, so the run is 32 cycles long and the last 8 are read
# (doc/notes/spur-in-lock.md, second failure).
set params [set_bits {} icp [dict get $point pump_code] 4]
dict set params n      28
dict set params tstop  [expr {$spur_cycles / $fref}]
dict set params vstart $vlock
dict set params phase0 [expr {-$static_error * $fref}]
deck::prepare $dir spur [settle_deck $corner "* reference spur, in lock at N = 28" $curve $band $params]
set started [clock seconds]
deck::run $dir spur
say "spur run ($name), from [format %+.2f [expr {$static_error * 1e12}]] ps, [elapsed $started]"
if {$wire1} {
    ring_noise::fit $dir $band $vlock
    say "ring noise fit ($name, transistors) in band $band at vctrl = [format %.4f $vlock] V"
}

# ----------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------
set spur [deck::python measure.spur --wave $dir/spur/settle_wave.txt --column 3 --fref $fref\
              --kvco $kvco --cycles $spur_read --vdd $vdd]
say "spur run ($name): PFD, pump, filter and bias in transistors, oscillator from the curve, N = 28 in lock"
say "  [codes $point]"
puts $spur
if {![regexp -line {^spur_drift_ps_per_cycle = (\S+)$} $spur -> spur_drift]
    || ![regexp -line {^spur_in_lock = ([01])$} $spur -> spur_in_lock]} {
    error "measure.spur printed no drift"
}

# ----------------------------------------------------------------------
# Loop model
# ----------------------------------------------------------------------
# With doubled wire loads only the spur is read, so the model is not run.
if {$wire1} {
    say "phase-domain model ($name), fitted at this corner; R = [format %.0f $r] Ohm,\
C1 = [format %.3g $c1] F, C2 = [format %.3g $c2] F"
    puts [deck::python model.report --fits $fits --r $r --c1 $c1 --c2 $c2 --temp [dict get $corner temp]\
              --r-scale [dict get $corner res_scale] --c-scale [dict get $corner cap_scale]]
}

# ----------------------------------------------------------------------
# The spur is a figure of the loop in lock only
# ----------------------------------------------------------------------
# measure.spur prints nan for a drifting window, which fails the spur's
# rows, and the model's figures above still stand.
if {!$spur_in_lock} {
    say "the spur run's fb - ref error drifts by $spur_drift ps a cycle over its read window,\
more than measure.spur's limit: the loop is not in lock there, so spur_dbc is nan"
}
