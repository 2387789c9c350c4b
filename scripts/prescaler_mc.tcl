# ======================================================================
# prescaler_mc.tcl : divider bench at 7.7 GHz over mismatch seeds
# ======================================================================
# tclsh scripts/prescaler_mc.tcl ?corner? ?seeds? ?jobs?

source [file join [file dirname [info script]] deck.tcl]

set corner_name [expr {$argc > 0 ? [lindex $argv 0] : "ss"}]
set seeds       [expr {$argc > 1 ? [lindex $argv 1] : 20}]
set jobs        [expr {$argc > 2 ? [lindex $argv 2] : ""}]
set sigma_mv    10
set mismatched  {tspc_div2 quadrature_div2 phase_mux modulus_control s_counter p_counter}

proc say {text} {
    puts "# $text"
    flush stdout
}

# Outside signoff this run has the cores of its affinity mask to itself,
# so the pool takes all of them unless told otherwise.
if {$jobs eq ""} {
    set jobs [deck::cores]
}
proc deck::width {} {
    return $::jobs
}

# ----------------------------------------------------------------------
# Corner header and cell netlist
# ----------------------------------------------------------------------
# The header is written as signoff writes it for a command bench, from
# the corner's row of the locked limits.

set root $deck::root
set dir  [file join $root build prescaler_mc $corner_name]
file delete -force $dir
file mkdir $dir

set row [deck::python measure.corner --limits signoff/pll.limits.toml --corner $corner_name]
set values [dict create {*}$row]
lassign [deck::corner_files $dir $corner_name [dict get $values process] [dict get $values temp] $values] \
    header cells

# ----------------------------------------------------------------------
# One div deck a seed
# ----------------------------------------------------------------------

set circuit [deck::body bench/div.sp]
set names {}
for {set seed 0} {$seed < $seeds} {incr seed} {
    set name [format seed%02d $seed]
    file mkdir [file join $dir $name]
    set netlist [file join $dir $name cells.spice]
    puts [deck::python measure.mismatch --netlist $cells --cells {*}$mismatched\
             --seed $seed --sigma-mv $sigma_mv --out $netlist]
    set corner [dict create header $header netlist $netlist]
    deck::prepare $dir $name [deck::compose $corner "* divider at 7.7 GHz, mismatch seed $seed" $circuit]
    lappend names $name
}

# ----------------------------------------------------------------------
# Pool that keeps going past a failed seed
# ----------------------------------------------------------------------

set started [clock seconds]
set failed [dict create]
dict for {name entry} [deck::pool $dir $names go_on] {
    lassign $entry seconds message
    say "$name ended after $seconds s"
    if {$message ne ""} {
        dict set failed $name "ngspice exited with an error: [string range $message 0 200]"
    }
}
set wall [expr {[clock seconds] - $started}]

# ----------------------------------------------------------------------
# Every modulus judged by the div bench's own check
# ----------------------------------------------------------------------

set ::env(SIGNOFF_VDD) [dict get $values vdd]
set misses 0
set lines {}
foreach name $names {
    set folder [file join $dir $name]
    set n_ok "-"
    set pout "-"
    set reason ""
    if {[dict exists $failed $name]} {
        set reason [dict get $failed $name]
        if {[file exists [file join $folder $name.log]]
            && [catch {deck::check_log [file join $folder $name.log]} message]} {
            set reason $message
        }
    } elseif {[catch {deck::check_log [file join $folder $name.log]} message]} {
        set reason $message
    } else {
        file copy -force [file join $folder $name.log] [file join $folder run.log]
        set ::env(SIGNOFF_DIR) $folder
        if {[catch {deck::python measure.divcheck} output]} {
            set reason [lindex [split $output \n] end]
        } else {
            regexp -line {^n_ok = (\S+)} $output -> n_ok
            regexp -line {^pout_low_min_ps = (\S+)} $output -> pout
            deck::write [file join $folder post.log] "$output\n"
            if {$n_ok ne "13"} {
                set reason "moduli counted right: $n_ok of 13"
            }
        }
    }
    if {$reason ne ""} {
        incr misses
    }
    set status [expr {$reason eq "" ? "ok" : "miss"}]
    lappend lines [format "%s  n_ok = %-3s  pout_low_min_ps = %-8s %s %s" $name $n_ok $pout $status $reason]
}

deck::write [file join $dir results.txt] "[join $lines \n]\n"
foreach line $lines {
    puts $line
}
say "corner $corner_name, sigma $sigma_mv mV for one fin of 20 nm on [join $mismatched {, }]"
say "$seeds seeds, $misses missed, $jobs runs at a time, wall time $wall s"
exit [expr {$misses ? 1 : 0}]
