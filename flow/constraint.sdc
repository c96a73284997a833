# ============================================================================
# constraint.sdc    Timing constraints of pll_control
# ============================================================================

source /opt/signoff/sdc.tcl

current_design pll_control

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

set clk_period 8.0

# The divided clock runs the Gray counter. During band search the ring can
# run at up to 2.3 GHz (ff), so the counter is timed at the divider's own
# limit of 2.5 GHz / 6.
set div_period 2.4

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name div -period $div_period [get_ports div]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Port drive and load
# ----------------------------------------------------------------------------

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

# The APB master, the sampler (early) and the reset release all run on the
# reference clock. The read mux is combinational from paddr to prdata, so
# each side gets a quarter of the period.
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ----------------------------------------------------------------------------
# Clock crossing
# ----------------------------------------------------------------------------

# The Gray count crosses from div into the two-flop synchroniser on clk. The
# clocks are unrelated, so the crossing is bounded by one divided period
# instead of being timed, which keeps the bits' skew below one count.
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div] -to [get_clocks clk]
set_false_path -hold -from [get_clocks div] -to [get_clocks clk]

# The reset is released on clk and reaches the counter's registers at any
# phase of div. A release next to a divided edge can only delay the first
# count by one edge, so the removal is bounded by one reference period and
# not timed against div.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks div]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks div]
