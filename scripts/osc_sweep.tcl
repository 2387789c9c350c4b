# ======================================================================
# osc_sweep.tcl : oscillator points for the loop fits
# ======================================================================

namespace eval osc_sweep {}

# ----------------------------------------------------------------------
# Control block for one run
# ----------------------------------------------------------------------
# Points go in rising order of band and vctrl, so each run is cut to six
# cycles of the last frequency seen in the band (or the first of the
# band before).  The step is held at 1 ps or 1/70 cycle, whichever is
# shorter, because longer steps abort on the kit's models.
proc osc_sweep::control {vdd points} {
    set text ".control\nset noaskquit\nlet fguess = 1.2e9\nlet fband = 1.2e9\nlet last = -1\n"
    foreach {band vctrl} $points {
        append text "\n* band $band, vctrl $vctrl\n"
        foreach bit {0 1 2} {
            set level [expr {(($band >> $bit) & 1) * $vdd}]
            append text "alter vband$bit dc = $level\n"
        }
        append text "alter vtune dc = $vctrl\n"
        append text "if last = $band\n  let fguess = fnow\nelse\n  let fguess = fband\nend\n"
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
        append text "if last < $band\n  let fband = fnow\nend\nlet last = $band\n"
        append text "echo \"point band=$band vctrl=$vctrl f_hz=\$&fnow ring_ua=\$ring_ua\"\n"
    }
    append text "quit\n.endc\n"
    return $text
}

# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------
# The points are dealt round the runs that the machine can hold at once,
# and measure.sweep gathers every run's lines into one curve file.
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
    set index 0
    foreach pair $pairs {
        lappend share([expr {$index % $count}]) {*}$pair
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
