# Sequencer timing
current_design burst_seq

# Clock at 312.5 MHz
create_clock -name clk -period 3.2 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# MAC pins are synchronous to clk
set inputs [get_ports {burst_start burst_reset fast_count* wake_count*}]
set_input_delay -clock clk -max 1.0 $inputs
set_input_delay -clock clk -min 0.1 $inputs

# pd and rst_n have no timing contract
# pd passes a two-flop synchroniser and rst_n is an asynchronous reset, so neither is timed.
set_false_path -from [get_ports {pd rst_n}]

# Outputs drive the level shifters through kit buffers
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
