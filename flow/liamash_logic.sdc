set period 125.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# comparator latches and tester pins
# The latches hold y1 and t about 4 ns after clk rises at ss_cold. The tester drives tm and rst_n
# from the same edge, and tm is timed like a synchronous input ahead of its two flops.
set inputs [get_ports {y1 t[*] tm[*] rst_n}]
set_input_delay -max 6.0 -clock clk $inputs
set_input_delay -min 1.0 -clock clk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs

# select gating of phi1d
# The selects pass the core's select inverters and phase gates before phi1d rises 3 ns after clk.
set selects [get_ports {sel_in sel_zero sel_fs4}]
set_output_delay -max 5.0 -clock clk $selects
set_output_delay -min 0.0 -clock clk $selects

# streams and code, read by the tester on the rising edge
set streams [get_ports {y1_out y2_out[*] tdo tvalid}]
set_output_delay -max 20.0 -clock clk $streams
set_output_delay -min 0.0 -clock clk $streams

set_load 0.02 [all_outputs]
