# ======================================================================
# slack.tcl : worst slack at each corner and the logic cells
# ======================================================================

# Sourced at the end of the final report, with the extracted
# parasitics read.  Slack is in ns, whatever the libraries' time unit.
set ns [sta::time_sta_ui 1e-9]
set report [open $::env(REPORTS_DIR)/6_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $report [format "corner %s setup_ns %.4f hold_ns %.4f" $corner \
        [expr {[sta::worst_slack -corner $corner -max] / $ns}] \
        [expr {[sta::worst_slack -corner $corner -min] / $ns}]]
}

# The monitor's count crossing, which only its maximum delay times
set paths [find_timing_paths -path_delay max -from [get_clocks clk_div] \
               -to [get_pins -hierarchical monitor.count*/D] -group_path_count 1000 -endpoint_path_count 1]
set worst nan
foreach path $paths {
    set slack [expr {[get_property $path slack] / $ns}]
    if {$worst eq "nan" || $slack < $worst} {
        set worst $slack
    }
}
puts $report [format "count_crossing endpoints %d setup_ns %s" [llength $paths] \
                  [expr {$worst eq "nan" ? "nan" : [format %.4f $worst]}]]

# Logic cells, without taps, fillers and decaps
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[regexp {^(TAPCELL|FILLER|DECAP)} [$master getName]]} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts $report [format "cells %d area_um2 %.1f" $cells $area]
close $report
