# ======================================================================
# pll_bench.tcl : divider headroom at one corner
# ======================================================================

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] loop_common.tcl]

bench_setup

# ----------------------------------------------------------------------
# Top of the oscillator: band 7 with vctrl at the supply
# ----------------------------------------------------------------------
set circuit [deck::circuit bench/osc.sp]
foreach source {Vtune Vband0 Vband1 Vband2} {
    if {![regsub -line "^($source\\s+\\S+\\s+0\\s+)\\S+\\s*$" $circuit "\\1{vdd}" circuit]} {
        error "bench/osc.sp has no source $source to set"
    }
}
append circuit {
.control
tran 1p 3n 0 1p uic
wrdata top_wave.txt v(clkout)
.endc
}
deck::prepare $dir top [deck::compose $corner "* oscillator top, band 7 at vctrl = vdd" $circuit]
set started [clock seconds]
deck::run $dir top
set lines [deck::python measure.loopcheck frequency --wave $dir/top/top_wave.txt --vdd $vdd]
deck::write $dir/top/result.txt "$lines\n"
set fvdd [dict get [deck::read_values $dir/top/result.txt] frequency_hz]
set fin [expr {1.05 * $fvdd}]
say "oscillator run ($name, transistors): band 7 at vctrl = vdd runs at\
[format %.4f [expr {$fvdd / 1e9}]] GHz, [elapsed $started]"

# ----------------------------------------------------------------------
# Divider at 1.05 times that, N = 16
# ----------------------------------------------------------------------
# The divider bench's code steps are moved past the run, so its first
# modulus (P = 4, S = 0) holds throughout.
set params [dict create fin $fin tstop [format %.6e [expr {(1.8 + 16 * 9) / $fin}]]]
for {set change 1} {$change <= 12} {incr change} {
    dict set params change$change [expr {1.0 + 0.1 * $change}]
}
set circuit [deck::circuit bench/div.sp]
append circuit {
.control
run
wrdata div_top_wave.txt v(clkin) v(fb)
.endc
}
deck::prepare $dir div_top [deck::compose $corner "* divider at 1.05 times the oscillator top, N = 16" $circuit $params]
set started [clock seconds]
deck::run $dir div_top
set lines [deck::python measure.loopcheck headroom --wave $dir/div_top/div_top_wave.txt --vdd $vdd --n 16]
deck::write $dir/div_top/result.txt "$lines\n"
set result [deck::read_values $dir/div_top/result.txt]
say "divider run ($name, transistors) at [format %.4f [expr {$fin / 1e9}]] GHz, N = 16,\
counts per fb period [dict get $result counts], [elapsed $started]"
puts "div_top_ok = [dict get $result div_top_ok]"
