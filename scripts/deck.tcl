# ======================================================================
# deck.tcl : deck assembly and ngspice run control
# ======================================================================

namespace eval deck {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable levels {spice/prescaler.sp spice/divider.sp spice/synth_core.sp}
    # runs of the pool that have ended, name and error message
    variable ended {}
}

# ----------------------------------------------------------------------
# Corner from the sign-off environment
# ----------------------------------------------------------------------

proc deck::corner {} {
    set corner [dict create]
    foreach {key variable} {
        name SIGNOFF_CORNER  dir SIGNOFF_DIR  header SIGNOFF_HEADER
        netlist SIGNOFF_NETLIST  vdd SIGNOFF_VDD  temp SIGNOFF_TEMP
        res_scale SIGNOFF_RES_SCALE  cap_scale SIGNOFF_CAP_SCALE
        wire_scale SIGNOFF_WIRE_SCALE
    } {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "$variable is not set: run this bench through signoff"
        }
        dict set corner $key $::env($variable)
    }
    foreach key {header netlist} {
        if {![file readable [dict get $corner $key]]} {
            error "cannot read [dict get $corner $key]"
        }
    }
    return $corner
}

# ----------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------

# A bench deck without its title, its own copies of the leaf cells and
# the levels, which compose adds once from the project.  Other includes
# keep their files, by absolute path.
proc deck::body {path} {
    variable root
    set file [open [file join $root $path]]
    set lines [split [read $file] \n]
    close $file
    set folder [file dirname [file join $root $path]]
    set kept {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.inc\w*\s+["']?([^"'\s]+)} $line -> name]} {
            set name [file normalize [file join $folder $name]]
            if {[file tail [file dirname $name]] ne "spice"} {
                lappend kept ".include \"$name\""
            }
            continue
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# A bench deck's circuit alone, for a run with a control block of its own
proc deck::circuit {path} {
    set body [body $path]
    set start [string first "\n.control" "\n$body"]
    if {$start < 0} {
        return $body
    }
    set stop [string first "\n.endc" "\n$body"]
    if {$stop < $start} {
        error "$path opens a .control block that it never closes"
    }
    return "[string range $body 0 [expr {$start - 1}]][string range $body [expr {$stop + 5}] end]"
}

# The .ic lines of a bench deck, with continuations joined, for an
# instance path other than the bench's own.
proc deck::ic_lines {path from to} {
    variable root
    set file [open [file join $root $path]]
    set text [string map [list "\n+" " "] [read $file]]
    close $file
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.ic\s} $line]} {
            lappend lines [string map [list "v($from." "v($to."] $line]
        }
    }
    if {![llength $lines]} {
        error "$path holds no .ic line"
    }
    return [join $lines \n]
}

proc deck::compose {corner title body {params {}}} {
    variable root
    variable levels
    set text "$title\n"
    append text ".include \"[dict get $corner header]\"\n"
    append text ".include \"[dict get $corner netlist]\"\n"
    foreach level $levels {
        if {[file exists [file join $root $level]]} {
            append text ".include \"[file join $root $level]\"\n"
        }
    }
    dict for {name value} $params {
        append text ".param $name=$value\n"
    }

    # A param is set once, in the header or here, because ngspice can lose
    # one that a deck defines twice.
    set owned [concat {vdd res_scale cap_scale wire_scale} [dict keys $params]]
    foreach line [split $body \n] {
        if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} {
            set kept {}
            while {[regexp {^\s*(\w+)\s*=\s*(\{[^\}]*\}|'[^']*'|[^\s\{']+)(.*)$} $rest -> name value rest]} {
                if {$name ni $owned} {
                    lappend kept "$name=$value"
                }
            }
            if {[string trim $rest] ne ""} {
                error "cannot read the .param line '[string trim $line]'"
            }
            if {[llength $kept]} {
                append text ".param [join $kept]\n"
            }
        } else {
            append text "$line\n"
        }
    }
    append text ".end\n"
    return $text
}

proc deck::write {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# Each deck runs in a folder of its own, so that its waveform files are
# its own.
proc deck::prepare {dir name text} {
    file mkdir [file join $dir $name]
    write [file join $dir $name $name.sp] $text
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        write [file join $dir $name .spiceinit] \
            "osdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n"
    }
    return [file join $dir $name]
}

# ----------------------------------------------------------------------
# Corner files outside signoff
# ----------------------------------------------------------------------
# A run outside signoff (cross corners, mismatch seeds) writes its own
# header and cells netlist in the form signoff writes them for a command
# bench.

proc deck::library_cells {} {
    variable root
    set file [open [file join $root signoff/pll.toml]]
    set text [read $file]
    close $file
    if {![regexp {\[library\]\s*\ncells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "signoff/pll.toml has no \[library\] cells list"
    }
    return [regexp -all -inline {\w+} $list]
}

# Written only when changed, because another run on another core may be
# reading the file.
proc deck::write_if_changed {path text} {
    if {[file exists $path]} {
        set file [open $path]
        set old [read $file]
        close $file
        if {$old eq $text} {
            return
        }
    }
    write $path $text
}

# Header and cells netlist in FOLDER for a corner of process, temp and
# the parameters vdd, res_scale, cap_scale and wire_scale; returns their
# paths.
proc deck::corner_files {folder name process temp params} {
    variable root
    file mkdir $folder
    set model [file join $::env(PDK_ROOT) asap7 models ngspice 7nm_[string toupper $process].pm]
    if {![file readable $model]} {
        error "cannot read the model file $model"
    }
    set lines [list "* $name" ".include $model" ".option seed=1 method=trap" ".temp $temp"]
    foreach key {vdd res_scale cap_scale wire_scale} {
        if {![dict exists $params $key]} {
            error "corner $name gives no $key"
        }
        lappend lines ".param $key=[dict get $params $key]"
    }
    set header [file join $folder header.spice]
    write_if_changed $header "[join $lines \n]\n"

    set text "* cells at corner $name\n"
    foreach cell [library_cells] {
        set file [open [file join $root spice $cell.sp]]
        append text [read $file] \n
        close $file
    }
    set netlist [file join $folder cells.spice]
    write_if_changed $netlist $text
    return [list $header $netlist]
}

# ----------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------

# ngspice can abort with exit code 0, so the log decides as well.  A
# stopped transient also prints an unrelated "no simulations run" error
# after its own line, so the line that names the step comes first.
proc deck::check_log {log} {
    set file [open $log]
    set text [read $file]
    close $file
    foreach pattern {
        {(?n)^.*Timestep too small.*$}
        {(?m)^\s*(Error|ERROR|Fatal|FATAL)\M[^=]*$}
        {simulation\(s\) aborted}
        {(?i)no such vector}
        {(?i)meas\w*\s+\w+\s+\S+.*failed}
        {Unable to open input file}
    } {
        if {[regexp -- $pattern $text line]} {
            error "ngspice failed in $log: [string trim $line]"
        }
    }
    if {![regexp {No. of Data Rows} $text]} {
        error "ngspice ran no analysis in $log"
    }
    return $text
}

# Starts every prepared deck at once, one ngspice thread each, and
# returns their pipes for finish.
proc deck::start {dir names} {
    set here [pwd]
    set pipes {}
    foreach name $names {
        cd [file join $dir $name]
        lappend pipes [open [list | ngspice -b -o $name.log $name.sp 2>@1] r]
    }
    cd $here
    return $pipes
}

# Ends started decks that are no longer wanted, after a failure.
proc deck::stop {pipes} {
    foreach pipe $pipes {
        catch {exec kill {*}[pid $pipe]}
        catch {close $pipe}
    }
}

# Waits for started decks and returns their logs' text in order.
proc deck::finish {dir names pipes} {
    set failures {}
    foreach name $names pipe $pipes {
        read $pipe
        if {[catch {close $pipe} message]} {
            lappend failures [failure $dir $name $message]
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    set texts {}
    foreach name $names {
        lappend texts [check_log [file join $dir $name $name.log]]
    }
    return $texts
}

# Cores of the machine, or of the affinity mask this process runs
# under.  signoff sets OMP_NUM_THREADS to 1 for its benches, and nproc
# reports that instead of the cores, so it is counted with that unset
# (doc/notes/bench-width.md).
proc deck::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS nproc} cores] || ![string is integer -strict $cores]} {
        error "nproc did not give the machine's core count: $cores"
    }
    return $cores
}

# How many ngspice runs a command bench starts at once.  signoff already
# runs as many benches side by side as there are cores, and more runs
# than cores cost processor time, so a bench takes one run for each
# eight cores, at most four.
proc deck::width {} {
    return [expr {max(1, min(4, [cores] / 8))}]
}

# Runs the decks in a pool of width runs: a run starts as soon as one
# ends, in the order given, so the longest should come first.  With
# on_failure stop, a failed run stops the others and no more start; with
# go_on, the rest still run.  Returns, for each run that ended, its wall
# time in seconds and its error message, empty when it exited cleanly.
proc deck::pool {dir names {on_failure stop}} {
    variable ended
    if {$on_failure ni {stop go_on}} {
        error "on_failure must be stop or go_on, not '$on_failure'"
    }
    set width [width]
    set queue $names
    set active [dict create]
    set result [dict create]
    set failed 0
    set ended {}
    while {[llength $queue] || [dict size $active]} {
        while {!($failed && $on_failure eq "stop") && [llength $queue] && [dict size $active] < $width} {
            set name [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set pipe [lindex [start $dir [list $name]] 0]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list deck::drain $pipe $name]
            dict set active $name [list $pipe [clock seconds]]
        }
        if {$failed && $on_failure eq "stop"} {
            deck::stop [lmap entry [dict values $active] {lindex $entry 0}]
            break
        }
        vwait deck::ended
        foreach {name message} $ended {
            set started [lindex [dict get $active $name] 1]
            dict unset active $name
            if {[sparse_again $dir $name]} {
                set queue [linsert $queue 0 $name]
                continue
            }
            dict set result $name [list [expr {[clock seconds] - $started}] $message]
            if {$message ne ""} {
                set failed 1
            }
        }
        set ended {}
    }
    return $result
}

# KLU's operating point can fail where the default solver's converges
# (the core at ff, 10 mV below the N = 28 lock point), and the two agree
# on every edge where both run.  A deck whose operating point failed on
# KLU is therefore run once more without it, and says so in its log.
proc deck::sparse_again {dir name} {
    set log [file join $dir $name $name.log]
    set deck [file join $dir $name $name.sp]
    if {![file readable $log]} {
        return 0
    }
    set file [open $log]
    set text [read $file]
    close $file
    if {![regexp {Timestep too small; initial timepoint} $text]} {
        return 0
    }
    set file [open $deck]
    set lines [split [read $file] \n]
    close $file
    set index [lsearch -regexp $lines {^\.options\s+klu\s*$}]
    if {$index < 0} {
        return 0
    }
    set note "* KLU's operating point failed (log kept as $name.klu.log), so this run is on the default solver"
    write $deck [join [lreplace $lines $index $index $note] \n]
    file rename -force $log [file join $dir $name $name.klu.log]
    puts "# $name: KLU's operating point failed, run again on the default solver"
    return 1
}

# Runs the decks through the pool, stopping at the first failure, and
# returns the logs' text in the order given.
proc deck::run {dir names} {
    set failures {}
    dict for {name entry} [pool $dir $names stop] {
        set message [lindex $entry 1]
        if {$message ne ""} {
            lappend failures [failure $dir $name $message]
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    set texts {}
    foreach name $names {
        lappend texts [check_log [file join $dir $name $name.log]]
    }
    return $texts
}

# A run that exits non-zero is reported by its log's own reason where
# the log gives one, because ngspice prints only its banner on stdout.
proc deck::failure {dir name message} {
    set log [file join $dir $name $name.log]
    if {[file readable $log] && [catch {check_log $log} reason]} {
        return "$name: $reason"
    }
    return "$name: ngspice exited with an error: [string range $message 0 300]"
}

# Reads a pool run's pipe and, at its end, records the run as ended.
proc deck::drain {pipe name} {
    variable ended
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        lappend ended $name $message
    } else {
        lappend ended $name ""
    }
}

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

proc deck::python {args} {
    variable root
    set here [pwd]
    cd $root
    set failed [catch {exec python3 -m {*}$args 2>@1} output]
    cd $here
    if {$failed} {
        regsub {\nchild process exited abnormally$} $output {} output
        error "python3 -m [lindex $args 0] failed:\n$output"
    }
    return $output
}

# Key-value lines 'name value' of a results file.
proc deck::read_values {path} {
    set file [open $path]
    set values [dict create]
    foreach line [split [read $file] \n] {
        if {[llength $line] == 2} {
            dict set values {*}$line
        }
    }
    close $file
    return $values
}

# ----------------------------------------------------------------------
# Refusals and uncaught errors
# ----------------------------------------------------------------------

# A corner or argument that a script does not serve
proc deck::refuse {message} {
    flush stdout
    puts stderr $message
    exit 1
}

# The script that tclsh was given is sourced again here, inside a catch,
# so that an uncaught error ends the run with its message as the last
# line and exit code 1 rather than with Tcl's stack trace.  The trace is
# kept in tcl_trace.txt of the run folder when there is one.  The first
# pass of the script never returns from this file.
if {![info exists deck::wrapped] && [info level] == 0 && [info exists ::argv0] && [file isfile $::argv0]
        && [file normalize $::argv0] ne [file normalize [info script]]} {
    set deck::wrapped 1
    try {
        uplevel #0 [list source $::argv0]
    } on error {message options} {
        if {[info exists ::env(SIGNOFF_DIR)] && [file isdirectory $::env(SIGNOFF_DIR)]} {
            catch {deck::write [file join $::env(SIGNOFF_DIR) tcl_trace.txt] "[dict get $options -errorinfo]\n"}
        }
        if {[string trim $message] eq ""} {
            set message "[file tail $::argv0]: error with no message"
        }
        deck::refuse $message
    }
    exit 0
}
