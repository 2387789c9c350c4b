# ======================================================================
# pump_fit.tcl : pump and hold fits at one corner
# ======================================================================

source [file join [file dirname [info script]] deck.tcl]

namespace eval pump_fit {
    # figures of the latest fits, name to value, for a bench to print
    variable figures [dict create]
}

proc pump_fit::report {lines} {
    variable figures
    foreach line [split $lines \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
            puts "# $name $value"
        } elseif {[string match "# *" $line]} {
            puts $line
        }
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
