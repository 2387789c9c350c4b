# ======================================================================
# pump_fit.tcl : pump and hold fits at one corner
# ======================================================================

source [file join [file dirname [info script]] deck.tcl]

namespace eval pump_fit {
    # figures of the latest fits, name to value, for a bench to print
    variable figures [dict create]
    # the log lines of the latest fit, as printed
    variable printed {}
}

proc pump_fit::report {lines} {
    variable figures
    variable printed
    set printed {}
    foreach line [split $lines \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
            lappend printed "# $name $value"
        } elseif {[string match "# *" $line]} {
            lappend printed $line
        }
    }
    foreach line $printed {
        puts $line
    }
    flush stdout
}

# ----------------------------------------------------------------------
# Pump currents, noise and PFD on-time
# ----------------------------------------------------------------------

proc pump_fit::currents {corner dir code vctrl} {
    deck::run $dir [prepare_currents $corner $dir $code $vctrl]
    return [read_currents $dir $code]
}

# The fit's deck alone, for a bench that runs it beside others; returns
# the run's name.
proc pump_fit::prepare_currents {corner dir code vctrl} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "pump code must be 0 to 15, not '$code'"
    }
    if {![string is double -strict $vctrl] || $vctrl <= 0 || $vctrl >= [dict get $corner vdd]} {
        error "vctrl must lie between 0 and the supply, not '$vctrl'"
    }
    set params [dict create vlock $vctrl]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set params icp$bit [expr {($code >> $bit) & 1}]
    }
    set title "* pump fit at code $code, vctrl = $vctrl V"
    deck::prepare $dir pump_fit [deck::compose $corner $title [deck::body bench/pump_fit.sp] $params]
    return pump_fit
}

proc pump_fit::read_currents {dir code} {
    set out [file join $dir fits pump.json]
    report [deck::python measure.pumpfit currents --log $dir/pump_fit/pump_fit.log \
        --noise $dir/pump_fit/pump_noise.txt --parts $dir/pump_fit/pump_noise_parts.raw \
        --pfd $dir/pump_fit/pfd_wave.txt \
        --code $code --out $out]
    return $out
}

# ----------------------------------------------------------------------
# Hold follower preset steps
# ----------------------------------------------------------------------

proc pump_fit::hold_steps {corner dir} {
    set title "* hold steps from a cold start, preset 3 to 7 and 3 to 0"
    deck::prepare $dir hold_steps [deck::compose $corner $title [deck::body bench/hold_steps.sp]]
    deck::run $dir hold_steps

    set out [file join $dir fits hold.json]
    report [deck::python measure.pumpfit hold --wave $dir/hold_steps/hold_wave.txt \
        --vdd [dict get $corner vdd] --corner [dict get $corner name] --out $out]
    return $out
}

# ----------------------------------------------------------------------
# Static pump currents at many codes and control voltages
# ----------------------------------------------------------------------
# The circuit of bench/pump_fit.sp with a control block of its own: for
# each entry {tag code vctrl} the static pump runs up alone and then dn
# alone, and one line echoes both currents with the code inputs and vctrl
# as the simulator held them.  No noise or PFD run is made.
proc pump_fit::points_control {vdd entries} {
    set text ".control\nset noaskquit\noption numdgt=6\noption noopiter\n"
    foreach entry $entries {
        lassign $entry tag code vctrl
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "pump code must be 0 to 15, not '$code'"
        }
        if {![string is double -strict $vctrl] || $vctrl <= 0 || $vctrl >= $vdd} {
            error "vctrl must lie between 0 and the supply, not '$vctrl'"
        }
        append text "\n* N = $tag, code $code, vctrl $vctrl\n"
        for {set bit 0} {$bit < 4} {incr bit} {
            append text "alter vicp$bit dc = [expr {(($code >> $bit) & 1) * $vdd}]\n"
        }
        append text "alter vlock dc = $vctrl\n"
        append text "alter vup dc = $vdd\nalter vupb dc = 0\nalter vdn dc = 0\nalter vdnb dc = $vdd\nop\n"
        append text "let up_current = -i(vsense)\nlet read_lock = v(lock)\n"
        for {set bit 0} {$bit < 4} {incr bit} {
            append text "let read_icp$bit = v(icp$bit)\n"
        }
        append text "set up_current = \"\$&up_current\"\nset read_lock = \"\$&read_lock\"\n"
        for {set bit 0} {$bit < 4} {incr bit} {
            append text "set read_icp$bit = \"\$&read_icp$bit\"\n"
        }
        append text "alter vup dc = 0\nalter vupb dc = $vdd\nalter vdn dc = $vdd\nalter vdnb dc = 0\nop\n"
        append text "let dn_current = i(vsense)\n"
        append text "echo \"pump_point n=$tag code=$code vctrl=$vctrl read_vctrl=\$read_lock\
icp0=\$read_icp0 icp1=\$read_icp1 icp2=\$read_icp2 icp3=\$read_icp3 i_up=\$up_current i_dn=\$&dn_current\"\n"
    }
    append text "quit\n.endc\n"
    return $text
}

# The deck alone, as run NAME in dir; returns the run's name.
proc pump_fit::prepare_points {corner dir name title entries} {
    set body "[deck::circuit bench/pump_fit.sp]\n[points_control [dict get $corner vdd] $entries]"
    deck::prepare $dir $name [deck::compose $corner $title $body]
    return $name
}
