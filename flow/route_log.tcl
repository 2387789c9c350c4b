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

# ----------------------------------------------------------------------
# Global route that ends congested
# ----------------------------------------------------------------------
# The stock flow stops in its global routing step when the router
# cannot clear its overflow (GRT-0116), and leaves no detailed route.

proc global_route_congested {log_text} {
    return [regexp -line {^\[ERROR GRT-0116\]} $log_text]
}

# Congested cells in the router's report, and the total overflow of its
# final table in the log, as {cells overflow}.  An empty report or a log
# without the table raises an error.
proc congestion_counts {report_text log_text} {
    set cells [regexp -all -line {^violation type: (Horizontal|Vertical) congestion$} $report_text]
    if {$cells == 0} {
        error "the global router's congestion report lists no congested cell"
    }
    set totals [regexp -all -inline -line {^Total\s+\d+\s+\d+\s+[0-9.]+%\s+\d+ / +\d+ / +(\d+)\s*$} $log_text]
    if {$totals eq ""} {
        error "the global routing log gives no total overflow"
    }
    set overflow [lindex $totals end]
    if {$overflow == 0} {
        error "the global routing log gives no overflow, yet the router stopped congested"
    }
    return [list $cells $overflow]
}
