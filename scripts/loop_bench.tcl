# ======================================================================
# loop_bench.tcl : closed-loop runs at one corner
# ======================================================================

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] loop_common.tcl]

bench_setup
set fref    250e6
set imposed 150e-12

lassign [filter_capacitors $corner] c1 c2

set fit [oscillator_fit $corner]

# ----------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------
# The settling run starts at the mid-window preset with the fb edge
# 200 ps late.  It runs 1.6 us (400 reference cycles): the settled test
# reads the last 100 of them, and the run of the loop bench at tt on
# commit b4b8042 met it from 1.0 us on (doc/notes/ci-time-outs.md).
set params [set_bits {} band [dict get $fit band_28] 3]
set params [set_bits $params icp [dict get $fit icp_code_28] 4]
dict set params n      28
dict set params tstop  1.6u
dict set params vstart [dict get $fit vmid]
dict set params phase0 [expr {-200e-12 * $fref}]
foreach index {0 1 2 3} {
    dict set params a$index [dict get $fit a${index}_28]
}
deck::prepare $dir settle [deck::compose $corner "* settling run" [deck::body bench/loop_settle.sp] $params]

foreach {n p s} {28 7 0 27 6 3} {
    set lock_params($n) [lock_params $fit $n $p $s]
}

# ----------------------------------------------------------------------
# Pass 1: reference held, lock point refined on the transistor core
# ----------------------------------------------------------------------
# The band curves are five points across the window, so the lock point
# read from them can miss by a percent.  Each pass 1 measures the core's
# own frequency ahead of the first fb edge, and the lock point takes a
# Newton step on the band's gain until it is within 0.05%.
# The settling run goes beside pass 1 where the machine has room for
# two runs, and ahead of it where it has not.
set started [clock seconds]
if {[deck::width] > 1} {
    set settle_pipe [deck::start $dir settle]
} else {
    deck::run $dir settle
}
set pending {28 27}
for {set pass 1} {$pass <= 4 && [llength $pending]} {incr pass} {
    foreach n $pending {
        set params $lock_params($n)
        dict set params tstop 6n
        dict set params tref  1
        deck::prepare $dir pass1_$n [deck::compose $corner "* transistor run, reference held" [lock_body] $params]
    }
    deck::run $dir [lmap n $pending {string cat pass1_$n}]
    set next {}
    foreach n $pending {
        set edge [deck::python measure.loopcheck first-edge --probe $dir/pass1_$n/probe_wave.txt\
                      --wave $dir/pass1_$n/lock_wave.txt --vdd $vdd]
        deck::write $dir/pass1_$n/first.txt "$edge\n"
        set first($n) [deck::read_values $dir/pass1_$n/first.txt]
        set target [expr {$n * $fref}]
        set error [expr {[dict get $first($n) frequency_hz] / $target - 1}]
        say "pass 1 ($name), N = $n, vctrl = [dict get $lock_params($n) vlock] V:\
core at [format %.5f [expr {[dict get $first($n) frequency_hz] / 1e9}]] GHz ([format %+.3f [expr {100 * $error}]]%)"
        if {abs($error) > 5e-4} {
            if {$pass == 4} {
                error "the core at N = $n is still [format %+.3f [expr {100 * $error}]]% off after $pass passes"
            }
            set vlock [expr {[dict get $lock_params($n) vlock] - $error * $target / [dict get $fit gain_$n]}]
            dict set lock_params($n) vlock [format %.6f $vlock]
            lappend next $n
        }
    }
    set pending $next
}
if {[info exists settle_pipe]} {
    deck::finish $dir settle $settle_pipe
}
say "settling run and pass 1 took [elapsed $started]"

# ----------------------------------------------------------------------
# Pass 2: reference 150 ps early and late, N = 28 and 27
# ----------------------------------------------------------------------
# The source's edge crosses mid-supply 10 ps after its start, and the
# driver's own delay is taken off, so the imposed error is at the PFD.
set runs {}
foreach n {28 27} {
    foreach {side sign} {early 1 late -1} {
        set params $lock_params($n)
        set tref [expr {[dict get $first($n) t_fb] - $sign * $imposed
                        - [dict get $first($n) driver_delay] - 10e-12}]
        dict set params tref  $tref
        dict set params tstop [expr {$tref + 12.5 / $fref}]
        deck::prepare $dir lock_${n}_$side [deck::compose $corner "* transistor run, reference $side" [lock_body] $params]
        lappend runs lock_${n}_$side
    }
}
set started [clock seconds]
deck::run $dir $runs
say "four transistor runs took [elapsed $started]"

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
set lines [deck::python measure.loopcheck settle --wave $dir/settle/settle_wave.txt --vdd $vdd]
deck::write $dir/settle/result.txt "$lines\n"
set settle [deck::read_values $dir/settle/result.txt]
say "settling run ($name): PFD, pump, filter and bias in transistors, phase-domain\
oscillator and divider fitted to the oscillator bench at this corner, N = 28,\
from the mid-window preset with the fb edge 200 ps late"
foreach key {lock_time_us phase_error_first_ps phase_error_final_ps phase_error_spread_ps vctrl_final_v} {
    say "  $key [dict get $settle $key]"
}
puts "locked = [dict get $settle locked]"

foreach run $runs {
    regexp {lock_(\d+)_(\w+)} $run -> n side
    set sign [expr {$side eq "early" ? 1 : -1}]
    set lines [deck::python measure.loopcheck lock --wave $dir/$run/lock_wave.txt --vdd $vdd\
                   --n $n --c1 $c1 --c2 $c2 --imposed=[expr {$sign * $imposed}]]
    deck::write $dir/$run/result.txt "$lines\n"
    set result [deck::read_values $dir/$run/result.txt]
    say "transistor run ($name), every block in transistors, N = $n, reference 150 ps $side:"
    foreach key {counts errors_ps charges_fc} {
        say "  $key [dict get $result $key]"
    }
    puts "count_ok = [dict get $result count_ok]"
    puts "sign_ok = [dict get $result sign_ok]"
    if {$n == 28} {
        puts "power_mw = [dict get $result power_mw]"
    } else {
        say "  power_mw at N = 27 [dict get $result power_mw]"
    }
}
