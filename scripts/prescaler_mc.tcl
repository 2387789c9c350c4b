# ======================================================================
# prescaler_mc.tcl : divider bench at 7.7 GHz over mismatch seeds
# ======================================================================
# tclsh scripts/prescaler_mc.tcl ?corner? ?seeds? ?jobs? ?wire_scale? ?slow_sigmas?

source [file join [file dirname [info script]] deck.tcl]

set corner_name [expr {$argc > 0 ? [lindex $argv 0] : "ss"}]
set seeds       [expr {$argc > 1 ? [lindex $argv 1] : 20}]
set jobs        [expr {$argc > 2 ? [lindex $argv 2] : ""}]
set wire_scale  [expr {$argc > 3 ? [lindex $argv 3] : ""}]
set slow_sigmas [expr {$argc > 4 ? [lindex $argv 4] : 0}]
set sigma_mv    10
set mismatched  {tspc_div2 quadrature_div2 phase_mux modulus_control s_counter p_counter}

# Devices that assert the new select when a pointer bit falls (ib to qb,
# qb to i): the true-sense output stages and the decode pull-ups of i and
# qb.  A slow shift moves their thresholds on top of the seed's draw.
set falling_path {Nn2d Nn2e Nn3d Nn3e Npia Npib Npka Npkb}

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
set run_name $corner_name
if {$wire_scale ne ""} {
    append run_name _wire_scale_$wire_scale
}
if {$slow_sigmas != 0} {
    append run_name _slow_$slow_sigmas
}
set dir  [file join $root build prescaler_mc $run_name]
file delete -force $dir
file mkdir $dir

set row [deck::python measure.corner --limits signoff/pll.limits.toml --corner $corner_name]
set values [dict create {*}$row]
if {$wire_scale ne ""} {
    dict set values wire_scale $wire_scale
}
lassign [deck::corner_files $dir $corner_name [dict get $values process] [dict get $values temp] $values] \
    header cells

# ----------------------------------------------------------------------
# Slow shift on the falling-bit path
# ----------------------------------------------------------------------
# A negative delvtrand slows both device types in this kit's models.

proc slow_shift {netlist devices sigmas} {
    set file [open $netlist]
    set lines [split [read $file] \n]
    close $file
    set cell ""
    set found {}
    set kept {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set cell [string tolower $name]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set cell ""
        } elseif {$cell eq "phase_mux" && [regexp {^(\S+)\s} $line -> device] && $device in $devices} {
            if {![regexp {nfin=(\d+)} $line -> fins] || ![regexp {\sl=(\d+)n} $line -> length]
                    || ![regexp {delvtrand=(\S+)} $line -> draw]} {
                error "cannot read the size or draw of $device: $line"
            }
            set sigma [expr {$::sigma_mv * 1e-3 / sqrt($fins * $length / 20.0)}]
            set shifted [expr {$draw - $sigmas * $sigma}]
            set line [string map [list "delvtrand=$draw" [format "delvtrand=%.6e" $shifted]] $line]
            lappend found $device
        }
        lappend kept $line
    }
    if {[llength $found] != [llength $devices]} {
        error "phase_mux holds [llength $found] of the [llength $devices] falling-path devices"
    }
    deck::write $netlist [join $kept \n]
}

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
    if {$slow_sigmas != 0} {
        slow_shift $netlist $falling_path $slow_sigmas
    }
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
    set margin "-"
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
            regexp -line {^switch_margin_ps = (\S+)} $output -> margin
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
    lappend lines [format "%s  n_ok = %-3s  pout_low_min_ps = %-8s switch_margin_ps = %-8s %s %s" \
                       $name $n_ok $pout $margin $status $reason]
}

deck::write [file join $dir results.txt] "[join $lines \n]\n"
foreach line $lines {
    puts $line
}
say "corner $run_name, sigma $sigma_mv mV for one fin of 20 nm on [join $mismatched {, }]"
if {$slow_sigmas != 0} {
    say "falling-bit path ([join $falling_path {, }]) shifted $slow_sigmas sigma slow"
}
say "$seeds seeds, $misses missed, $jobs runs at a time, wall time $wall s"
exit [expr {$misses ? 1 : 0}]
