# ==============================================================================
# constraint.sdc                 controller timing at 8 MHz
# ==============================================================================

# ------------------------------------------------------------------ clock
create_clock -name clk -period 125 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------ electrical
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# ------------------------------------------------------------------ ports
# The comparator's and the TDC's outputs are given 1 ns to 5 ns after the
# clock edge to settle.
set_input_delay  -clock clk -max 5.0 [all_inputs -no_clocks]
set_input_delay  -clock clk -min 1.0 [all_inputs -no_clocks]

# The transistor buffers are given 5 ns of setup and no hold.
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ------------------------------------------------------------------ reset
# rst_n is asynchronous and reaches only the two release synchroniser flops,
# whose output is timed as an ordinary clocked reset.
set_false_path -from [get_ports rst_n]
