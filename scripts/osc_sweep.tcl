# ======================================================================
# osc_sweep.tcl : oscillator points for the loop fits
# ======================================================================

namespace eval osc_sweep {}

# ----------------------------------------------------------------------
# Control block for one run
# ----------------------------------------------------------------------
# Points go in rising order of band and vctrl, and each point's run
# lasts six cycles of a guessed frequency, so the guess must not exceed
# the ring's.  Along a band the last point's frequency
# serves, since the points rise in vctrl.  Onto a higher band at the same
# or a higher vctrl, the last frequency times 1.1 a band serves (the bands
# are 1.18 to 1.28 apart).  Otherwise the band's floor, 0.9 GHz times
# 1.25 a band, below every band at 0.15 V at ss with doubled wire loads.
# The step is held at 1 ps or 1/70 cycle, whichever is shorter, because
# longer steps abort on the kit's models.
proc osc_sweep::control {vdd points} {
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
        append text {let tstop = 100e-12 + 6/fguess
let tmax = 1/(70*fguess)
if tmax > 1e-12
  let tmax = 1e-12
end
set tstop = "$&tstop"
set tmax = "$&tmax"
tran 1p $tstop 0 $tmax uic
}
        append text "meas tran tfirst when v(clkout)=[expr {$vdd / 2}] rise=2\n"
        append text "meas tran tlast when v(clkout)=[expr {$vdd / 2}] rise=5\n"
        append text {set tfirst = "$&tfirst"
set tlast = "$&tlast"
meas tran iring avg i(vring) from=$tfirst to=$tlast
let fnow = 3/(tlast - tfirst)
let ring_ua = -1e6*iring
set fnow = "$&fnow"
set ring_ua = "$&ring_ua"
setplot const
destroy all
let fnow = $fnow
}
        append text "echo \"point band=$band vctrl=$vctrl f_hz=\$&fnow ring_ua=\$ring_ua\"\n"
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
