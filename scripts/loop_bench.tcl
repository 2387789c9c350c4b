# ======================================================================
# loop_bench.tcl : closed-loop runs at one corner
# ======================================================================

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] loop_common.tcl]
source [file join [file dirname [info script]] osc_sweep.tcl]
source [file join [file dirname [info script]] pump_fit.tcl]

bench_setup
set fref     250e6
set imposed  150e-12
set after    42
set step_ps  100
set fits [file join $dir fits]
file mkdir $fits
lassign [filter_values $corner] r c1 c2

# With doubled wire loads the rows read only the settling run's lock and
# the N = 28 run's power (lock_wire2 and power_wire2), so N = 27's runs,
# the ring-gain side runs and the pump fit are left out there.
set wire1 [expr {[dict get $corner wire_scale] == 1.0}]
set ns [expr {$wire1 ? {28 27} : {28}}]
# No row reads the phase step's response there either (model_agreement
# is judged with the design's wire loads), so the settling run ends two
# cycles after the step's time, past the last cycle that the lock is
# read from, in place of 42.
if {!$wire1} {
    set after 2
}

# ----------------------------------------------------------------------
# The one calibration: hold steps, oscillator curve and replay
# ----------------------------------------------------------------------
lassign [calibrated_curve $corner $dir] curve hold replay
foreach n $ns {
    set point($n) [calibration $replay $n]
    set lock_params($n) [lock_params $point($n) $n]
}

# The pump fit feeds the step response's agreement and the ring gain's
# choice of N, both read with the design's wire loads only.
set pump_run {}
if {$wire1} {
    set pump_run [calibration::prepare_pump $corner $dir [dict get $point(28) pump_code] [dict get $point(28) vlock]]
}

# ----------------------------------------------------------------------
# Settling run and reference phase step
# ----------------------------------------------------------------------
set tstep [prepare_settle $corner $dir $curve $point(28) $fref $after $step_ps]

# ----------------------------------------------------------------------
# Lock point on the transistor core, reference held
# ----------------------------------------------------------------------
# The curve's lock point can miss the core's own frequency by a fraction
# of a percent, so one run with the reference held measures the core
# ahead of its first fb edge and the lock point takes one Newton step on
# the local gain.  Nothing after the first fb edge is read, and that
# edge comes about 30 ring periods in (4.31 to 4.39 ns at tt, ss and ff,
# and at tt with doubled wires), so the run stops at 4.7 ns, two ring
# periods past it.  An edge that moves past the end fails the first-edge
# reading.
foreach n $ns {
    set params $lock_params($n)
    dict set params tstop 4.7n
    dict set params tref  1
    deck::prepare $dir pass1_$n [deck::compose $corner "* transistor run, reference held" [lock_body] $params]
}
# The settling run is the longest, and nothing but the figures waits for
# it, so on a machine of four cores or more it runs beside the lock-point
# runs and the transistor runs that follow them.  The loop benches start
# last, when most other benches have ended.
set started [clock seconds]
if {[deck::cores] >= 4} {
    set beside [deck::start $dir settle]
    set after_locks {}
} else {
    set beside {}
    set after_locks settle
}
# A failure before the settling run's end stops that run as well.
try {
    deck::run $dir [concat $pump_run [lmap n $ns {string cat pass1_ $n}]]
    say "lock-point runs[expr {[llength $pump_run] ? " and pump fit" : ""}] took [elapsed $started]"
    if {$wire1} {
        calibration::read_pump $corner $dir [dict get $point(28) pump_code] [dict get $point(28) vlock] $pump_run
        set pump [fit_values $fits/pump.json i_up_a i_dn_a]
        set icp [expr {([dict get $pump i_up_a] + [dict get $pump i_dn_a]) / 2}]
        say "pump fit ($name, transistors) at the lock point of N = 28: up\
        [format %.2f [expr {[dict get $pump i_up_a] * 1e6}]] uA, down\
        [format %.2f [expr {[dict get $pump i_dn_a] * 1e6}]] uA"
    }
    foreach run $ns {
        set edge [deck::python measure.loopcheck first-edge --probe $dir/pass1_$run/probe_wave.txt\
                      --wave $dir/pass1_$run/lock_wave.txt --vdd $vdd]
        deck::write $dir/pass1_$run/first.txt "$edge\n"
        set first($run) [deck::read_values $dir/pass1_$run/first.txt]
        say "lock-point run ($name) $run: core [format %.4f [expr {[dict get $first($run) frequency_first_hz] / 1e9}]] GHz\
    over its first periods, [format %.5f [expr {[dict get $first($run) frequency_hz] / 1e9}]] GHz over the last\
    ahead of fb ([dict get $first($run) periods] periods), drifting\
    [dict get $first($run) drift_pct_per_period]% a period"
    }

    # ----------------------------------------------------------------------
    # The ring's gain on transistors where the rows are judged
    # ----------------------------------------------------------------------
    # The same deck at a lock point less and plus 10 mV gives the core's
    # local gain, against the taps-only curve's there (the side points of
    # N = 27 and 28 joined the curve later, so at N = 28 the finished curve
    # is the sweep's chord over the same 20 mV).  Read at N = 28 and at the
    # corner's worst-phase-margin and lowest-bandwidth N from the model on
    # this bench's replay and pump fit.  These need no fb edge, so they
    # stop after 13 ring periods and read the last 8 (the ring starts
    # settled, attempt 4 of doc/notes/loop-correction.md; so read, the
    # gain stood within 0.3% of the last 8 of 18 periods at every N and
    # corner of a clean-clone run, attempt 7 of
    # doc/notes/ci-processor-time.md).
    set gain_ns {}
    if {$wire1} {
        set judged [deck::python model.report --points --fits $fits --r $r --c1 $c1 --c2 $c2\
                        --r-scale [dict get $corner res_scale] --c-scale [dict get $corner cap_scale]]
        deck::write $fits/judged.txt "$judged\n"
        set judged [deck::read_values $fits/judged.txt]
        set gain_ns [lsort -integer -unique [list 28 [dict get $judged worst_margin_n]\
                                                 [dict get $judged lowest_bandwidth_n]]]
        say "ring gain read at N = [join $gain_ns {, }] (worst phase margin at N = [dict get $judged worst_margin_n],\
        lowest bandwidth at N = [dict get $judged lowest_bandwidth_n])"
    }
    set side_mv 10
    set side_runs {}
    foreach n $gain_ns {
        if {![info exists point($n)]} {
            set point($n) [calibration $replay $n]
        }
        foreach {tag sign} {lo -1 hi 1} {
            set params [lock_params $point($n) $n]
            dict set params vlock [format %.6f [expr {[dict get $params vlock] + $sign * $side_mv * 1e-3}]]
            dict set params tstop [format %.4g [expr {13.0 / ($n * $fref)}]]
            dict set params tref  1
            deck::prepare $dir side_${n}_$tag [deck::compose $corner "* transistor run, reference held, N = $n lock point $tag"\
                                                   [lock_body] $params]
            lappend side_runs side_${n}_$tag
        }
    }
    if {[llength $side_runs]} {
        deck::run $dir $side_runs
    }
    set ring_gain_error 0.0
    foreach n $gain_ns {
        foreach tag {lo hi} {
            set edge [deck::python measure.loopcheck core-frequency --wave $dir/side_${n}_$tag/lock_wave.txt --vdd $vdd]
            deck::write $dir/side_${n}_$tag/first.txt "$edge\n"
        }
        set taps_gain [lindex [deck::python model.oscillator gain --curve $fits/osc_curve_taps.json\
                                   --band [dict get $point($n) band] --vctrl [dict get $point($n) vlock]] end]
        set lines [deck::python measure.loopcheck ring-gain --lo $dir/side_${n}_lo/first.txt --hi $dir/side_${n}_hi/first.txt\
                       --step [expr {$side_mv * 1e-3}] --curve-gain $taps_gain]
        deck::write $dir/side_${n}_gain.txt "$lines\n"
        set gain [deck::read_values $dir/side_${n}_gain.txt]
        set error [dict get $gain ring_gain_error_pct]
        say "ring gain at the N = $n lock point ($name, [codes $point($n)]): core\
    [format %.3f [expr {[dict get $gain core_gain_hz_v] / 1e9}]] GHz/V over +-$side_mv mV, taps-only curve\
    [format %.3f [expr {[dict get $gain curve_gain_hz_v] / 1e9}]] GHz/V, $error%; finished curve\
    [format %.3f [expr {[dict get $point($n) gain_hz_v] / 1e9}]] GHz/V"
        if {abs($error) >= abs($ring_gain_error)} {
            set ring_gain_error $error
            set ring_gain_n $n
        }
    }
    foreach n $ns {
        set target [expr {$n * $fref}]
        set error [expr {[dict get $first($n) frequency_hz] / $target - 1}]
        set vlock [expr {[dict get $lock_params($n) vlock] - $error * $target / [dict get $point($n) gain_hz_v]}]
        say "lock-point run ($name), N = $n, vctrl = [dict get $lock_params($n) vlock] V:\
    core at [format %.5f [expr {[dict get $first($n) frequency_hz] / 1e9}]] GHz\
    ([format %+.3f [expr {100 * $error}]]%), moved to [format %.6f $vlock] V"
        dict set lock_params($n) vlock [format %.6f $vlock]
    }

    # ----------------------------------------------------------------------
    # Transistor runs: N = 28 with the reference early, N = 27 late
    # ----------------------------------------------------------------------
    # The source's edge crosses mid-supply 10 ps after its start, and the
    # driver's own delay is taken off, so the imposed error is at the PFD.
    # The check reads ten reference cycles and eleven edges of each input;
    # the eleventh fb edge comes about 150 ps after the eleventh reference
    # edge, 10 cycles after the first, so 10.2 cycles hold both.
    set runs {}
    foreach {n side sign} {28 early 1 27 late -1} {
        if {$n ni $ns} {
            continue
        }
        set params $lock_params($n)
        set tref [expr {[dict get $first($n) t_fb] - $sign * $imposed
                        - [dict get $first($n) driver_delay] - 10e-12}]
        dict set params tref  $tref
        dict set params tstop [expr {$tref + 10.2 / $fref}]
        deck::prepare $dir lock_${n}_$side [deck::compose $corner "* transistor run, reference $side" [lock_body] $params]
        lappend runs lock_${n}_$side
    }
    # The two runs are the bench's longest stretch on its critical path,
    # so where the settling run runs beside, N = 27's runs beside N = 28's.
    set started [clock seconds]
    set second {}
    if {[llength $beside] && [llength $runs] == 2} {
        set second [lindex $runs 1]
        lappend beside {*}[deck::start $dir $second]
    }
    deck::run $dir [concat [lrange $runs 0 [expr {[llength $second] ? 0 : "end"}]] $after_locks]
} on error {message options} {
    deck::stop $beside
    return -options $options $message
}
if {[llength $beside]} {
    deck::finish $dir [concat settle $second] $beside
}
say "two transistor runs[expr {[llength $beside] ? ", then the end of the settling run," : " and the settling run"}] took [elapsed $started]"

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
set lines [deck::python measure.loopcheck settle --wave $dir/settle/settle_wave.txt --vdd $vdd --until $tstep]
deck::write $dir/settle/result.txt "$lines\n"
set settle [deck::read_values $dir/settle/result.txt]
say "settling run ($name): PFD, pump, filter and bias in transistors, phase-domain\
oscillator and divider on the oscillator curve of this corner, N = 28, from preset\
[dict get $point(28) preset] ([dict get $point(28) vpreset] V) with the fb edge 200 ps late"
say "  [codes $point(28)]"
foreach key {lock_time_us phase_error_first_ps phase_error_final_ps phase_error_spread_ps vctrl_final_v} {
    say "  $key [dict get $settle $key]"
}
puts "locked = [dict get $settle locked]"

if {$wire1} {
    say "model against the settling run on a $step_ps ps reference step at [format %.4f [expr {$tstep * 1e6}]] us:"
    say "  [codes $point(28)]"
    set text [deck::python measure.agreement --wave $dir/settle/settle_wave.txt --vdd $vdd --tstep $tstep\
              --step-ps $step_ps --icp $icp --kvco [dict get $point(28) gain_hz_v] --n 28\
              --r $r --c1 $c1 --c2 $c2]
    if {![regexp -line {^step_err_pct = (\S+)$} $text -> step_error]} {
        error "measure.agreement printed no step_err_pct"
    }
    puts [regsub -line {^step_err_pct = .*$} $text "# step response error (pump, filter and model) $step_error%"]
    puts "step_err_pct = $step_error"
} else {
    say "no phase step read with doubled wire loads: the run ends $after cycles after its time"
}

foreach run $runs {
    regexp {lock_(\d+)_(\w+)} $run -> n side
    set sign [expr {$side eq "early" ? 1 : -1}]
    set lines [deck::python measure.loopcheck lock --wave $dir/$run/lock_wave.txt --vdd $vdd\
                   --n $n --c1 $c1 --c2 $c2 --imposed=[expr {$sign * $imposed}]\
                   --supplies $dir/$run/supply_wave.txt]
    deck::write $dir/$run/result.txt "$lines\n"
    set result [deck::read_values $dir/$run/result.txt]
    # the blocks are measure.loopcheck's supply pins, as it prints them
    set blocks {}
    foreach key [dict keys $result] {
        if {[regexp {^power_(\w+)_mw$} $key -> block]} {
            lappend blocks $block
        }
    }
    say "transistor run ($name), every block in transistors, N = $n, reference 150 ps $side:"
    say "  [codes $point($n)], vctrl [dict get $lock_params($n) vlock] V"
    foreach key {counts errors_ps charges_fc} {
        say "  $key [dict get $result $key]"
    }
    if {$wire1} {
        puts "count_ok = [dict get $result count_ok]"
        puts "sign_ok = [dict get $result sign_ok]"
    }
    if {$n == 28} {
        puts "power_mw = [dict get $result power_mw]"
        foreach block $blocks {
            puts "power_${block}_mw = [dict get $result power_${block}_mw]"
        }
    } else {
        say "  power_mw at N = 27 [dict get $result power_mw]"
        foreach block $blocks {
            say "  power_${block}_mw at N = 27 [dict get $result power_${block}_mw]"
        }
    }
}

# ----------------------------------------------------------------------
# Sampling clock at the sampler load
# ----------------------------------------------------------------------
# Read in the N = 28 run at 7.0 GHz, over its last reference cycles
set lines [deck::python measure.clockcheck --wave $dir/lock_28_early/clock_wave.txt --vdd $vdd]
deck::write $dir/lock_28_early/clock.txt "$lines\n"
set clock [deck::read_values $dir/lock_28_early/clock.txt]
say "sampling clock ($name), N = 28, 20 fF sampler load,\
[dict get $clock periods] periods from [format %.3f [expr {[dict get $clock from_s] * 1e9}]] to\
[format %.3f [expr {[dict get $clock to_s] * 1e9}]] ns at [dict get $clock frequency_ghz] GHz:\
duty [dict get $clock duty_min_pct] to [dict get $clock duty_max_pct]% by period,\
slowest rise [dict get $clock rise_max_ps] ps, slowest fall [dict get $clock fall_max_ps] ps"
foreach key {duty_pct rise_ps fall_ps} {
    puts "clkout_$key = [dict get $clock clkout_$key]"
}

# ----------------------------------------------------------------------
# Ring gain
# ----------------------------------------------------------------------
if {$wire1} {
    say "ring gain against the taps-only curve: largest $ring_gain_error% at N = $ring_gain_n ([codes $point($ring_gain_n)])"
    puts "ring_gain_err_pct = [format %.3f [expr {abs($ring_gain_error)}]]"
}
