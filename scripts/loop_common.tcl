# ======================================================================
# loop_common.tcl : oscillator curve and loop run parameters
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
    if {$calibration::recording} {
        lappend calibration::said $text
    }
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
# Fit files
# ----------------------------------------------------------------------

proc fit_values {path args} {
    set values [dict create]
    foreach line [split [deck::python measure.fits get $path {*}$args] \n] {
        dict set values {*}$line
    }
    return $values
}

# ----------------------------------------------------------------------
# Oscillator curve and calibration replay
# ----------------------------------------------------------------------
# The band search reads every band at the mid-window tap, and the gain
# step reads taps 4 to 11 of the band it ends on, so the sweep takes the
# mid-window tap of every band first and then the other taps of the
# bands nearest to N x fref for the given N.  The taps are those that
# the hold steps reach, because their spacing follows the pump's
# reference current and so the temperature.  Extra points are added
# about lock voltages by lock_points.
proc oscillator_curve {corner dir first last hold {extra {}}} {
    set keys {}
    for {set code 0} {$code < 8} {incr code} {
        lappend keys reached.$code
    }
    set reached [fit_values $hold {*}$keys]
    set middle [dict get $reached reached.3]
    set started [clock seconds]
    set points $extra
    for {set band 0} {$band < 8} {incr band} {
        lappend points $band $middle
    }
    set search [osc_sweep::run $corner $dir search $points]
    set bands [lindex [deck::python measure.fits bands --curve $search --n $first $last --middle $middle] 1]
    set points {}
    foreach band [split $bands ,] {
        foreach code {0 1 2 4 5 6 7} {
            lappend points $band [dict get $reached reached.$code]
        }
    }
    set taps [osc_sweep::run $corner $dir taps $points]
    set curve [file join $dir fits osc_curve.json]
    deck::python measure.fits merge --out $curve $search $taps
    say "oscillator sweep ([dict get $corner name], transistors): every band at\
[format %.4f $middle] V and taps 4 to 11 of bands $bands, [elapsed $started]"
    return $curve
}

proc replay {dir curve hold first last} {
    set output [file join $dir fits replay.json]
    set text [deck::python model.calibration --curve $curve --hold $hold --n $first $last --out $output]
    foreach line [split $text \n] {
        say "  $line"
    }
    return $output
}

# Points 10 mV either side of each lock voltage, merged into the curve
proc lock_points {corner dir curve replay ns} {
    set points {}
    foreach n $ns {
        set values [fit_values $replay n.$n.band n.$n.vlock]
        set band [dict get $values n.$n.band]
        set vlock [dict get $values n.$n.vlock]
        lappend points $band [expr {$vlock - 0.01}] $band [expr {$vlock + 0.01}]
    }
    set extra [osc_sweep::run $corner $dir lock $points]
    deck::python measure.fits merge --out $curve $curve $extra
    return $curve
}

# ----------------------------------------------------------------------
# The one calibration of every bench
# ----------------------------------------------------------------------
# Every bench that replays the controller (loop, pll, logic, loop_full
# and make sweep) builds the replay's inputs here, and from nothing
# else, so that each picks the same band, preset and pump code for every
# N at a corner (tests/test_calibration.py holds the benches to it):
#  - the hold steps on transistors (bias mirror, pump and filter) give
#    the tap voltages that the presets reach, one reference current
#    times 5 kOhm apart about vdd/2, and the controller's counts are read
#    there;
#  - the oscillator sweep takes every band at the mid-window tap, the
#    reached taps 4 to 11 of the bands nearest to N x fref for N = 16 to
#    28, and band 7 at the supply for the divider's headroom;
#  - the replay on those taps gives the lock points of N = 27 and 28,
#    points 10 mV either side of them join the curve, and the replay
#    runs again on the finished curve.
# Returns the curve, the hold fit and the replay, each a file in dir/fits;
# the curve before the lock points joined it stays as osc_curve_taps.json.
namespace eval calibration {
    variable first     16
    variable last      28
    variable locks     {27 28}
    variable recording 0
    variable said      {}
    variable files     {hold osc_curve osc_curve_taps replay search_curve taps_curve lock_curve}
}

# ----------------------------------------------------------------------
# One calibration for the benches of a corner
# ----------------------------------------------------------------------
# The loop, pll, range and logic benches at one corner build the same
# calibration from the same files.  The first to finish leaves its fit
# files and log lines in build/calibration under a key of everything that
# the calibration reads, and a later bench copies them.  A bench that
# finds no entry builds its own, so benches started together each build
# it, and the first to publish wins.
proc calibration::key {corner} {
    set root $deck::root
    set text ""
    foreach name {vdd temp res_scale cap_scale wire_scale} {
        append text "$name [dict get $corner $name]\n"
    }
    append text "width [deck::width]\n"

    # The corner's header and cells less their comment lines, which name
    # the bench and the corner's label
    foreach path [list [dict get $corner header] [dict get $corner netlist]] {
        set file [open $path]
        foreach line [split [read $file] \n] {
            if {![string match {\**} [string trimleft $line]]} {
                append text $line \n
            }
        }
        close $file
    }
    set paths {}
    foreach pattern {bench/*.sp spice/*.sp scripts/*.tcl measure/*.py model/*.py} {
        lappend paths {*}[lsort [glob -nocomplain -types f -directory $root $pattern]]
    }
    foreach path $paths {
        set file [open $path rb]
        append text "== [file tail $path]\n" [read $file]
        close $file
    }
    # Of the RTL the replay reads two localparams (the search's and the
    # gain's targets, model/calibration.py), so the key holds every
    # localparam line and no other: a change to the controller's logic
    # alone, as in the search_direction fault's copy, keeps the
    # calibration.
    foreach path [lsort [glob -nocomplain -types f -directory $root rtl/*.sv]] {
        set file [open $path rb]
        append text "== [file tail $path]\n"
        foreach line [split [read $file] \n] {
            if {[regexp {^\s*localparam\M} $line]} {
                append text $line \n
            }
        }
        close $file
    }
    set key [lindex [exec sha256sum << $text] 0]
    if {![regexp {^[0-9a-f]{64}$} $key]} {
        error "sha256sum gave no key: $key"
    }
    return $key
}

proc calibration::folder {key} {
    return [file join $deck::root build calibration $key]
}

# Copies a published calibration into dir/fits; 0 when there is none
proc calibration::fetch {key dir} {
    variable files
    set folder [folder $key]
    if {![file exists [file join $folder said.txt]]} {
        return 0
    }
    file mkdir [file join $dir fits]
    foreach name $files {
        file copy -force [file join $folder $name.json] [file join $dir fits $name.json]
    }
    set file [open [file join $folder source.txt]]
    set source [string trim [read $file]]
    close $file
    say "calibration copied from the run in $source, built there from the same files at this corner"
    set file [open [file join $folder said.txt]]
    foreach line [split [string trimright [read $file] \n] \n] {
        say $line
    }
    close $file
    return 1
}

proc calibration::publish {key dir} {
    variable files
    variable said
    set folder [folder $key]
    set staging $folder.[pid]
    file delete -force $staging
    file mkdir $staging
    foreach name $files {
        file copy [file join $dir fits $name.json] [file join $staging $name.json]
    }
    deck::write [file join $staging source.txt] "$dir\n"
    deck::write [file join $staging said.txt] "[join $said \n]\n"
    if {[catch {file rename $staging $folder}]} {
        file delete -force $staging
    }
}

proc calibrated_curve {corner dir} {
    set first $calibration::first
    set last  $calibration::last
    set fits  [file join $dir fits]
    set key   [calibration::key $corner]
    if {[calibration::fetch $key $dir]} {
        return [list $fits/osc_curve.json $fits/hold.json $fits/replay.json]
    }
    set calibration::recording 1
    set calibration::said {}
    set started [clock seconds]
    set hold [pump_fit::hold_steps $corner $dir]
    say "hold steps ([dict get $corner name], transistors: bias mirror, pump and filter), [elapsed $started]"
    set curve [oscillator_curve $corner $dir $first $last $hold [list 7 [dict get $corner vdd]]]
    say "calibration replay on the oscillator curve and the reached taps:"
    set replay [replay $dir $curve $hold $first $last]
    file copy -force $curve [file join $dir fits osc_curve_taps.json]
    set curve [lock_points $corner $dir $curve $replay $calibration::locks]
    say "calibration replay with the lock points in the curve:"
    set replay [replay $dir $curve $hold $first $last]
    set calibration::recording 0
    calibration::publish $key $dir
    return [list $curve $hold $replay]
}

# The pump fit at N = 28's code and lock point is the same run in the
# loop and pll benches of a corner, so the first to run it keeps its
# pump.json and log lines beside the calibration, under the calibration's
# key, the code and the lock point, and the other copies them.  Returns
# the run to make, or nothing when the fit was copied.
proc calibration::pump_folder {corner code vctrl} {
    return "[folder [key $corner]].pump_${code}_$vctrl"
}

proc calibration::prepare_pump {corner dir code vctrl} {
    set folder [pump_folder $corner $code $vctrl]
    if {![file exists [file join $folder said.txt]]} {
        return [pump_fit::prepare_currents $corner $dir $code $vctrl]
    }
    file mkdir [file join $dir fits]
    file copy -force [file join $folder pump.json] [file join $dir fits pump.json]
    set file [open [file join $folder source.txt]]
    set source [string trim [read $file]]
    close $file
    say "pump fit copied from the run in $source, made there at code $code and vctrl = $vctrl V"
    set file [open [file join $folder said.txt]]
    puts -nonewline [read $file]
    close $file
    flush stdout
    return {}
}

# Reads the fit that prepare_pump asked for and keeps it; nothing when
# the fit was copied
proc calibration::read_pump {corner dir code vctrl run} {
    if {![llength $run]} {
        return
    }
    pump_fit::read_currents $dir $code
    set folder [pump_folder $corner $code $vctrl]
    set staging $folder.[pid]
    file delete -force $staging
    file mkdir $staging
    file copy [file join $dir fits pump.json] [file join $staging pump.json]
    deck::write [file join $staging source.txt] "$dir\n"
    deck::write [file join $staging said.txt] "[join $pump_fit::printed \n]\n"
    if {[catch {file rename $staging $folder}]} {
        file delete -force $staging
    }
}

# Codes and lock point of one N from the replay
proc calibration {replay n} {
    set keys {}
    foreach key {band preset pump_code vlock gain_hz_v vpreset failed} {
        lappend keys n.$n.$key
    }
    set values [fit_values $replay {*}$keys]
    set result [dict create]
    dict for {key value} $values {
        dict set result [lindex [split $key .] end] $value
    }
    if {[dict get $result failed]} {
        error "the calibration replay fails at N = $n"
    }
    return $result
}

# The codes that a figure is read at, for the log beside it
proc codes {point} {
    return "band [dict get $point band], preset [dict get $point preset]\
([dict get $point vpreset] V), pump code [dict get $point pump_code]"
}

# Codes of a transistor run at N = 4P + S, from the calibration replay
proc lock_params {point n} {
    set params [set_bits {} band [dict get $point band] 3]
    set params [set_bits $params icp [dict get $point pump_code] 4]
    set params [set_bits $params p [expr {$n / 4}] 3]
    set params [set_bits $params s [expr {$n % 4}] 2]
    dict set params vlock [dict get $point vlock]
    return $params
}

# ----------------------------------------------------------------------
# Record of a make target's run
# ----------------------------------------------------------------------
# One file a corner, doc/FOLDER/NAME.rst, which the datasheet includes;
# it names the script, the make target, the commit and the end time.
proc write_record {folder script target name lines} {
    set commit [exec git -C $deck::root rev-parse --short HEAD]
    if {[exec git -C $deck::root status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    set title "Corner $name"
    set text ".. Written by $script ($target); do not edit.\n\n"
    append text "$title\n[string repeat - [string length $title]]\n\n"
    append text "Schematic run of commit $commit, ended\
[clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC.\n"
    append text "[join $lines \n]\n"
    file mkdir [file join $deck::root doc $folder]
    deck::write [file join $deck::root doc $folder $name.rst] $text
}

# ----------------------------------------------------------------------
# A run at another temperature
# ----------------------------------------------------------------------
# The run copies the corner's header with its .temp line replaced,
# because ngspice keeps the last .temp and a second one would be easy to
# lose.  It is written to dir/run/header.spice.
proc temperature_header {corner dir run temp} {
    set file [open [dict get $corner header]]
    set text [read $file]
    close $file
    if {[regsub -all -line {^\.temp\s.*$} $text ".temp $temp" text] != 1} {
        error "[dict get $corner header] holds no single .temp line"
    }
    file mkdir [file join $dir $run]
    set header [file join $dir $run header.spice]
    deck::write $header $text
    return $header
}

# ----------------------------------------------------------------------
# Settling deck
# ----------------------------------------------------------------------

# Step ceiling of the settling deck.  A step that fails to converge is
# never recovered, and on the fast models the PFD's reset edges fail a
# 6 ps step (doc/notes/pfd-reset-delay.md, section 9), so those corners
# run at 5 ps.
proc settle_ceiling {corner} {
    set file [open [dict get $corner header]]
    set text [read $file]
    close $file
    if {![regexp -line {^\.include\s+\S*7nm_(\w+)\.pm\s*$} $text -> models]} {
        error "[dict get $corner header] includes no model file"
    }
    return [expr {$models eq "FF" ? 5e-12 : 6e-12}]
}

# The phase-domain oscillator takes the band's curve as a pwl table.
# A .tran line that ignores {ceiling} would run at a step that no run
# control chose, so the deck is refused.
proc settle_deck {corner title curve band params} {
    set body [deck::body bench/loop_settle.sp]
    if {[llength [regexp -all -inline -line {^\.tran\s+\S+\s+\{tstop\}\s+0\s+\{ceiling\}\s*$} $body]] != 1} {
        error "bench/loop_settle.sp has no single .tran line that takes \{ceiling\}"
    }
    dict set params ceiling [settle_ceiling $corner]
    set table [deck::python model.oscillator table --curve $curve --band $band]
    set line "Bphase  0 phase I=\{1e-9/n\}*pwl(v(vctrl), $table)-\{1e-9*fref\}"
    if {![regsub -line {^Bphase\s.*$} $body [string map {\\ \\\\ & \\&} $line] body]} {
        error "bench/loop_settle.sp has no Bphase line"
    }
    return [deck::compose $corner $title $body $params]
}

# Settling run at N = 28 from the calibrated point; returns the time of
# the reference's phase step.  The run starts in the calibrated band at
# the chosen preset with the fb edge 200 ps late, settles by the step
# (the settled test reads the 100 reference cycles ahead of it), and then
# the reference steps by step_ps, whose response the model must follow
# over the cycles after.  The preset can sit half a tap (25 mV) from the
# lock point, and the phase error that the frequency step leaves decays
# with the filter's zero (R x C1, about 180 ns at tt), so the loop needs
# up to about 170 cycles at tt to come within the settled test's spread,
# scaled with R x C1 at the corner, and the test then reads 100 more.
# The clean-clone run of commit ed90bda settled from cycle 159 at tt and
# 84 at ff and missed at ss with the step at cycle 270
# (doc/notes/settle-first-edge.md).
# longer adds cycles before the step, for a corner whose start leaves a
# longer tail than the formula allows for.
proc prepare_settle {corner dir curve point fref after step_ps {longer 0}} {
    set wait [expr {round(120 + 170 * [dict get $corner res_scale] * [dict get $corner cap_scale]) + $longer}]
    set tstep [expr {($wait + 0.5) / $fref}]
    set params [set_bits {} icp [dict get $point pump_code] 4]
    set params [set_bits $params preset [dict get $point preset] 3]
    dict set params n      28
    dict set params tstop  [expr {$tstep + $after / $fref}]
    dict set params vstart [dict get $point vpreset]
    dict set params phase0 [expr {-200e-12 * $fref}]
    dict set params tstep  $tstep
    dict set params pstep  [expr {$step_ps * 1e-12 * $fref}]
    deck::prepare $dir settle [settle_deck $corner "* settling run and phase step" $curve [dict get $point band] $params]
    return $tstep
}

# The transistor run's deck, with the divider's start state from the
# divider bench
proc lock_body {} {
    return "[deck::body bench/loop_lock.sp]\n[deck::ic_lines bench/div.sp xdiv xcore.xdiv]"
}

# Loop filter values at this corner, read from loop_filter's elements:
# the resistor runs from vctrl to the zero node, C1 sits on the zero
# node and C2 on vctrl.  Reading the elements, not only the defaults,
# lets the model see the filter as it is wired.  Wire loads (Cw_) are
# left out.
proc filter_values {corner} {
    set file [open [file join $deck::root spice/loop_filter.sp]]
    set text [read $file]
    close $file
    if {![regexp -line {^\.subckt\s+loop_filter\s+(.*)$} $text -> header]} {
        error "spice/loop_filter.sp has no loop_filter subcircuit"
    }
    set defaults [dict create res_scale [dict get $corner res_scale] cap_scale [dict get $corner cap_scale]\
                      wire_scale [dict get $corner wire_scale]]
    foreach {-> name value} [regexp -all -inline {(\w+)=(\S+)} $header] {
        dict set defaults $name [spice_number $value]
    }
    set names {}
    dict for {name number} $defaults {
        lappend names [list $name $number]
    }
    set map [concat {*}[lsort -decreasing -command {apply {{a b} {
        expr {[string length [lindex $a 0]] - [string length [lindex $b 0]]}}}} $names]]
    set elements {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*([rc]\w*)\s+(\S+)\s+(\S+)\s+\{([^\}]*)\}} $line -> element a b expression]
            && ![string match -nocase cw_* $element]} {
            set value [string map $map $expression]
            lappend elements [string index [string tolower $element] 0] $a $b [expr $value]
        }
    }
    set zero ""
    foreach {kind a b value} $elements {
        if {$kind eq "r" && "vctrl" in [list $a $b]} {
            set zero [expr {$a eq "vctrl" ? $b : $a}]
            set r $value
        }
    }
    foreach {kind a b value} $elements {
        if {$kind ne "c" || "vss" ni [list $a $b]} {
            continue
        }
        if {$zero ne "" && $zero in [list $a $b]} {
            set c1 $value
        } elseif {"vctrl" in [list $a $b]} {
            set c2 $value
        }
    }
    foreach name {r c1 c2} {
        if {![info exists $name]} {
            error "spice/loop_filter.sp: cannot find the filter's $name"
        }
    }
    return [list $r $c1 $c2]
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
