# Ebecal logic timing

# Clocks
create_clock -name clk_dac -period 4 [get_ports clk_dac]
create_clock -name clk_cal -period 50 [get_ports clk_cal]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Count port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set dac_outside [at_mean_arrival clk_dac]
set cal_outside [at_mean_arrival clk_cal]

# Sample code on the rising edge of clk_dac
set_input_delay {*}$dac_outside -max 2.0 [get_ports code*]
set_input_delay {*}$dac_outside -min 0.0 [get_ports code*]

# The drivers latch therm, lsb and cal_code on the falling edge of clk_dac, half a period after the
# output register.
set_output_delay {*}$dac_outside -clock_fall -max 0.0 [get_ports {therm* lsb* cal_code*}]
set_output_delay {*}$dac_outside -clock_fall -min 0.0 [get_ports {therm* lsb* cal_code*}]

# The comparator's hold latch takes its decision on the falling edge of clk_cal and is valid 20 ns later.
set_input_delay {*}$cal_outside -clock_fall -max 20.0 [get_ports cmp]
set_input_delay {*}$cal_outside -clock_fall -min 0.0 [get_ports cmp]

# The controller's outputs must reach the pins within 5 ns of the rising edge of clk_cal, which leaves
# the buses 20 ns to settle before the comparator decides on the falling edge.
set controller_outputs [get_ports {sel* ref_on swap cal_mode cal_done cal_error}]
set_output_delay {*}$cal_outside -max 45.0 $controller_outputs
set_output_delay {*}$cal_outside -min 0.0 $controller_outputs

# Bound the asynchronous reset to one clk_dac period
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]

# The table is written only during calibration, and cal_q reads it only after cal_done has passed the
# synchroniser into clk_dac.
set_false_path -from [get_cells ctrl.table_flat*] -to [get_cells datapath.cal_q*]

# cal_done rises once, after the table is written, and enters clk_dac through two registers.
set_false_path -from [get_cells ctrl.cal_done*] -to [get_cells datapath.done_sync*]

# cal_mode and the SAR code change only during calibration, when clk_dac may be stopped and the
# drivers follow their inputs. cal_mode falls once at its end, with the table already valid.
set_false_path -from [get_cells {ctrl.cal_mode* ctrl.sar_code*}] -to [get_ports {therm* lsb* cal_code*}]
