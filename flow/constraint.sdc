current_design ample_ctrl

create_clock -name clk -period 1000 [get_ports clk]
# Hold launches and captures on the same edge, so jitter drops out of it and
# only a small allowance for skew is kept.
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs arrive through pads or from the analog blocks on the same 1 MHz
# clock. They are taken to settle within a fifth of the period and never to
# move within 1 ns of the clock edge, so hold is still checked at the ports.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 200 $inputs
set_input_delay -clock clk -min 1 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# outputs feed level shifters and the analog blocks
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.02 [all_outputs]
