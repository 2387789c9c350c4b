# ======================================================================
# loop_common.tcl : oscillator fit and loop run parameters
# ======================================================================

# Corner, run folder, supply and corner name into the caller's variables
proc bench_setup {} {
    upvar corner corner dir dir vdd vdd name name
    set corner [deck::corner]
    set dir    [dict get $corner dir]
    set vdd    [dict get $corner vdd]
    set name   [dict get $corner name]
}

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
    set lines [deck::python measure.loopcheck fit --log $dir/osc/osc.log --vdd [dict get $corner vdd] --n 28 27]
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

# The transistor run's deck, with the divider's start state from the
# divider bench
proc lock_body {} {
    return "[deck::body bench/loop_lock.sp]\n[deck::ic_lines bench/div.sp xdiv xcore.xdiv]"
}

# Loop filter capacitors at this corner, from loop_filter's defaults
proc filter_capacitors {corner} {
    set file [open [file join $deck::root spice/loop_filter.sp]]
    set text [read $file]
    close $file
    set found {}
    foreach name {c1val c2val} {
        if {![regexp "\\m$name=(\\S+)" $text -> value]} {
            error "spice/loop_filter.sp gives no default for $name"
        }
        lappend found [expr {[spice_number $value] * [dict get $corner cap_scale]}]
    }
    return $found
}

proc spice_number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkg])?$} $text -> number suffix]} {
        error "not a SPICE number: $text"
    }
    set factor 1.0
    if {$suffix ne ""} {
        set factor [dict get $scale [string tolower $suffix]]
    }
    return [expr {$number * $factor}]
}
