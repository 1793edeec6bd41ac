Drawn unit array alone: full-scale step through the real drivers
.include $ROOT/circuits/ebecal_driver.spice
.include $ROOT/circuits/ebecal_clock.spice
.include $ROOT/circuits/ebecal_bias.spice
.include $ROOT/circuits/ebecal_opamp.spice

* supplies and bias
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IREF iref 0 50u
XBIAS iref sense vgate vcas vsplit vbn vdda 0 ebecal_bias
XOPA sense iref vgate vbn vdda 0 ebecal_opamp

* clk_dac at 250 MHz through the pin buffer, falling edges at 3, 7, 11 ns and so on
VCLK clk_src 0 pulse(0 {vddd} 1n 0.1n 0.1n 1.9n 4n)
RCLK clk_src clk_pin 50
XPIN clk_pin 0 0 vddd vddd clk_i sky130_fd_sc_hd__clkbuf_4
XCLOCK clk_i 0 master_open master_hold slave_open slave_hold vdda 0 ebecal_clock

* thermometer code 0, then 15 units from the edge at 7 ns, and 0 again from the edge at 15 ns
* The data moves 0.3 ns after a rising edge, as the output register drives it, through one buffer a driver.
VD d_src 0 pwl(0 0 5.3n 0 5.4n {vddd} 13.3n {vddd} 13.4n 0)
RD d_src d_pin 50
XB0 d_pin 0 0 vddd vddd d0 sky130_fd_sc_hd__buf_2
XB1 d_pin 0 0 vddd vddd d1 sky130_fd_sc_hd__buf_2
XB2 d_pin 0 0 vddd vddd d2 sky130_fd_sc_hd__buf_2
XB3 d_pin 0 0 vddd vddd d3 sky130_fd_sc_hd__buf_2
XB4 d_pin 0 0 vddd vddd d4 sky130_fd_sc_hd__buf_2
XB5 d_pin 0 0 vddd vddd d5 sky130_fd_sc_hd__buf_2
XB6 d_pin 0 0 vddd vddd d6 sky130_fd_sc_hd__buf_2
XB7 d_pin 0 0 vddd vddd d7 sky130_fd_sc_hd__buf_2
XB8 d_pin 0 0 vddd vddd d8 sky130_fd_sc_hd__buf_2
XB9 d_pin 0 0 vddd vddd d9 sky130_fd_sc_hd__buf_2
XB10 d_pin 0 0 vddd vddd d10 sky130_fd_sc_hd__buf_2
XB11 d_pin 0 0 vddd vddd d11 sky130_fd_sc_hd__buf_2
XB12 d_pin 0 0 vddd vddd d12 sky130_fd_sc_hd__buf_2
XB13 d_pin 0 0 vddd vddd d13 sky130_fd_sc_hd__buf_2
XB14 d_pin 0 0 vddd vddd d14 sky130_fd_sc_hd__buf_2

* unit drivers
XDRV0 d0 0 master_open master_hold slave_open slave_hold tp0 tn0 vdda 0 ebecal_driver
XDRV1 d1 0 master_open master_hold slave_open slave_hold tp1 tn1 vdda 0 ebecal_driver
XDRV2 d2 0 master_open master_hold slave_open slave_hold tp2 tn2 vdda 0 ebecal_driver
XDRV3 d3 0 master_open master_hold slave_open slave_hold tp3 tn3 vdda 0 ebecal_driver
XDRV4 d4 0 master_open master_hold slave_open slave_hold tp4 tn4 vdda 0 ebecal_driver
XDRV5 d5 0 master_open master_hold slave_open slave_hold tp5 tn5 vdda 0 ebecal_driver
XDRV6 d6 0 master_open master_hold slave_open slave_hold tp6 tn6 vdda 0 ebecal_driver
XDRV7 d7 0 master_open master_hold slave_open slave_hold tp7 tn7 vdda 0 ebecal_driver
XDRV8 d8 0 master_open master_hold slave_open slave_hold tp8 tn8 vdda 0 ebecal_driver
XDRV9 d9 0 master_open master_hold slave_open slave_hold tp9 tn9 vdda 0 ebecal_driver
XDRV10 d10 0 master_open master_hold slave_open slave_hold tp10 tn10 vdda 0 ebecal_driver
XDRV11 d11 0 master_open master_hold slave_open slave_hold tp11 tn11 vdda 0 ebecal_driver
XDRV12 d12 0 master_open master_hold slave_open slave_hold tp12 tn12 vdda 0 ebecal_driver
XDRV13 d13 0 master_open master_hold slave_open slave_hold tp13 tn13 vdda 0 ebecal_driver
XDRV14 d14 0 master_open master_hold slave_open slave_hold tp14 tn14 vdda 0 ebecal_driver

* pass gates of the other 13 drivers on the phase lines, their data low
XMON 0 master_open 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=13
XMHP 0 master_hold 0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=13
XSON 0 slave_open 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=13
XSHP 0 slave_hold 0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=13

* drawn array, bus switches off
XARRAY outp outn bus_u nref
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vgate vcas 0 ebecal_array

* outputs: 50 ohm to vdda and 1 pF each, with ammeters
VMP vdda loadp 0
XRP loadp outp sky130_fd_pr__res_generic_po w=4 l=4.1
XCP outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
VMN vdda loadn 0
XRN loadn outn sky130_fd_pr__res_generic_po w=4 l=4.1
XCN outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* The splitter is not in this testbench, so the reference returns to vdda through 50 ohm,
* and the idle bus through a comparator load.
XRREF vdda nref sky130_fd_pr__res_generic_po w=4 l=4.1
XRU vdda bus_u 0 sky130_fd_pr__res_high_po w=5.73 l=26.11

* tighten the tolerance
* Half an LSB is 3.9 uA of a 7.5 mA differential step, which the default reltol would blur.
* The wiring extracted with resistance holds resistors from milliohms to teraohms. At the default
* pivot threshold the same netlist, its nodes only numbered apart, took 1,760 or 13,819 Newton
* iterations for the first 3 ns; pivrel=0.1 took 1,340. Newton also chased the default 1 pA
* absolute tolerance, and 10 nA (0.003 LSB) gave the same settling within 0.02 ns as 100 nA.
.options reltol=1e-5 abstol=1e-8 vntol=1e-5 pivrel=0.1 klu
.tran 20p 23n

.control
save clk_pin d_pin vgate vcas i(vmp) i(vmn) tp7 tn7
run

* write the waveforms for measure/array_step.py
let diff = i(vmp) - i(vmn)
set wr_singlescale
set wr_vecnames
wrdata array_step.txt clk_pin d_pin diff vgate vcas tp7 tn7

* report the simulation cost
rusage all
rusage all > rusage.txt
shell sed -n -e s/^Transient.timepoints/timepoints/p -e s/^Total.iterations/newton_iterations/p -e s/^Total.analysis.time.*.seconds./cpu_s/p rusage.txt
.endc
.end
