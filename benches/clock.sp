driver clock gate stopped high, then calibration
.include $ROOT/circuits/ebecal_unit.spice

* supplies and bias
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IREF iref 0 50u
XBIAS iref sense vgate vcas vsplit vbn vdda 0 ebecal_bias
XOPA sense iref vgate vbn vdda 0 ebecal_opamp

* clk_dac runs for six cycles, then stops high after the rising edge at 25 ns
VCLK clk_src 0 PWL(0 0 1n 0 1.1n {vddd} 3n {vddd} 3.1n 0 5n 0 5.1n {vddd} 7n {vddd} 7.1n 0 9n 0 9.1n {vddd}
+ 11n {vddd} 11.1n 0 13n 0 13.1n {vddd} 15n {vddd} 15.1n 0 17n 0 17.1n {vddd} 19n {vddd} 19.1n 0
+ 21n 0 21.1n {vddd} 23n {vddd} 23.1n 0 25n 0 25.1n {vddd})
RCLK clk_src clk_pin 50
XPIN clk_pin 0 0 vddd vddd clk_i sky130_fd_sc_hd__clkbuf_4

* cal_mode rises at 35 ns, through the core's buffer and wire
VCAL cal_src 0 PWL(0 0 35n 0 35.1n {vddd})
RCAL cal_src cal_pin 100
XCALBUF cal_pin 0 0 vddd vddd cal sky130_fd_sc_hd__buf_2
CWCAL cal 0 60f

* data 0.3 ns after each rising edge, as the output register drives it; then two codes in calibration
VD d_src 0 PWL(0 0 1.3n 0 1.4n {vddd} 5.3n {vddd} 5.4n 0 9.3n 0 9.4n {vddd} 13.3n {vddd} 13.4n 0
+ 17.3n 0 17.4n {vddd} 25.3n {vddd} 25.4n 0 50n 0 50.1n {vddd} 65n {vddd} 65.1n 0)
RD d_src d_pin 50
XDBUF d_pin 0 0 vddd vddd d sky130_fd_sc_hd__buf_2

* clock gate and phases
XCLOCK clk_i cal master_open master_hold slave_open slave_hold vdda 0 ebecal_clock

* driver under test, on the switch gates of one unit
XDRV d 0 master_open master_hold slave_open slave_hold swp swn vdda 0 ebecal_driver
XUNIT outp outn bus_u swp swn 0 vgate vcas 0 ebecal_unit
XRP vdda outp sky130_fd_pr__res_generic_po w=4 l=4.1
XRN vdda outn sky130_fd_pr__res_generic_po w=4 l=4.1
XRU vdda bus_u 0 sky130_fd_pr__res_high_po w=5.73 l=26.11

* pass gates of the other 27 drivers on the phase lines, half their data low and half high
XMON0 0 master_open 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
XMON1 vdda master_open vdda 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=13
XMHP0 0 master_hold 0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
XMHP1 vdda master_hold vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=13
XSON0 0 slave_open 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
XSON1 vdda slave_open vdda 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=13
XSHP0 0 slave_hold 0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
XSHP1 vdda slave_hold vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=13

.control
save v(vdda) v(vddd) v(clk_pin) v(cal) v(d) v(swp) v(master_open) v(master_hold) v(slave_open) v(slave_hold)
tran 20p 80n
meas tran supply find v(vdda) at=1n
meas tran logic_supply find v(vddd) at=1n
let half = 0.5*supply
let logic_half = 0.5*logic_supply

* clock pin to switch gate in normal operation, swp rising at 11 ns and falling at 15 ns
meas tran fall_rise when v(clk_pin)=logic_half fall=3
meas tran fall_fall when v(clk_pin)=logic_half fall=4
meas tran swp_rise when v(swp)=half rise=1 from=10.5n
meas tran swp_fall when v(swp)=half fall=1 from=14.5n
let clock_to_rise_ns = 1e9*(swp_rise - fall_rise)
let clock_to_fall_ns = 1e9*(swp_fall - fall_fall)

* phase lines after the falling edge at 11 ns and the rising edge at 13 ns
meas tran slave_open_fall_edge when v(slave_open)=half rise=1 from=10.5n
meas tran slave_hold_fall_edge when v(slave_hold)=half fall=1 from=10.5n
meas tran master_open_fall_edge when v(master_open)=half fall=1 from=10.5n
meas tran master_hold_fall_edge when v(master_hold)=half rise=1 from=10.5n
meas tran rise_edge when v(clk_pin)=logic_half rise=4
meas tran slave_open_rise_edge when v(slave_open)=half fall=1 from=12.5n
meas tran slave_hold_rise_edge when v(slave_hold)=half rise=1 from=12.5n
meas tran master_open_rise_edge when v(master_open)=half rise=1 from=12.5n
meas tran master_hold_rise_edge when v(master_hold)=half fall=1 from=12.5n
let after_fall = vector(4)
let after_fall[0] = slave_open_fall_edge - fall_rise
let after_fall[1] = slave_hold_fall_edge - fall_rise
let after_fall[2] = master_open_fall_edge - fall_rise
let after_fall[3] = master_hold_fall_edge - fall_rise
let after_rise = vector(4)
let after_rise[0] = slave_open_rise_edge - rise_edge
let after_rise[1] = slave_hold_rise_edge - rise_edge
let after_rise[2] = master_open_rise_edge - rise_edge
let after_rise[3] = master_hold_rise_edge - rise_edge
let phase_delay_ps = 1e12*vecmax(after_fall)
let phase_skew_fall_ps = 1e12*(vecmax(after_fall) - vecmin(after_fall))
let phase_skew_rise_ps = 1e12*(vecmax(after_rise) - vecmin(after_rise))

* the stopped clock holds swp high until cal rises, then swp follows d
meas tran held find v(swp) at=34n
meas tran after_cal find v(swp) at=49n
meas tran after_rise_code find v(swp) at=64n
meas tran after_fall_code find v(swp) at=79n
let stale_before_cal = held gt half
let slave_follows = (after_cal lt half) * (after_rise_code gt half) * (after_fall_code lt half)
print stale_before_cal slave_follows

* delays from cal and from d to swp in calibration
meas tran cal_rise when v(cal)=logic_half rise=1
meas tran stale_fall when v(swp)=half fall=1 from=35n
meas tran d_rise when v(d)=logic_half rise=1 from=49n
meas tran follow_rise when v(swp)=half rise=1 from=49n
meas tran d_fall when v(d)=logic_half fall=1 from=64n
meas tran follow_fall when v(swp)=half fall=1 from=64n
let cal_delay_ns = 1e9*(stale_fall - cal_rise)
let follow = vector(2)
let follow[0] = follow_rise - d_rise
let follow[1] = follow_fall - d_fall
let follow_delay_ns = 1e9*vecmax(follow)
print cal_delay_ns follow_delay_ns
print clock_to_rise_ns clock_to_fall_ns phase_delay_ps phase_skew_fall_ps phase_skew_rise_ps

* report the simulation cost
rusage all
rusage all > rusage.txt
shell sed -n -e s/^Transient.timepoints/timepoints/p -e s/^Total.iterations/newton_iterations/p -e s/^Total.analysis.time.*.seconds./cpu_s/p rusage.txt
.endc
.end
