# ======================================================================
# constraint.sdc : controller clocks, ports and crossings (ps, fF)
# ======================================================================

current_design pll_controller

# ----------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------
create_clock -name clk_ref -period 4000 [get_ports clk_ref]
# fb is high for one prescaler period, four input cycles of N, so its
# falling edge comes a quarter period after the rising edge at N = 16.
create_clock -name clk_div -period 950  -waveform {0 237.5} [get_ports clk_div]
set_clock_uncertainty 20 [all_clocks]

# ----------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
# The bus and the analog codes are on clk_ref, except P and S, which
# leave on the falling edge of clk_div for the counters' load edge, the
# next rising edge of fb.
set bus_inputs  [get_ports {bus_select bus_enable bus_write bus_address* bus_write_data*}]
set ref_outputs [get_ports {bus_read_data* bus_ready bus_error band* icp* preset* enable hold}]
set div_outputs [get_ports {p[*] s[*]}]
set_input_delay  800 -clock clk_ref $bus_inputs
set_output_delay 800 -clock clk_ref $ref_outputs
set_output_delay 200 -clock clk_div $div_outputs
set_load 2 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $bus_inputs

# Reset is asserted asynchronously and released through a synchroniser
# in each domain.
set_false_path -from [get_ports reset_n]

# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------
# clk_ref and clk_div are asynchronous.  -allow_paths keeps the count's
# maximum delay below in force, so every crossing is named here and any
# other is timed as if the clocks were related.
set_clock_groups -asynchronous -allow_paths -group clk_ref -group clk_div

# The window boundary and its echo pass through two-flop synchronisers.
set_false_path -to [get_pins -hierarchical monitor.request_synchronizer.stage*/D]
set_false_path -to [get_pins -hierarchical monitor.ack_synchronizer.stage*/D]

# The 12-bit count is read on clk_ref only after the echo has passed its
# own synchroniser, two clk_ref cycles after capture settles.  Its skew
# is bounded by one clk_ref period of data path alone, and it has no
# hold check, as the clocks have no phase relation.
set_max_delay 4000 -ignore_clock_latency -from [get_clocks clk_div] -to [get_pins -hierarchical monitor.count*/D]
set_false_path -hold -from [get_clocks clk_div] -to [get_pins -hierarchical monitor.count*/D]

# P and S cross by a toggle handshake: each toggle passes a two-flop
# synchroniser, and the code that the held register takes has been
# steady since the toggle left, two falling edges of clk_div before.
set_false_path -to [get_pins -hierarchical codes.sent_stage*/D]
set_false_path -to [get_pins -hierarchical codes.answer_synchronizer.stage*/D]
set_false_path -from [get_clocks clk_ref] -to [get_pins -hierarchical codes.held*/D]
