# ======================================================================
# loop_gain_temps.tcl : loop gain over temperature after one calibration
# ======================================================================
# The die is calibrated at the corner's own temperature, and the codes
# are held while it is taken to each of -40, 25 and 125 C.  The ring's
# gain at each drifted lock point and the pump at its code there come
# from transistor runs, built as the range bench builds its drifted loop
# (drift_loop::build).  make loop-gain CORNER=... writes the record to
# doc/loop_gain/CORNER.rst; no row reads it.

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] loop_common.tcl]
source [file join [file dirname [info script]] osc_sweep.tcl]
source [file join [file dirname [info script]] pump_fit.tcl]
source [file join [file dirname [info script]] drift_loop.tcl]

bench_setup
set own [dict get $corner temp]
drift_loop::check_corner $corner
set others [lmap temp {-40 25 125} {expr {$temp == $own ? [continue] : $temp}}]

lassign [calibrated_curve $corner $dir] curve hold replay
set drift [drift_loop::build $corner $dir $curve $replay {} $others]
foreach line [dict get $drift lines] {
    say [regsub {^# } $line {}]
}

set rows {}
set largest 0
set outside 0
foreach line [split [deck::python model.tracking gains --loop [dict get $drift loop] --n 16 --n 22 --n 28] \n] {
    if {[lindex $line 2] eq "outside"} {
        lappend rows "   * - [lindex $line 0]" "     - [lindex $line 1]" "     - outside the window" "     -" "     -"\
            "     -" "     -"
        set outside 1
        continue
    }
    lassign $line n temp band code icp kvco gain change
    set largest [expr {max($largest, abs($change))}]
    lappend rows "   * - $n" "     - $temp" "     - $band / $code" "     - $icp" "     - $kvco" "     - $gain"\
        "     - $change"
}
write_record loop_gain scripts/loop_gain_temps.tcl "make loop-gain CORNER=$name" $name [list \
    "" "Calibrated at $own C and taken to [join $others { and }] C with its band, preset and pump code held\
(pump and ring on transistors at each temperature, loop gain from the model)." "" \
    ".. list-table::" "   :header-rows: 1" "" \
    "   * - N" "     - Temperature (C)" "     - Band / pump code" "     - Icp (uA)" "     - Kvco (GHz/V)"\
    "     - Icp x Kvco / N (uA GHz/V)" "     - Change from $own C (%)" \
    {*}$rows]
# An N whose drifted target leaves the window has no loop gain there,
# so the largest change is unknown rather than the largest of the rest.
puts "gain_change_max_pct = [if {$outside} {string cat nan} else {format %.1f $largest}]"
