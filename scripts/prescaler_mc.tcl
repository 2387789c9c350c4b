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
set library     {bias_mirror pfd charge_pump loop_filter ring_vco output_buffer
                 tspc_div2 quadrature_div2 phase_mux modulus_control s_counter p_counter}

proc say {text} {
    puts "# $text"
    flush stdout
}

# Outside signoff this run has the cores of its affinity mask to itself,
# so the pool takes all of them unless told otherwise.
if {$jobs eq ""} {
    if {[catch {exec env -u OMP_NUM_THREADS nproc} jobs] || ![string is integer -strict $jobs]} {
        error "nproc did not give the core count: $jobs"
    }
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
set model [file join $::env(PDK_ROOT) asap7 models ngspice 7nm_[string toupper [dict get $values process]].pm]
if {![file readable $model]} {
    error "no model file $model for corner $corner_name"
}
set header "* $corner_name\n.include $model\n.option seed=1 method=trap\n.temp [dict get $values temp]\n"
foreach name {vdd res_scale cap_scale wire_scale} {
    append header ".param $name=[dict get $values $name]\n"
}
deck::write [file join $dir header.spice] $header

set cells ""
foreach cell $library {
    set file [open [file join $root spice $cell.sp]]
    append cells [read $file] \n
    close $file
}
deck::write [file join $dir cells.spice] $cells

# ----------------------------------------------------------------------
# One div deck a seed
# ----------------------------------------------------------------------

set circuit [deck::body bench/div.sp]
set names {}
for {set seed 0} {$seed < $seeds} {incr seed} {
    set name [format seed%02d $seed]
    file mkdir [file join $dir $name]
    set netlist [file join $dir $name cells.spice]
    puts [deck::python measure.mismatch --netlist [file join $dir cells.spice] --cells {*}$mismatched\
             --seed $seed --sigma-mv $sigma_mv --out $netlist]
    set corner [dict create header [file join $dir header.spice] netlist $netlist]
    deck::prepare $dir $name [deck::compose $corner "* divider at 7.7 GHz, mismatch seed $seed" $circuit]
    lappend names $name
}

# ----------------------------------------------------------------------
# Pool that keeps going past a failed seed
# ----------------------------------------------------------------------

set started [clock seconds]
set queue $names
set active [dict create]
set failed [dict create]
while {[llength $queue] || [dict size $active]} {
    while {[llength $queue] && [dict size $active] < $jobs} {
        set name [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set pipe [lindex [deck::start $dir [list $name]] 0]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list deck::drain $pipe $name]
        dict set active $name [clock seconds]
    }
    vwait deck::ended
    foreach {name message} $deck::ended {
        say "$name ended after [expr {[clock seconds] - [dict get $active $name]}] s"
        dict unset active $name
        if {$message ne ""} {
            dict set failed $name "ngspice exited with an error: [string range $message 0 200]"
        }
    }
    set deck::ended {}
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
