# ======================================================================
# osc_sweep.tcl : oscillator points for the loop fits
# ======================================================================

namespace eval osc_sweep {
    # clkout's edge window, as bench/osc.sp sets it (skip, last, after)
    namespace eval window {
        variable first 2
        variable last  5
        variable after 200p
    }
}

# ----------------------------------------------------------------------
# Control block for one run
# ----------------------------------------------------------------------
# Points go in rising order of band and vctrl.  Each point's run reads
# the edge window of bench/osc.sp: rising edges 2 to 5 of clkout counted
# from 200 ps, after enable has released the ring at 100 to 115 ps,
# because clkout crosses mid supply while the deck powers up
# (doc/notes/osc-start-drift.md); tests/test_sweep.py holds the two
# decks to one window and one circuit.  The run lasts 200 ps and six
# cycles of a guessed frequency, a cycle more than the fifth edge needs,
# so the guess must not exceed the ring's.  Along a band the last point's frequency
# serves, since the points rise in vctrl.  Onto a higher band at the same
# or a higher vctrl, the last frequency times 1.1 a band serves (the bands
# are 1.18 to 1.28 apart).  Otherwise the band's floor, 0.9 GHz times
# 1.25 a band, below every band at 0.15 V at ss with doubled wire loads.
# The step is held at 1 ps or 1/70 cycle, whichever is shorter, because
# longer steps abort on the kit's models.  With readback set, each point
# also echoes the band inputs and vctrl as the simulator held them over
# the edge window.
proc osc_sweep::control {vdd points {readback 0}} {
    set text ".control\nset noaskquit\nlet fnow = 0\n"
    set last {}
    foreach {band vctrl} $points {
        append text "\n* band $band, vctrl $vctrl\n"
        foreach bit {0 1 2} {
            set level [expr {(($band >> $bit) & 1) * $vdd}]
            append text "alter vband$bit dc = $level\n"
        }
        append text "alter vtune dc = $vctrl\n"
        if {[llength $last] && [lindex $last 0] == $band} {
            append text "let fguess = fnow\n"
        } elseif {[llength $last] && [lindex $last 0] < $band && [lindex $last 1] <= $vctrl} {
            append text "let fguess = fnow * [format %.6g [expr {1.1 ** ($band - [lindex $last 0])}]]\n"
        } else {
            append text "let fguess = [format %.6g [expr {0.9e9 * 1.25 ** $band}]]\n"
        }
        set last [list $band $vctrl]
        append text {let tstop = 200e-12 + 6/fguess
let tmax = 1/(70*fguess)
if tmax > 1e-12
  let tmax = 1e-12
end
set tstop = "$&tstop"
set tmax = "$&tmax"
tran 1p $tstop 0 $tmax uic
}
        append text "meas tran tfirst when v(clkout)=[expr {$vdd / 2}] rise=$window::first td=$window::after\n"
        append text "meas tran tlast when v(clkout)=[expr {$vdd / 2}] rise=$window::last td=$window::after\n"
        append text {set tfirst = "$&tfirst"
set tlast = "$&tlast"
meas tran iring avg i(vring) from=$tfirst to=$tlast
}
        if {$readback} {
            foreach signal {band0 band1 band2 vctrl} {
                append text "meas tran read_$signal avg v($signal) from=\$tfirst to=\$tlast\n"
            }
            foreach signal {band0 band1 band2 vctrl} {
                append text "set read_$signal = \"\$&read_$signal\"\n"
            }
        }
        append text "let fnow = [expr {$window::last - $window::first}]/(tlast - tfirst)\n"
        append text {let ring_ua = -1e6*iring
set fnow = "$&fnow"
set ring_ua = "$&ring_ua"
setplot const
destroy all
let fnow = $fnow
}
        append text "echo \"point band=$band vctrl=$vctrl f_hz=\$&fnow ring_ua=\$ring_ua\"\n"
        if {$readback} {
            append text {echo "readback band0=$read_band0 band1=$read_band1 band2=$read_band2 vctrl=$read_vctrl"}
            append text "\n"
        }
    }
    append text "quit\n.endc\n"
    return $text
}

# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------
# The points, in band and vctrl order, are cut into one run of
# neighbours for each run the machine can hold at once, so that each run
# changes band as seldom as it can, and measure.sweep gathers every run's
# lines into one curve file.
proc osc_sweep::run {corner dir name points} {
    set vdd [dict get $corner vdd]
    set pairs {}
    foreach {band vctrl} $points {
        lappend pairs [list $band [format %.4f $vctrl]]
    }
    set pairs [lsort -integer -index 0 [lsort -real -index 1 [lsort -unique $pairs]]]
    set count [expr {min([deck::width], [llength $pairs])}]
    for {set index 0} {$index < $count} {incr index} {
        set share($index) {}
    }
    set total [llength $pairs]
    set index 0
    foreach pair $pairs {
        lappend share([expr {$index * $count / $total}]) {*}$pair
        incr index
    }

    set circuit [deck::circuit bench/osc_sweep.sp]
    set runs {}
    for {set index 0} {$index < $count} {incr index} {
        set run ${name}_$index
        set body "$circuit\n[control $vdd $share($index)]"
        deck::prepare $dir $run [deck::compose $corner "* oscillator sweep $name, part $index" $body]
        lappend runs $run
    }
    deck::run $dir $runs

    file mkdir [file join $dir fits]
    set output [file join $dir fits ${name}_curve.json]
    set logs [lmap run $runs {file join $dir $run $run.log}]
    deck::python measure.sweep --vdd $vdd --corner [dict get $corner name] \
        --expect [expr {[llength $pairs]}] --out $output {*}$logs
    return $output
}
