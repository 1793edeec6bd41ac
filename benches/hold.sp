driver hold time with clk_dac stopped
.include $ROOT/circuits/ebecal_unit.spice

* supplies and bias
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IREF iref 0 50u
XBIAS iref sense vgate vcas vsplit vbn vdda 0 ebecal_bias
XOPA sense iref vgate vbn vdda 0 ebecal_opamp

* one driver, its clock generator and one unit's switches
* The clock runs from 1 ns and stops after its falling edge at 23 ns or its rising edge at 25 ns. The data
* holds one level from the start and takes the other at 25.4 ns, so the stopped driver must keep a stale
* state against its own input. The clock runs again for one cycle at 60 us, so every case ends with the
* driver following its data, and a hold time of 60 us means that the state was kept through the stop.
.subckt held clk_src d_src swp swn vdda vddd vgate vcas
RCLK clk_src clk_pin 50
XPIN clk_pin 0 0 vddd vddd clk_i sky130_fd_sc_hd__clkbuf_4
RD d_src d_pin 50
XDBUF d_pin 0 0 vddd vddd d sky130_fd_sc_hd__buf_2
XCLOCK clk_i 0 master_open master_hold slave_open slave_hold vdda 0 ebecal_clock
XDRV d 0 master_open master_hold slave_open slave_hold swp swn vdda 0 ebecal_driver
XUNIT outp outn bus_u swp swn 0 vgate vcas 0 ebecal_unit
XRP vdda outp sky130_fd_pr__res_generic_po w=4 l=4.1
XRN vdda outn sky130_fd_pr__res_generic_po w=4 l=4.1
XRU vdda bus_u 0 sky130_fd_pr__res_high_po w=5.73 l=26.11
.ends held

* clocks stopped low and stopped high
VLOW clk_low 0 PWL(0 0 1n 0 1.1n {vddd} 3n {vddd} 3.1n 0 5n 0 5.1n {vddd} 7n {vddd} 7.1n 0 9n 0 9.1n {vddd}
+ 11n {vddd} 11.1n 0 13n 0 13.1n {vddd} 15n {vddd} 15.1n 0 17n 0 17.1n {vddd} 19n {vddd} 19.1n 0
+ 21n 0 21.1n {vddd} 23n {vddd} 23.1n 0 60u 0 60.0001u {vddd} 60.002u {vddd} 60.0021u 0)
VHIGH clk_high 0 PWL(0 0 1n 0 1.1n {vddd} 3n {vddd} 3.1n 0 5n 0 5.1n {vddd} 7n {vddd} 7.1n 0 9n 0 9.1n {vddd}
+ 11n {vddd} 11.1n 0 13n 0 13.1n {vddd} 15n {vddd} 15.1n 0 17n 0 17.1n {vddd} 19n {vddd} 19.1n 0
+ 21n 0 21.1n {vddd} 23n {vddd} 23.1n 0 25n 0 25.1n {vddd} 60u {vddd} 60.0001u 0 60.002u 0 60.0021u {vddd})

* data that turns against the held state
VFALL d_fall 0 PWL(0 {vddd} 25.4n {vddd} 25.5n 0)
VRISE d_rise 0 PWL(0 0 25.4n 0 25.5n {vddd})

* four cases: clock low or high, holding a one or a zero
XLOW1 clk_low d_fall swp_low1 swn_low1 vdda vddd vgate vcas held
XLOW0 clk_low d_rise swp_low0 swn_low0 vdda vddd vgate vcas held
XHIGH1 clk_high d_fall swp_high1 swn_high1 vdda vddd vgate vcas held
XHIGH0 clk_high d_rise swp_high0 swn_high0 vdda vddd vgate vcas held

.control
save v(vdda) v(swp_low1) v(swp_low0) v(swp_high1) v(swp_high0)
tran 1n 60.01u 0 20n
meas tran supply find v(vdda) at=1n
let half = 0.5*supply

* states before the data turns
meas tran low1_start find v(swp_low1) at=25n
meas tran low0_start find v(swp_low0) at=25n
meas tran high1_start find v(swp_high1) at=25.3n
meas tran high0_start find v(swp_high0) at=25.3n
let held_states = (low1_start gt half) * (low0_start lt half) * (high1_start gt half) * (high0_start lt half)
print held_states

* time from the data's turn until the stale state is lost
meas tran low1_lost when v(swp_low1)=half fall=1 from=25.5n
meas tran low0_lost when v(swp_low0)=half rise=1 from=25.5n
meas tran high1_lost when v(swp_high1)=half fall=1 from=25.5n
meas tran high0_lost when v(swp_high0)=half rise=1 from=25.5n
let hold_low1_us = 1e6*(low1_lost - 25.5n)
let hold_low0_us = 1e6*(low0_lost - 25.5n)
let hold_high1_us = 1e6*(high1_lost - 25.5n)
let hold_high0_us = 1e6*(high0_lost - 25.5n)
let hold_us = min(min(hold_low1_us, hold_low0_us), min(hold_high1_us, hold_high0_us))
print hold_low1_us hold_low0_us hold_high1_us hold_high0_us hold_us

* report the simulation cost
rusage all
rusage all > rusage.txt
shell sed -n -e s/^Transient.timepoints/timepoints/p -e s/^Total.iterations/newton_iterations/p -e s/^Total.analysis.time.*.seconds./cpu_s/p rusage.txt
.endc
.end
