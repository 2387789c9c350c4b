# ======================================================================
# pump_mc.tcl : static phase error over 20 mismatch seeds
# ======================================================================

source [file join [file dirname [info script]] deck.tcl]

set seeds      20
set sigma_mv   10
set mismatched {pfd charge_pump bias_mirror}

proc say {text} {
    puts "# $text"
    flush stdout
}

proc fail {text} {
    puts stderr "pump_mc: $text"
    exit 1
}

if {[catch {deck::corner} corner]} {
    fail $corner
}
set dir  [dict get $corner dir]
set name [dict get $corner name]

# ----------------------------------------------------------------------
# One deck a seed
# ----------------------------------------------------------------------

set circuit [deck::body bench/pump_mc.sp]
if {[catch {deck::python measure.seeds --netlist [dict get $corner netlist] --cells {*}$mismatched\
                --seeds $seeds --sigma-mv $sigma_mv --out-dir $dir} message]} {
    fail $message
}
puts $message
set names {}
for {set seed 0} {$seed < $seeds} {incr seed} {
    set run [format seed%02d $seed]
    set seeded [dict replace $corner netlist [file join $dir $run cells.spice]]
    deck::prepare $dir $run [deck::compose $seeded "* pump_mc, seed $seed" $circuit]
    lappend names $run
}

# ----------------------------------------------------------------------
# Runs and figures
# ----------------------------------------------------------------------

# An aborted seed fails the bench with the reason from its own log.
set started [clock seconds]
if {[catch {deck::run $dir $names} message]} {
    foreach run $names {
        set log [file join $dir $run $run.log]
        if {[file exists $log] && [catch {deck::check_log $log} reason]} {
            append message "\n$reason"
        }
    }
    fail $message
}
say "$seeds runs ($name, transistors: PFD, pump at code 0, bias mirror), [expr {[clock seconds] - $started}] s"
say "mismatch: sigma $sigma_mv mV for one fin of 20 nm over sqrt(fins x l / 20 nm) on [join $mismatched {, }]"
say "spe = -Q / Icp: net charge of one aligned edge pair over the seed's own dn current"

set folders {}
foreach run $names {
    lappend folders [file join $dir $run]
}
if {[catch {deck::python measure.pump_mc {*}$folders} output]} {
    fail $output
}
puts $output
