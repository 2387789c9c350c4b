# ======================================================================
# ring_noise.tcl : ring phase-noise fit at one corner
# ======================================================================

namespace eval ring_noise {
    variable charge 0.5e-15
}

# The band code as the decks' code0 to code2 parameters
proc ring_noise::codes {band} {
    if {![string is integer -strict $band] || $band < 0 || $band > 7} {
        error "band must be a code from 0 to 7, not '$band'"
    }
    return [dict create code0 [expr {$band & 1}] code1 [expr {($band >> 1) & 1}] \
                code2 [expr {($band >> 2) & 1}]]
}

# Runs the kick bench and the noise bench side by side, where the
# machine has room for two, and writes DIR/fits/ring_noise.json.
proc ring_noise::run {corner dir band vctrl} {
    deck::run $dir [prepare $corner $dir $band $vctrl]
    return [fit $dir $band $vctrl]
}

# The two decks alone, for a bench that runs them beside others;
# returns the runs' names.
proc ring_noise::prepare {corner dir band vctrl} {
    variable charge
    if {![string is double -strict $vctrl]} {
        error "vctrl must be a number, not '$vctrl'"
    }
    set params [codes $band]
    dict set params vtune $vctrl

    set isf_params $params
    dict set isf_params charge $charge
    deck::prepare $dir ring_isf [deck::compose $corner "* ring impulse sensitivity, band $band, vctrl $vctrl" \
        [deck::body bench/ring_isf.sp] $isf_params]
    deck::prepare $dir ring_noise [deck::compose $corner "* ring noise across the cycle, band $band, vctrl $vctrl" \
        [deck::body bench/ring_noise.sp] $params]
    return {ring_isf ring_noise}
}

proc ring_noise::fit {dir band vctrl} {
    variable charge
    file mkdir [file join $dir fits]
    set out [file join $dir fits ring_noise.json]
    set lines [deck::python measure.ringnoise \
        --isf-wave [file join $dir ring_isf isf_wave.txt] \
        --isf-log [file join $dir ring_isf ring_isf.log] \
        --noise-folder [file join $dir ring_noise] \
        --noise-log [file join $dir ring_noise ring_noise.log] \
        --charge $charge --band $band --vctrl $vctrl --out $out]
    deck::write [file join $dir ring_noise.txt] "$lines\n"
    return $out
}
