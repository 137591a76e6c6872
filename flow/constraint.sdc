# ============================================================================
#  constraint.sdc    wake_seq timing at 50 MHz
# ============================================================================
current_design wake_seq

set period       20.0
set output_delay 4.0
set output_load  0.02

# ----------------------------------------------------------------------------
#  Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
#  Derates
# ----------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
#  Asynchronous inputs
# ----------------------------------------------------------------------------
# PD and BIASOK clear the registers at any time and are released through the
# synchroniser, so removal is not timed and recovery is bounded by one period.
set async_inputs [get_ports {PD BIASOK}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay $period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ----------------------------------------------------------------------------
#  Outputs
# ----------------------------------------------------------------------------
set_output_delay -max $output_delay -clock clk [all_outputs]
set_output_delay -min 0.0           -clock clk [all_outputs]
set_load $output_load [all_outputs]
