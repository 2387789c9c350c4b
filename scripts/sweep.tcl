# ======================================================================
# sweep.tcl : shortest benches at the cross corners
# ======================================================================

source [file join [file dirname [info script]] deck.tcl]

set root    $deck::root
set out     [file join $root build sweep]

# ----------------------------------------------------------------------
# Cross corners
# ----------------------------------------------------------------------
#   name          process  temp  vdd    res_scale cap_scale
set corners {
    ss_cold       ss       -40   0.665  1.2       1.2
    ff_hot_low    ff       125   0.665  0.8       0.8
    ss_passive_lo ss       125   0.665  0.8       0.8
    ff_passive_hi ff       -40   0.735  1.2       1.2
}
set benches {osc div pump settle}

# -corners and -benches take lists with commas.  -settle runs one
# settling run alone, from the SIGNOFF_ variables.
foreach {option value} $argv {
    switch -- $option {
        -corners { set chosen_corners [split $value ,] }
        -benches { set benches [split $value ,] }
        -settle  {}
        default  { deck::refuse "sweep.tcl: unknown option $option" }
    }
}
foreach bench $benches {
    if {$bench ni {osc div pump settle}} {
        deck::refuse "sweep.tcl: unknown bench $bench, not one of osc, div, pump and settle"
    }
}
if {[info exists chosen_corners]} {
    set known [lmap {name process temp vdd res cap} $corners {set name}]
    foreach name $chosen_corners {
        if {$name ni $known} {
            deck::refuse "sweep.tcl runs at [join [lrange $known 0 end-1] {, }] and [lindex $known end], not at $name"
        }
    }
}

# ----------------------------------------------------------------------
# Figures from logs
# ----------------------------------------------------------------------
# Figures are echoed as 'name = value' with single spaces, which keeps
# out the padded lines of ngspice's own measures.
proc figures {paths} {
    set found {}
    foreach path $paths {
        if {![file exists $path]} {
            continue
        }
        set file [open $path]
        foreach line [split [read $file] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                lappend found $name $value
            }
        }
        close $file
    }
    return $found
}

# A failed run's reason: the Tcl error that ended a command run, or
# else the last line of a log that reads as an error
proc reason {paths fallback} {
    set found ""
    foreach path $paths {
        if {![file exists $path]} {
            continue
        }
        set file [open $path]
        set text [read $file]
        close $file
        set stop [string first "\n    while executing" $text]
        if {$stop > 0} {
            set kept {}
            foreach line [lreverse [split [string range $text 0 [expr {$stop - 1}]] \n]] {
                if {[string match "# *" $line] || [regexp {^\w+ = \S+$} $line]} {
                    break
                }
                set kept [linsert $kept 0 [string trim $line]]
            }
            set found [join $kept " "]
            continue
        }
        foreach line [split $text \n] {
            if {[regexp -nocase {error|abort|too small|failed|withheld} $line]} {
                set found [string trim $line]
            }
        }
    }
    if {$found eq ""} {
        set found $fallback
    }
    return [string range [string map {\n " "} $found] 0 300]
}

proc record {path status seconds reason figures} {
    set text "status $status\nseconds $seconds\n"
    if {$reason ne ""} {
        append text "reason $reason\n"
    }
    foreach {name value} $figures {
        append text "figure $name $value\n"
    }
    deck::write $path $text
    puts "[file tail [file dirname $path]] [file rootname [file tail $path]]: $status, $seconds s\
[expr {$reason ne "" ? "($reason)" : ""}]"
    flush stdout
}

# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------
# signoff sim sets temp, vdd and wire_scale of a deck bench with --at,
# but refuses res_scale and cap_scale for a deck that does not name
# them (osc and div), so every deck here is composed with the corner's
# own header and run in ngspice.
proc run_deck {folder header netlist name bench vdd res cap temp} {
    set corner [dict create name $name dir [file join $folder $bench] header $header netlist $netlist \
        vdd $vdd temp $temp res_scale $res cap_scale $cap wire_scale 1.0]
    set dir [file join $folder $bench]
    file mkdir $dir
    set text [deck::compose $corner "* $bench bench at $name" [deck::body bench/$bench.sp]]
    deck::prepare $dir run $text
    set log [file join $dir run run.log]
    if {[catch {deck::run $dir run} message]} {
        return [list failed [string range [string map {\n " "} $message] 0 300] [figures [list $log]]]
    }

    # div's figures come from its waveform, as signoff's post step reads it
    set logs [list $log]
    if {$bench eq "div"} {
        set post [file join $dir run post.log]
        set failed [catch {exec env SIGNOFF_DIR=[file join $dir run] SIGNOFF_VDD=$vdd \
            python3 -m measure.divcheck > $post 2>@1} message]
        lappend logs $post
        if {$failed} {
            return [list failed [reason [list $post] $message] [figures $logs]]
        }
    }
    set values [figures $logs]
    if {![llength $values]} {
        return [list failed [reason $logs "the bench printed no figure"] {}]
    }
    return [list ran "" $values]
}

proc run_settle {folder header netlist name process vdd res cap temp} {
    set dir [file join $folder settle]
    file mkdir $dir
    set environment [list SIGNOFF_CORNER=$name SIGNOFF_PROCESS=$process SIGNOFF_DIR=$dir \
        SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp \
        SIGNOFF_SEED=1 SIGNOFF_RES_SCALE=$res SIGNOFF_CAP_SCALE=$cap SIGNOFF_WIRE_SCALE=1.0]
    set script [file join $deck::root scripts sweep.tcl]
    set failed [catch {exec env {*}$environment tclsh $script -settle > [file join $dir command.log] 2>@1} message]
    set log [file join $dir command.log]
    set values [figures [list $log]]
    if {$failed} {
        return [list failed [reason [list $log] $message] $values]
    }
    return [list ran "" $values]
}

# ----------------------------------------------------------------------
# Settling run alone
# ----------------------------------------------------------------------
# The loop bench's oscillator sweep, calibration replay, lock points,
# pump fit and settling run, without its lock-point and transistor runs.
# It runs as a command bench would, from the SIGNOFF_ variables.
proc settle_alone {} {
    source [file join $deck::root scripts loop_common.tcl]
    source [file join $deck::root scripts osc_sweep.tcl]
    source [file join $deck::root scripts pump_fit.tcl]

    bench_setup
    set fref     250e6
    set after    42
    set step_ps  100
    set fits [file join $dir fits]
    file mkdir $fits
    lassign [filter_values $corner] r c1 c2

    # The one calibration of every bench, so that the settling run starts
    # from the loop bench's band, code and preset.
    lassign [calibrated_curve $corner $dir] curve hold replay
    set point [calibration $replay 28]
    say "calibration at N = 28: band [dict get $point band], pump code [dict get $point pump_code],\
    preset [dict get $point preset] ([dict get $point vpreset] V), lock point [dict get $point vlock] V"

    # pump fit and settling run
    set pump_run [pump_fit::prepare_currents $corner $dir [dict get $point pump_code] [dict get $point vlock]]

    # A crossing can pair the filter's longest zero (R x C1 x 1.44) with
    # the pump's least current (code 0 at ss and -40 C, about 30 uA), which
    # no corner of the loop bench does, and the slow tail then needs more
    # cycles than the loop bench's wait (doc/notes/ss-settling-tail.md),
    # so the settling run here waits 100 cycles longer.
    set tstep [prepare_settle $corner $dir $curve $point $fref $after $step_ps 100]

    set started [clock seconds]
    deck::run $dir [list settle $pump_run]
    say "settling run and pump fit took [elapsed $started]"

    pump_fit::read_currents $dir [dict get $point pump_code]
    set pump [fit_values $fits/pump.json i_up_a i_dn_a]
    set icp [expr {([dict get $pump i_up_a] + [dict get $pump i_dn_a]) / 2}]

    # figures
    set lines [deck::python measure.loopcheck settle --wave $dir/settle/settle_wave.txt --vdd $vdd --until $tstep]
    deck::write $dir/settle/result.txt "$lines\n"
    set settle [deck::read_values $dir/settle/result.txt]
    foreach key {lock_time_us phase_error_first_ps phase_error_final_ps phase_error_spread_ps vctrl_final_v} {
        puts "$key = [dict get $settle $key]"
    }
    puts "icp_ua = [format %.3f [expr {$icp * 1e6}]]"
    puts "locked = [dict get $settle locked]"
    puts [deck::python measure.agreement --wave $dir/settle/settle_wave.txt --vdd $vdd --tstep $tstep\
              --step-ps $step_ps --icp $icp --kvco [dict get $point gain_hz_v] --n 28\
              --r $r --c1 $c1 --c2 $c2]
}

# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------
if {[lindex $argv 0] eq "-settle"} {
    settle_alone
    exit 0
}

cd $root
file mkdir $out
foreach {name process temp vdd res cap} $corners {
    if {[info exists chosen_corners] && $name ni $chosen_corners} {
        continue
    }
    set folder [file join $out $name]
    file mkdir $folder
    deck::write_if_changed [file join $folder corner.txt] \
        "process $process\ntemp $temp\nvdd $vdd\nres_scale $res\ncap_scale $cap\nwire_scale 1.0\n"
    lassign [deck::corner_files $folder $name $process $temp \
                 [dict create vdd $vdd res_scale $res cap_scale $cap wire_scale 1.0]] header netlist

    foreach bench $benches {
        file delete -force [file join $folder $bench] [file join $folder $bench.result]
        set started [clock milliseconds]
        switch -- $bench {
            settle  { set result [run_settle $folder $header $netlist $name $process $vdd $res $cap $temp] }
            default { set result [run_deck $folder $header $netlist $name $bench $vdd $res $cap $temp] }
        }
        set seconds [expr {([clock milliseconds] - $started) / 1000}]
        record [file join $folder $bench.result] {*}[lrange $result 0 0] $seconds {*}[lrange $result 1 2]
    }
}
