# ======================================================================
# loop_common.tcl : oscillator fit and loop run parameters
# ======================================================================

proc say {text} {
    puts "# $text"
    flush stdout
}

proc elapsed {started} {
    return "[expr {[clock seconds] - $started}] s"
}

proc bits {value count} {
    set result {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

proc set_bits {params prefix value count} {
    foreach bit [bits $value $count] index [lrange {0 1 2 3} 0 [expr {$count - 1}]] {
        dict set params $prefix$index $bit
    }
    return $params
}

# ----------------------------------------------------------------------
# Oscillator bench and calibration replay
# ----------------------------------------------------------------------
proc oscillator_fit {corner} {
    set dir [dict get $corner dir]
    set started [clock seconds]
    deck::prepare $dir osc [deck::compose $corner "* oscillator bench for the loop fit" [deck::body bench/osc.sp]]
    deck::run $dir osc
    set lines [deck::python model.loopcheck fit --log $dir/osc/osc.log --vdd [dict get $corner vdd] --n 28 27]
    deck::write $dir/fit.txt "$lines\n"
    set fit [deck::read_values $dir/fit.txt]
    say "oscillator bench ([dict get $corner name], transistors) took [elapsed $started]"
    foreach n {28 27} {
        say "calibration replay, N = $n: band [dict get $fit band_$n], pump code\
[dict get $fit icp_code_$n], lock at vctrl = [dict get $fit vlock_$n] V,\
gain at mid window [format %.3g [dict get $fit gain_$n]] Hz/V"
    }
    return $fit
}

# Codes of a transistor run at N = 4P + S, from the calibration replay
proc lock_params {fit n p s} {
    set params [set_bits {} band [dict get $fit band_$n] 3]
    set params [set_bits $params icp [dict get $fit icp_code_$n] 4]
    set params [set_bits $params p $p 3]
    set params [set_bits $params s $s 2]
    dict set params vlock [dict get $fit vlock_$n]
    return $params
}
