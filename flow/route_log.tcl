# ======================================================================
# route_log.tcl : detailed router's passes from its log
# ======================================================================

# Pass number and violation count of each pass, as {pass count} pairs.
# The router prints a start line for each pass and a count at its end.
# A count with no pass before it, a pass with no count, or passes out
# of order (a second router run in one log) raise an error, so that a
# log that was not understood gives no figure.
proc route_passes {text} {
    set passes {}
    set pass {}
    foreach line [split $text \n] {
        if {[regexp {Start (\d+)(?:st|nd|rd|th) [a-z ]+ iteration\.} $line -> number]} {
            if {$pass ne ""} {
                error "pass $pass of the router gives no violation count"
            }
            set expected [llength $passes]
            if {$number != $expected && $expected == 0} {
                error "the router's log starts at pass $number"
            } elseif {$number != $expected} {
                error "the router's pass $number follows its pass [expr {$expected - 1}]"
            }
            set pass $number
        } elseif {[regexp {Number of violations = (\d+)\.} $line -> count]} {
            if {$pass eq ""} {
                error "a violation count ($count) follows no pass of the router"
            }
            lappend passes [list $pass $count]
            set pass {}
        }
    }
    if {$pass ne ""} {
        error "pass $pass of the router gives no violation count"
    }
    if {$passes eq ""} {
        error "the router's log numbers no pass"
    }
    return $passes
}

# First pass that ends with no violation, or "" if none does
proc zero_pass {passes} {
    foreach entry $passes {
        lassign $entry pass count
        if {$count == 0} {
            return $pass
        }
    }
    return ""
}
