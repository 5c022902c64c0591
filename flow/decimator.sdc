# Decimator: 16 MHz CLK, IO against the same clock
set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DOUT comes from the comparator's latch on CLK, READING and VALID go to logic on CLK
set_input_delay -max [expr {0.3 * $period}] -clock clk [get_ports dout]
set_input_delay -min 0.5 -clock clk [get_ports dout]
set_output_delay -max [expr {0.3 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# RST_N only reaches the synchroniser's clear pins, whose release the two flops retime
set_false_path -from [get_ports rst_n]
