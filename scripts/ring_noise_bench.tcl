# ======================================================================
# ring_noise_bench.tcl : ring phase-noise fit as a command bench
# ======================================================================

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] loop_common.tcl]
source [file join [file dirname [info script]] ring_noise.tcl]

if {$argc != 2} {
    deck::refuse "usage: tclsh scripts/ring_noise_bench.tcl BAND VCTRL"
}
lassign $argv band vctrl

bench_setup
set started [clock seconds]
set path [ring_noise::run $corner $dir $band $vctrl]
set fit [deck::read_values [file join $dir ring_noise.txt]]
say "ring noise fit ($name, transistors and model): band $band, vctrl $vctrl V,\
[elapsed $started], $path"

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
puts "ring_f_ghz = [format %.4f [expr {[dict get $fit f_osc_hz] / 1e9}]]"
puts "ring_power_mw = [format %.4f [expr {[dict get $fit power_w] * 1e3}]]"
foreach offset {100000 1000000 10000000} {
    puts "ring_l_dbc_$offset = [dict get $fit l_dbc_$offset]"
}
