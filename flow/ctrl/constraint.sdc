current_design pincas_ctrl

# 16 fs at 10 MS/s
set period 6.25
if {[info exists ::env(CTRL_PERIOD)]} { set period $::env(CTRL_PERIOD) }
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# clk through the stage's kit inverter, cmp from the flash's nand latches
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports {cmp[*] rst_n}]

# every output drives a switch buffer (up to buf_8) and 150 um of metal 2
set_load 0.025 [all_outputs]

# cmp is launched by latch at edge 7 and taken at edge 8. Its budget is 1 ns of latch
# clock-to-q and driver and under 2 ns of decision at slow_cold, none of which scales
# with the clock. It holds until the next conversion's latch.
set_input_delay -clock clk -max 3.0 [get_ports {cmp[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {cmp[*]}]

# switch drivers and their wires, up to 1 ns
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n is asserted asynchronously and released through the synchroniser, so it gets a
# bound of one tick and no hold check
set_max_delay $period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
