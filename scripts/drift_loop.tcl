# ======================================================================
# drift_loop.tcl : calibrated loop at the other temperature, every N
# ======================================================================

namespace eval drift_loop {}

proc drift_loop::run_name {prefix temp} {
    return [string map {- m} ${prefix}_${temp}c]
}

proc drift_loop::log {dir run} {
    return [file join $dir $run $run.log]
}

# Other ends of the rated range from the corner's own temperature.  A
# corner outside the range has no calibration to judge, and ends the
# bench with one plain line rather than a stack trace.
proc drift_loop::check_corner {corner} {
    set temp [dict get $corner temp]
    if {[catch {deck::python measure.drift ends --temp $temp} temps]} {
        deck::refuse "corner [dict get $corner name] runs at $temp C, outside the rated -40 to 125 C,\
so no drifted loop is judged there"
    }
    return $temps
}

# One deck of oscillator points for each temperature, named
# PREFIX_<temp>c; points maps each temperature to its {band vctrl} pairs.
proc drift_loop::run_points {corner dir prefix points what} {
    set vdd [dict get $corner vdd]
    set circuit [deck::circuit bench/osc_sweep.sp]
    set runs {}
    dict for {other pairs} $points {
        set run [run_name $prefix $other]
        set header [temperature_header $corner $dir $run $other]
        set sorted {}
        foreach pair [lsort -integer -index 0 [lsort -real -index 1 [lsort -unique $pairs]]] {
            lappend sorted {*}$pair
        }
        deck::prepare $dir $run [deck::compose [dict replace $corner header $header]\
            "* picked bands at $other C, $what, [dict get $corner name] calibration"\
            "$circuit\n[osc_sweep::control $vdd $sorted 1]"]
        lappend runs $run
    }
    if {![llength $runs]} {
        return
    }
    set started [clock seconds]
    deck::run $dir $runs
    say "picked bands at [join [dict keys $points] { and }] C, $what ([dict get $corner name], transistors),\
[elapsed $started]"
}

# Every picked band's curve at each other temperature from the runs
# named PREFIX_<temp>c that exist; returns the --curve arguments.
proc drift_loop::curves {corner dir temps prefixes} {
    set arguments {}
    foreach other $temps {
        set logs {}
        foreach prefix $prefixes {
            if {[file exists [log $dir [run_name $prefix $other]]]} {
                lappend logs --log [log $dir [run_name $prefix $other]]
            }
        }
        set path [file join $dir fits [run_name drift_curve $other].json]
        set text [deck::python measure.drift curve --temp $other --vdd [dict get $corner vdd]\
                      --process $::env(SIGNOFF_PROCESS) {*}$logs --out $path]
        say "curve at $other C from [join $prefixes {, }] runs: $text"
        lappend arguments --curve=$other=$path
    }
    return $arguments
}

# ----------------------------------------------------------------------
# The per-N table
# ----------------------------------------------------------------------
# Three rounds of runs, each a pool:
#  1. the picked bands' window ends at the corner's own temperature and
#     at each other end, and the pump at every N's code and calibrated
#     lock point at the corner's own temperature (with any runs of the
#     caller's, already prepared);
#  2. two points about every N's drifted lock point, one deck for each
#     other temperature, and two more about each lock point that the
#     first ones missed;
#  3. the pump at every N's code and drifted lock point, one deck for
#     each other temperature.
# others, when given, replaces the other ends as the temperatures run.
# Returns a dict: lines (the bench's figure and comment lines), table
# (range_table.json) and loop (drift_loop.json), both in dir.
proc drift_loop::build {corner dir curve replay {extra {}} {others {}}} {
    set vdd     [dict get $corner vdd]
    set name    [dict get $corner name]
    set temp    [dict get $corner temp]
    set process $::env(SIGNOFF_PROCESS)
    set low     0.15
    set high    [expr {$vdd - 0.15}]
    set temps   $others
    if {![llength $temps]} {
        set temps [check_corner $corner]
    }
    set bands   [deck::python measure.drift bands --replay $replay]
    set ns      {}
    for {set n $calibration::first} {$n <= $calibration::last} {incr n} {
        lappend ns $n
    }
    set circuit [deck::circuit bench/osc_sweep.sp]
    set lines   {}

    # Round 1: window ends and the pump at the corner's own temperature
    # The bottom ends go first and then the top ends, each in rising band
    # order, so that every point but the first of each end runs for a
    # guess from the point before it (osc_sweep::control).
    set points {}
    foreach end [list $low $high] {
        foreach band $bands {
            lappend points $band [format %.4f $end]
        }
    }
    set runs $extra
    deck::prepare $dir at_own [deck::compose $corner "* picked bands at $temp C, $name calibration"\
        "$circuit\n[osc_sweep::control $vdd $points 1]"]
    lappend runs at_own
    set arguments {}
    foreach other $temps {
        set run [run_name at $other]
        set header [temperature_header $corner $dir $run $other]
        deck::prepare $dir $run [deck::compose [dict replace $corner header $header]\
            "* picked bands at $other C, $name calibration" "$circuit\n[osc_sweep::control $vdd $points 1]"]
        lappend runs $run
        lappend arguments --run=$other=[log $dir $run]
    }
    set values [fit_values $replay {*}[concat {*}[lmap n $ns {list n.$n.pump_code n.$n.vlock}]]]
    set entries [lmap n $ns {list $n [dict get $values n.$n.pump_code] [format %.4f [dict get $values n.$n.vlock]]}]
    lappend runs [pump_fit::prepare_points $corner $dir pump_own "* pump at every N's code and lock point, $temp C"\
                      $entries]
    set started [clock seconds]
    deck::run $dir $runs
    say "picked bands [join $bands {, }] at $temp C and at [join $temps { and }] C, vctrl $low and\
[format %.4f $high] V, and the pump at $temp C ($name, transistors)[expr {[llength $extra] ? " with [join $extra {, }]" : ""}],\
[elapsed $started]"

    set table [file join $dir range_table.json]
    if {[llength $others]} {
        lappend arguments {*}[lmap other $others {string cat --other= $other}]
    }
    lappend lines {*}[split [deck::python measure.drift table --replay $replay --process $process --temp $temp\
        --vdd $vdd {*}$arguments --own [log $dir at_own] --out $table] \n]
    lappend lines {*}[split [deck::python model.tracking range --table $table] \n]

    # Round 2: points about every drifted lock point, first where the own
    # curve puts it and then again about each lock point that those
    # points leave between points more than 25 mV apart
    set sides [dict create]
    foreach line [split [deck::python measure.drift sides --table $table --curve $curve] \n] {
        lassign $line n band other
        dict lappend sides $other {*}[lmap vctrl [lrange $line 3 end] {list $band $vctrl}]
    }
    run_points $corner $dir side $sides "10 mV either side of each drifted lock point as the own curve puts it"
    set curves [curves $corner $dir $temps {at side}]
    set refine [dict create]
    foreach line [split [deck::python model.tracking refine --table $table {*}$curves] \n] {
        lassign $line n band other
        dict lappend refine $other {*}[lmap vctrl [lrange $line 3 end] {list $band $vctrl}]
    }
    if {[dict size $refine]} {
        run_points $corner $dir refine $refine "10 mV either side of the lock points that the first points missed"
        set curves [curves $corner $dir $temps {at side refine}]
    }

    # Round 3: the pump at every drifted lock point
    set pumps [dict create $temp [file join $dir fits pump_own.json]]
    set asked [dict create]
    foreach line [split [deck::python model.tracking locks --table $table --replay $replay {*}$curves] \n] {
        lassign $line other n code vctrl
        dict lappend asked $other [list $n $code $vctrl]
    }
    set runs {}
    dict for {other entries} $asked {
        set run [run_name pump $other]
        set header [temperature_header $corner $dir $run $other]
        lappend runs [pump_fit::prepare_points [dict replace $corner header $header] $dir $run\
                          "* pump at every N's code and drifted lock point, $other C" $entries]
    }
    if {[llength $runs]} {
        set started [clock seconds]
        deck::run $dir $runs
        say "pump at every drifted lock point at [join [dict keys $asked] { and }] C ($name, transistors),\
[elapsed $started]"
    }
    deck::python measure.drift pump --log [log $dir pump_own] --temp $temp --vdd $vdd\
        {*}[concat {*}[lmap n $ns {list --n $n}]] --out [dict get $pumps $temp]
    dict for {other entries} $asked {
        set path [file join $dir fits [run_name pump $other].json]
        deck::python measure.drift pump --log [log $dir [run_name pump $other]] --temp $other --vdd $vdd\
            {*}[concat {*}[lmap entry $entries {list --n [lindex $entry 0]}]] --out $path
        dict set pumps $other $path
    }

    # The loop at every N
    lassign [filter_values $corner] r c1 c2
    set loop [file join $dir drift_loop.json]
    lappend lines {*}[split [deck::python model.tracking drift --table $table --replay $replay {*}$curves\
        {*}[lmap {other path} $pumps {string cat --pump= $other = $path}]\
        --r $r --c1 $c1 --c2 $c2 --r-scale [dict get $corner res_scale] --c-scale [dict get $corner cap_scale]\
        --out $loop] \n]
    return [dict create lines $lines table $table loop $loop]
}
