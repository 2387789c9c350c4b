# ======================================================================
# headroom_sweep.tcl : highest divider input counted at N = 16 and 27
# ======================================================================
# tclsh scripts/headroom_sweep.tcl ?-corners tt,ss? ?-jobs 2? ?-resume 1? ?-run text?
# tclsh scripts/headroom_sweep.tcl -record

source [file join [file dirname [info script]] deck.tcl]

namespace eval headroom {
    variable moduli {16 27}
    variable read   5
    variable step   21e-12
    variable tail   0.3e-9
    variable limit  12
}

# ----------------------------------------------------------------------
# Divider deck at one input frequency
# ----------------------------------------------------------------------
# bench/div.sp holds N = 16 and then N = 27, each read over
# headroom::read fb periods after the first.  Its schedule reaches 27
# only through every code from 17 up, so those steps come
# headroom::step apart (20 ps ramps) in one burst, centred 6.5 input
# cycles after the load edge that begins the last N = 16 period.  The
# counters read P and S only while load is high, in the last pout period
# before a load edge, so no code of the burst is taken and that period
# counts 16.  The run ends headroom::tail after the last load edge,
# because fb lags its load edge by up to 163 ps (ss, doubled wire loads).
# The div bench starts fb high, so that its first fb edge comes a whole
# period after the first load edge, as the loop bench's transistor runs
# need.  This deck starts the retime flip-flop low instead, so fb rises
# at the first load edge and that period is not simulated.

# The code steps of bench/div.sp up to N = 27, and the first load edge
# in input cycles.
proc headroom::schedule {} {
    variable moduli
    set file [open [file join $deck::root bench/div.sp]]
    set text [read $file]
    close $file
    if {![regexp -line {^\.param\s+first_load\s*=\s*\{([0-9.]+)/fin\}} $text -> first]} {
        error "bench/div.sp sets no first_load as a count of input cycles"
    }
    if {![regexp -line {^echo schedule n=([0-9]+) from=0$} $text -> start] || $start != [lindex $moduli 0]} {
        error "bench/div.sp does not start its schedule at N = [lindex $moduli 0]"
    }
    set steps [regexp -all -inline -line {^echo schedule n=([0-9]+) from=\$&(change[0-9]+)$} $text]
    set before {}
    set after {}
    set found 0
    foreach {line n name} $steps {
        if {$found} {
            lappend after $name
        } else {
            lappend before $name
        }
        if {$n == [lindex $moduli 1]} {
            set found 1
        }
    }
    if {!$found} {
        error "bench/div.sp reaches no N = [lindex $moduli 1] in its schedule"
    }
    return [list $first $before $after]
}

proc headroom::params {fin} {
    variable read
    variable step
    variable tail
    lassign [schedule] first before after
    lassign $headroom::moduli low high
    set first [expr {$first / $fin}]
    set middle [expr {$first + ($low * $read + 6.5) / $fin}]
    set burst [expr {([llength $before] - 1) * $step + 20e-12}]
    set params [dict create fin $fin \
        tstop [format %.6e [expr {$first + ($low * ($read + 1) + $high * $read) / $fin + $tail}]]]
    set time [expr {$middle - $burst / 2}]
    foreach name $before {
        dict set params $name [format %.6e $time]
        set time [expr {$time + $step}]
    }
    set time 1.0
    foreach name $after {
        dict set params $name $time
        set time [expr {$time + 0.1}]
    }
    return $params
}

proc headroom::change {params} {
    return [dict get $params [lindex [lindex [schedule] 1] 0]]
}

proc headroom::start_low {circuit} {
    set slave {v\(xdiv\.xp_counter\.retime_slave\)}
    set keeper {v\(xdiv\.xp_counter\.retime_slave_fb\)}
    set count [regsub -all "${slave}=\\{vdd\\}(\\s+)${keeper}=\\{vdd\\}" $circuit \
                   {v(xdiv.xp_counter.retime_slave)=0\1v(xdiv.xp_counter.retime_slave_fb)=0} circuit]
    if {$count != 1} {
        error "bench/div.sp does not start fb high on one .ic line of the retime flip-flop"
    }
    return $circuit
}

proc headroom::text {corner fin title} {
    set circuit [start_low [deck::circuit bench/div.sp]]
    append circuit "\n.control\nrun\nwrdata div_top_wave.txt v(clkin) v(fb)\n.endc\n"
    return [deck::compose $corner $title $circuit [params $fin]]
}

# Figures of a run: div_top_ok and, for each modulus, ok_N and counts_N
proc headroom::judge {wave vdd fin} {
    variable moduli
    return [deck::python measure.loopcheck headroom --wave $wave --vdd $vdd --n {*}$moduli \
                --change [change [params $fin]]]
}

# ----------------------------------------------------------------------
# Sweep over the corners
# ----------------------------------------------------------------------
# Each corner keeps its runs in build/headroom/CORNER: runs.txt for the
# search (frequency and a flag a modulus), details.txt for the record
# and made.txt for the command and commit.  The record is written from
# every corner folder present, so corners swept apart share it.

#   name          process  temp  vdd    res_scale cap_scale, as scripts/sweep.tcl
set headroom::cross {
    ss_cold       ss       -40   0.665  1.2       1.2
    ff_hot_low    ff       125   0.665  0.8       0.8
    ss_passive_lo ss       125   0.665  0.8       0.8
    ff_passive_hi ff       -40   0.735  1.2       1.2
}

proc headroom::corners {} {
    variable cross
    set table {}
    foreach name {tt ss ff} {
        set values [dict create {*}[deck::python measure.corner --limits signoff/pll.limits.toml --corner $name]]
        lappend table $name [dict get $values process] [dict get $values temp] [dict get $values vdd] \
            [dict get $values res_scale] [dict get $values cap_scale]
    }
    return [concat $table $cross]
}

proc headroom::search {runs} {
    variable moduli
    variable limit
    set output [deck::python measure.loopcheck headroom-search --runs $runs --n {*}$moduli --limit $limit]
    set values [dict create]
    foreach line [split $output \n] {
        if {[llength $line] == 2} {
            dict set values {*}$line
        }
    }
    if {![dict exists $values next]} {
        error "measure.loopcheck headroom-search gave no next frequency:\n$output"
    }
    return $values
}

proc headroom::append_line {path line} {
    set file [open $path a]
    puts $file $line
    close $file
}

# Starts the next run of a corner, or returns 0 when its search is done.
proc headroom::start {state corner} {
    upvar $state runs
    variable moduli
    set folder [dict get $runs $corner folder]
    set next [dict get [search [file join $folder runs.txt]] next]
    if {$next eq "none"} {
        return 0
    }
    set name [format f%05.2f $next]
    set title "* divider at [format %.2f $next] GHz, N = [join $moduli { then }], $corner"
    deck::prepare $folder $name [text [dict get $runs $corner corner] [expr {$next * 1e9}] $title]
    set pipe [lindex [deck::start $folder [list $name]] 0]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list deck::drain $pipe $corner]
    dict set runs $corner active [list $name $next [clock seconds]]
    return 1
}

# Judges an ended run and keeps it in the corner's files.  A run that
# fails counts as a miss of every modulus, with its reason.
proc headroom::finish {state corner message} {
    upvar $state runs
    variable moduli
    lassign [dict get $runs $corner active] name next started
    set folder [dict get $runs $corner folder]
    set seconds [expr {[clock seconds] - $started}]
    set reason ""
    set flags [lrepeat [llength $moduli] 0]
    set counts [lrepeat [llength $moduli] -]
    set log [file join $folder $name $name.log]
    set wave [file join $folder $name div_top_wave.txt]
    if {$message ne ""} {
        set reason "ngspice exited with an error"
    } elseif {[catch {deck::check_log $log} error]} {
        set reason $error
    } elseif {[catch {judge $wave [dict get $runs $corner vdd] [expr {$next * 1e9}]} output]} {
        set reason $output
    } else {
        set values [dict create]
        foreach line [split $output \n] {
            dict set values {*}$line
        }
        set flags [lmap n $moduli {dict get $values ok_$n}]
        set counts [lmap n $moduli {dict get $values counts_$n}]
    }
    set reason [string range [string map {\n " "} $reason] 0 200]
    append_line [file join $folder runs.txt] "$next $flags"
    append_line [file join $folder details.txt] [list $next $flags $counts $seconds $reason]
    file delete $wave
    dict set runs $corner active {}
    puts "$corner [format %.2f $next] GHz: flags [join $flags /], counts $counts, $seconds s $reason"
    flush stdout
}

proc headroom::sweep {arguments} {
    variable moduli
    set jobs 2
    set chosen {}
    set run "tclsh scripts/headroom_sweep.tcl"
    set resume 0
    if {$arguments eq "-record"} {
        cd $deck::root
        record [file join $deck::root build headroom] [corners]
        return
    }
    foreach {option value} $arguments {
        switch -- $option {
            -corners { set chosen [split $value ,] }
            -jobs    { set jobs $value }
            -run     { set run $value }
            -resume  { set resume [string is true -strict $value] }
            default  { deck::refuse "headroom_sweep.tcl: unknown option $option" }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        deck::refuse "headroom_sweep.tcl: -jobs takes a count of at least 1, not '$jobs'"
    }

    cd $deck::root
    set out [file join $deck::root build headroom]
    set table [corners]
    set known [lmap {name process temp vdd res cap} $table {set name}]
    foreach name $chosen {
        if {$name ni $known} {
            deck::refuse "headroom_sweep.tcl runs at [join [lrange $known 0 end-1] {, }] and [lindex $known end], not at $name"
        }
    }
    set commit [exec git rev-parse --short HEAD]
    set changed [expr {[exec git status --porcelain --untracked-files=no] ne ""}]
    set runs [dict create]
    foreach {name process temp vdd res cap} $table {
        if {[llength $chosen] && $name ni $chosen} {
            continue
        }
        # A resumed corner goes on from the runs in its folder.
        set folder [file join $out $name]
        if {!$resume || ![file exists [file join $folder runs.txt]]} {
            file delete -force $folder
            file mkdir $folder
            deck::write [file join $folder runs.txt] ""
            deck::write [file join $folder details.txt] ""
            deck::write [file join $folder made.txt] ""
        }
        append_line [file join $folder made.txt] [list $run $commit $changed $jobs]
        lassign [deck::corner_files $folder $name $process $temp \
                     [dict create vdd $vdd res_scale $res cap_scale $cap wire_scale 1.0]] header netlist
        dict set runs $name [dict create folder $folder vdd $vdd active {} \
            corner [dict create header $header netlist $netlist]]
    }

    # One run of a corner at a time, because each corner's next frequency
    # follows from its last.  The corners take turns in the pool, so a
    # sweep stopped early has brackets at every corner.
    set waiting [dict keys $runs]
    set active 0
    while {[llength $waiting] || $active} {
        foreach corner $waiting {
            if {$active >= $jobs} {
                break
            }
            if {[dict get $runs $corner active] ne ""} {
                continue
            }
            set waiting [lsearch -all -inline -not -exact $waiting $corner]
            if {[start runs $corner]} {
                lappend waiting $corner
                incr active
            }
        }
        if {!$active} {
            continue
        }
        vwait deck::ended
        foreach {corner message} $deck::ended {
            finish runs $corner $message
            incr active -1
        }
        set deck::ended {}
    }
    record $out $table
}

# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

# A simple reStructuredText table, columns as wide as their widest cell
proc headroom::table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set format [join [lmap width $widths {format "%%-%ds" $width}] "  "]
    set lines [list $rule [string trimright [format $format {*}$header]] $rule]
    foreach row $rows {
        lappend lines [string trimright [format $format {*}$row]]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc headroom::read_file {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc headroom::record {out table} {
    variable moduli
    variable read
    variable limit
    lassign $moduli low high
    set grid [deck::python measure.loopcheck headroom-grid]

    set summary {}
    set listing {}
    set sweeps {}
    foreach {name process temp vdd res cap} $table {
        set folder [file join $out $name]
        if {![file exists [file join $folder made.txt]]} {
            continue
        }
        set made {}
        foreach line [split [string trim [read_file [file join $folder made.txt]]] \n] {
            lassign $line run commit changed jobs
            lappend made "``$run`` on commit $commit[expr {$changed ? " with uncommitted changes" : ""}],\
$jobs [expr {$jobs == 1 ? "run" : "runs"}] at a time"
        }
        dict lappend sweeps [join $made ", then "] $name

        set found [search [file join $folder runs.txt]]
        set row [list $name $process $temp $vdd $res/$cap]
        foreach n $moduli {
            if {[dict get $found runs] == 0} {
                lappend row - - "not run"
                continue
            }
            if {[dict get $found closed_$n]} {
                set closed yes
            } elseif {![dict get $found monotonic_$n]} {
                set closed "no, counted above a miss"
            } elseif {[dict get $found runs] >= $limit} {
                set closed "no, run limit"
            } else {
                set closed "no, sweep stopped"
            }
            lappend row [dict get $found highest_$n] [dict get $found failed_$n] $closed
        }
        lappend summary $row

        set details [lsort -real -index 0 [split [string trim [read_file [file join $folder details.txt]]] \n]]
        foreach entry $details {
            lassign $entry frequency flags counts seconds reason
            set missed [lmap n $moduli flag $flags {expr {$flag ? [continue] : "N = $n"}}]
            if {$reason ne ""} {
                set result "run failed: $reason"
            } elseif {![llength $missed]} {
                set result "every modulus exact"
            } else {
                set result "[join $missed {, }] missed"
            }
            lappend listing [list $name [format %.2f $frequency] {*}[lmap count $counts {string map {, " "} $count}] \
                                 $result "$seconds s"]
        }
    }
    if {![llength $summary]} {
        error "no corner has been swept in $out"
    }

    set origin {}
    dict for {made names} $sweeps {
        lappend origin "[join $names {, }] by $made"
    }
    set header {}
    foreach n $moduli {
        lappend header "N = $n highest (GHz)" "N = $n missed (GHz)" "N = $n closed"
    }
    set text ".. ======================================================================
.. headroom.rst : highest divider input counted at N = 16 and 27
.. ======================================================================
.. Generated by scripts/headroom_sweep.tcl; edit the script, not this file.

Divider headroom
================

1. Runs
-------

Each run is the range bench's headroom deck, bench/div.sp with its code
steps moved, at one input frequency. It holds N = $low for [expr {$read + 1}] whole fb
periods and N = $high for $read in one transient. A modulus counts exactly when
every fb period after the first reads it, over $read periods at least.

The input frequency is taken from a fixed grid of [llength $grid] points, from [lindex $grid 0] to
[lindex $grid end] GHz in [expr {[lindex $grid 1] - [lindex $grid 0]}] GHz steps. At each corner the next frequency halves
the wider of the two moduli's brackets between the highest frequency
counted and the lowest missed, until both close on adjacent grid points or
$limit runs have been made. The search assumes one edge between counting and
missing, so a count above a miss leaves that modulus unclosed.

The corners were swept as follows, one ngspice thread a run: [join $origin {; }].
Every figure comes from the schematic (transistors, estimated wire loads,
wire_scale 1.0).

2. Highest input counted
------------------------

The table gives, at each corner, the highest grid frequency at which each modulus
counted exactly and the lowest at which it missed.

[table [concat {Corner Models {Temp (C)} {vdd (V)} {res/cap scale}} $header] $summary]

3. Every run
------------

Each run is listed with its fb period counts after the first, for each modulus,
and its wall time.

[table [list Corner {Input (GHz)} {*}[lmap n $moduli {format "N = %s counts" $n}] Result {Wall time}] $listing]
"
    deck::write [file join $deck::root doc headroom.rst] $text
    puts "doc/headroom.rst written"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    headroom::sweep $argv
}
