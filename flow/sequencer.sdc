# CLOCK
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# A level shifter or switch gate of about 8 fF and some 100 um of wire to its column.
set_load 0.02 [all_outputs]

# INPUTS
# rst_n and test come from registers of the sensor's control logic on the same clock. The
# 2 ns covers their clock-to-output and a buffered wire to this block. The 0.2 ns minimum is
# a register's fastest clock-to-output, so hold is checked against this block's clock tree.
set inputs [get_ports {rst_n test}]
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.2 $inputs

# OUTPUTS
# No register samples the outputs. The 3 ns before the next edge is for the level shifters
# and switch drivers beside the block, so that every phase edge lands inside its own tick.
# EN and SB leave from the falling-edge registers, which keeps 2 ns for them. The minimum of
# 0 asks only that an output change after its own clock edge.
set_output_delay -clock clk -max 3.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
