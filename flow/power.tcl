# Power of the mapped logic at the typical corner, 250 MHz and 20 MHz clocks
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $::env(NETLIST)
link_design ebecal_logic
create_clock -name clk_dac -period 4 [get_ports clk_dac]
create_clock -name clk_cal -period 50 [get_ports clk_cal]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]

# Data inputs toggle on half the samples of a full-scale tone; the 20 MHz domain is idle after calibration.
set_power_activity -input -activity 0.5
set_power_activity -input_port rst_n -activity 0
report_power
