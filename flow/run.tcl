# ======================================================================
# run.tcl : controller through the stock flow, slack and route check
# ======================================================================

set root   [file normalize [file join [file dirname [info script]] ..]]
set design pll_controller
source [file join $root flow route_log.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Error lines of a log, else its tail, for the bench's message
proc tool_errors {path} {
    if {![file readable $path]} {
        return "no log at $path"
    }
    set lines [split [read_text $path] \n]
    set errors [lsearch -all -inline -regexp $lines {^\[ERROR|^Error|^ERROR}]
    if {$errors eq ""} {
        set errors [lrange $lines end-10 end]
    }
    return [join [lrange $errors end-5 end] \n]
}

# ----------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------
# With --read, the reports of an earlier run are judged again and the
# flow is not run.
set run_flow 1
if {[lindex $argv 0] eq "--read"} {
    set run_flow 0
    set argv [lrange $argv 1 end]
}
if {[llength $argv] == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
    set work [file join $::env(SIGNOFF_DIR) orfs]
} else {
    puts stderr "usage: tclsh flow/run.tcl \[--read\] WORK_DIR"
    exit 2
}
set results [file join $work results asap7 $design base]
set reports [file join $work reports asap7 $design base]
set logs    [file join $work logs asap7 $design base]
set log     [file join $work flow.log]
set grt_log [file join $logs 5_1_grt.log]

# ----------------------------------------------------------------------
# Stock flow, synthesis to final report
# ----------------------------------------------------------------------
# The flow's lvs step fails as installed, so it is not run.  Two threads
# leave the other cores to the benches beside the flow.
if {$run_flow} {
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        fail "FLOW_HOME does not name the OpenROAD flow"
    }
    file delete -force $work
    file mkdir $work
    set ::env(TMPDIR) /tmp
    set started [clock seconds]
    set stopped [catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
            PROJECT_ROOT=$root WORK_HOME=$work NUM_CORES=2 >& $log}]
    puts "flow wall time [expr {[clock seconds] - $started}] s on two threads"
    if {$stopped && !([file readable $grt_log] && [global_route_congested [read_text $grt_log]])} {
        fail "the flow stopped early:\n[tool_errors $log]"
    }
}

# ----------------------------------------------------------------------
# Global route that ends congested
# ----------------------------------------------------------------------
# A design that the global router cannot route stops the flow there.
# Its congested cells stand as the route's violations, and no slack or
# settling pass is given, so those rows fail for want of a value.
if {[file readable $grt_log] && [global_route_congested [read_text $grt_log]]} {
    set congestion [file join $reports congestion.rpt]
    if {![file readable $congestion]} {
        fail "the global router stopped congested and left no report at $congestion"
    }
    if {[catch {congestion_counts [read_text $congestion] [read_text $grt_log]} counts]} {
        fail $counts
    }
    lassign $counts cells overflow
    puts "global route ended congested: $cells congested cells in its report, total overflow $overflow"
    puts "route_violations = $cells"
    puts "# no setup_slack_ns, hold_slack_ns or route_zero_pass: the flow stopped in global routing"
    exit 0
}

foreach name {6_final.odb 6_final.gds 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "the flow left no $name:\n[tool_errors $log]"
    }
}

# ----------------------------------------------------------------------
# Slack at the slow and fast corners
# ----------------------------------------------------------------------
set slack [file join $reports 6_slack.rpt]
if {![file readable $slack]} {
    fail "no slack report at $slack"
}
set text [read_text $slack]
set setup {}
set hold  {}
set number {-?[0-9]+\.?[0-9]*}
foreach corner {slow fast} {
    if {![regexp -line "^corner $corner setup_ns ($number) hold_ns ($number)\$" $text -> max min]} {
        fail "no slack of the $corner corner in $slack"
    }
    lappend setup $max
    lappend hold  $min
    puts "$corner corner: setup slack $max ns, hold slack $min ns"
}
if {![regexp -line "^count_crossing endpoints (\\d+) setup_ns (\\S+)\$" $text -> endpoints crossing]} {
    fail "no count crossing in $slack"
}
if {$endpoints == 0 || ![regexp "^$number\$" $crossing]} {
    fail "the monitor's count crossing from clk_div is not timed ($endpoints endpoints, slack $crossing)"
}
puts "count crossing: $endpoints endpoints timed from clk_div, worst slack $crossing ns"
if {![regexp -line {^cells (\d+) area_um2 (\S+)$} $text -> cells area]} {
    fail "no cell count in $slack"
}
puts "controller: $cells cells, $area um2 of cells"

# ----------------------------------------------------------------------
# Detailed router's violations
# ----------------------------------------------------------------------
# The router writes its report even when it is clean, and its log
# gives the count of each pass, so the two must agree.
set drc [file join $reports 5_route_drc.rpt]
if {![file readable $drc]} {
    fail "the detailed router left no report at $drc"
}
set violations [regexp -all -line {^\s*violation type:} [read_text $drc]]

set route_log [file join $logs 5_2_route.log]
if {![file readable $route_log]} {
    fail "no detailed routing log at $route_log"
}
set route_text [read_text $route_log]
set counts [regexp -all -inline -line {Number of violations = (\d+)} $route_text]
if {$counts eq ""} {
    fail "the detailed routing log gives no violation count"
}
if {[lindex $counts end] != $violations} {
    fail "the router's report lists $violations violations, its log [lindex $counts end]"
}

# Pass at which the route is first clean
set zero ""
if {[catch {route_passes $route_text} passes]} {
    set why $passes
} else {
    puts "violations after each router pass: [join [lmap entry $passes {lindex $entry 1}] {, }]"
    set zero [zero_pass $passes]
    set why "the violations never reach zero in [llength $passes] passes"
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
puts "route_violations = $violations"
if {$zero ne ""} {
    puts "route_zero_pass = $zero"
} else {
    puts "# no route_zero_pass: $why"
}
