Ebecal output steps of the current cells and their drivers for the model
.include $ROOT/circuits/ebecal_cells.spice
.include $ROOT/circuits/ebecal_driver.spice
.include $ROOT/circuits/ebecal_clock.spice

* current cells first, so that they draw the same mismatch as the core of the calibration deck
Xcells outp outn iref tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa lp0 lp1 lp2 lp3 lp4 lp5 ln0 ln1 ln2 ln3 ln4 ln5 vssa vdda vssa cp0 cp1 cp2 cp3 cp4 cp5 cp6 cn0 cn1 cn2 cn3 cn4 cn5 cn6 vssa vdda vssa vdda cmp vdda vssa ebecal_cells

* supplies and reference current
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vssa vssa 0 0
Iref iref 0 50u

* outputs as in the rig, 50 ohm to vdda and 1 pF each, with ammeters
Vmp vdda loadp 0
XRp loadp outp sky130_fd_pr__res_generic_po w=5 l=5.2
XCp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vmn vdda loadn 0
XRn loadn outn sky130_fd_pr__res_generic_po w=5 l=5.2
XCn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* clk_dac through its pin buffer, falling edges at 3, 7, 11 ns and so on
Vclk clk_source 0 pulse(0 {vddd} 1n 0.1n 0.1n 1.9n 4n)
Rclk clk_source clk_dac 50
Xpin_clk clk_dac vssa vssa vddd vddd clk_dac_i sky130_fd_sc_hd__clkbuf_4
Xclock clk_dac_i vssa master_open master_hold slave_open slave_hold vdda vssa ebecal_clock

* codes as the output register drives them, through one kit buffer a driver
* The sources are written for each run: 0, 1023, 0, 511, 512 and 511 at the falling edges from 3 ns.
Xbuf_therm0 therm0 vssa vssa vddd vddd d_therm0 sky130_fd_sc_hd__buf_1
Xbuf_therm1 therm1 vssa vssa vddd vddd d_therm1 sky130_fd_sc_hd__buf_1
Xbuf_therm2 therm2 vssa vssa vddd vddd d_therm2 sky130_fd_sc_hd__buf_1
Xbuf_therm3 therm3 vssa vssa vddd vddd d_therm3 sky130_fd_sc_hd__buf_1
Xbuf_therm4 therm4 vssa vssa vddd vddd d_therm4 sky130_fd_sc_hd__buf_1
Xbuf_therm5 therm5 vssa vssa vddd vddd d_therm5 sky130_fd_sc_hd__buf_1
Xbuf_therm6 therm6 vssa vssa vddd vddd d_therm6 sky130_fd_sc_hd__buf_1
Xbuf_therm7 therm7 vssa vssa vddd vddd d_therm7 sky130_fd_sc_hd__buf_1
Xbuf_therm8 therm8 vssa vssa vddd vddd d_therm8 sky130_fd_sc_hd__buf_1
Xbuf_therm9 therm9 vssa vssa vddd vddd d_therm9 sky130_fd_sc_hd__buf_1
Xbuf_therm10 therm10 vssa vssa vddd vddd d_therm10 sky130_fd_sc_hd__buf_1
Xbuf_therm11 therm11 vssa vssa vddd vddd d_therm11 sky130_fd_sc_hd__buf_1
Xbuf_therm12 therm12 vssa vssa vddd vddd d_therm12 sky130_fd_sc_hd__buf_1
Xbuf_therm13 therm13 vssa vssa vddd vddd d_therm13 sky130_fd_sc_hd__buf_1
Xbuf_therm14 therm14 vssa vssa vddd vddd d_therm14 sky130_fd_sc_hd__buf_1
Xbuf_lsb0 lsb0 vssa vssa vddd vddd d_lsb0 sky130_fd_sc_hd__buf_1
Xbuf_lsb1 lsb1 vssa vssa vddd vddd d_lsb1 sky130_fd_sc_hd__buf_1
Xbuf_lsb2 lsb2 vssa vssa vddd vddd d_lsb2 sky130_fd_sc_hd__buf_1
Xbuf_lsb3 lsb3 vssa vssa vddd vddd d_lsb3 sky130_fd_sc_hd__buf_1
Xbuf_lsb4 lsb4 vssa vssa vddd vddd d_lsb4 sky130_fd_sc_hd__buf_1
Xbuf_lsb5 lsb5 vssa vssa vddd vddd d_lsb5 sky130_fd_sc_hd__buf_1

* unit and leg drivers, force inputs low in normal operation
Xdrv_u0 d_therm0 vssa master_open master_hold slave_open slave_hold tp0 tn0 vdda vssa ebecal_driver
Xdrv_u1 d_therm1 vssa master_open master_hold slave_open slave_hold tp1 tn1 vdda vssa ebecal_driver
Xdrv_u2 d_therm2 vssa master_open master_hold slave_open slave_hold tp2 tn2 vdda vssa ebecal_driver
Xdrv_u3 d_therm3 vssa master_open master_hold slave_open slave_hold tp3 tn3 vdda vssa ebecal_driver
Xdrv_u4 d_therm4 vssa master_open master_hold slave_open slave_hold tp4 tn4 vdda vssa ebecal_driver
Xdrv_u5 d_therm5 vssa master_open master_hold slave_open slave_hold tp5 tn5 vdda vssa ebecal_driver
Xdrv_u6 d_therm6 vssa master_open master_hold slave_open slave_hold tp6 tn6 vdda vssa ebecal_driver
Xdrv_u7 d_therm7 vssa master_open master_hold slave_open slave_hold tp7 tn7 vdda vssa ebecal_driver
Xdrv_u8 d_therm8 vssa master_open master_hold slave_open slave_hold tp8 tn8 vdda vssa ebecal_driver
Xdrv_u9 d_therm9 vssa master_open master_hold slave_open slave_hold tp9 tn9 vdda vssa ebecal_driver
Xdrv_u10 d_therm10 vssa master_open master_hold slave_open slave_hold tp10 tn10 vdda vssa ebecal_driver
Xdrv_u11 d_therm11 vssa master_open master_hold slave_open slave_hold tp11 tn11 vdda vssa ebecal_driver
Xdrv_u12 d_therm12 vssa master_open master_hold slave_open slave_hold tp12 tn12 vdda vssa ebecal_driver
Xdrv_u13 d_therm13 vssa master_open master_hold slave_open slave_hold tp13 tn13 vdda vssa ebecal_driver
Xdrv_u14 d_therm14 vssa master_open master_hold slave_open slave_hold tp14 tn14 vdda vssa ebecal_driver
Xdrv_l0 d_lsb0 vssa master_open master_hold slave_open slave_hold lp0 ln0 vdda vssa ebecal_driver
Xdrv_l1 d_lsb1 vssa master_open master_hold slave_open slave_hold lp1 ln1 vdda vssa ebecal_driver
Xdrv_l2 d_lsb2 vssa master_open master_hold slave_open slave_hold lp2 ln2 vdda vssa ebecal_driver
Xdrv_l3 d_lsb3 vssa master_open master_hold slave_open slave_hold lp3 ln3 vdda vssa ebecal_driver
Xdrv_l4 d_lsb4 vssa master_open master_hold slave_open slave_hold lp4 ln4 vdda vssa ebecal_driver
Xdrv_l5 d_lsb5 vssa master_open master_hold slave_open slave_hold lp5 ln5 vdda vssa ebecal_driver

* calibration DAC at code 64, its gates at the drivers' DC levels
Vcp0 cp0 0 0
Vcn0 cn0 0 {vdd}
Vcp1 cp1 0 0
Vcn1 cn1 0 {vdd}
Vcp2 cp2 0 0
Vcn2 cn2 0 {vdd}
Vcp3 cp3 0 0
Vcn3 cn3 0 {vdd}
Vcp4 cp4 0 0
Vcn4 cn4 0 {vdd}
Vcp5 cp5 0 0
Vcn5 cn5 0 {vdd}
Vcp6 cp6 0 {vdd}
Vcn6 cn6 0 0

* dummy gates of the lighter copies
* A unit's switch gates set the drivers' delay. Every other copy but leg 5's gets a dummy gate on each output,
* at 4.5 ps a um, so that its clock-to-switch delay matches a unit's.
XMD_l0p vssa lp0 vssa vssa sky130_fd_pr__nfet_01v8 w=5.83 l=0.5 ad=1.691 as=1.691 pd=12.24 ps=12.24 $ matches the delay of leg 0 to a unit's
XMD_l0n vssa ln0 vssa vssa sky130_fd_pr__nfet_01v8 w=5.83 l=0.5 ad=1.691 as=1.691 pd=12.24 ps=12.24 $ same as the other output
XMD_l1p vssa lp1 vssa vssa sky130_fd_pr__nfet_01v8 w=5.68 l=0.5 ad=1.647 as=1.647 pd=11.94 ps=11.94 $ matches the delay of leg 1 to a unit's
XMD_l1n vssa ln1 vssa vssa sky130_fd_pr__nfet_01v8 w=5.68 l=0.5 ad=1.647 as=1.647 pd=11.94 ps=11.94 $ same as the other output
XMD_l2p vssa lp2 vssa vssa sky130_fd_pr__nfet_01v8 w=5.28 l=0.5 ad=1.531 as=1.531 pd=11.14 ps=11.14 $ matches the delay of leg 2 to a unit's
XMD_l2n vssa ln2 vssa vssa sky130_fd_pr__nfet_01v8 w=5.28 l=0.5 ad=1.531 as=1.531 pd=11.14 ps=11.14 $ same as the other output
XMD_l3p vssa lp3 vssa vssa sky130_fd_pr__nfet_01v8 w=4.48 l=0.5 ad=1.299 as=1.299 pd=9.54 ps=9.54 $ matches the delay of leg 3 to a unit's
XMD_l3n vssa ln3 vssa vssa sky130_fd_pr__nfet_01v8 w=4.48 l=0.5 ad=1.299 as=1.299 pd=9.54 ps=9.54 $ same as the other output
XMD_l4p vssa lp4 vssa vssa sky130_fd_pr__nfet_01v8 w=2.88 l=0.5 ad=0.8352 as=0.8352 pd=6.34 ps=6.34 $ matches the delay of leg 4 to a unit's
XMD_l4n vssa ln4 vssa vssa sky130_fd_pr__nfet_01v8 w=2.88 l=0.5 ad=0.8352 as=0.8352 pd=6.34 ps=6.34 $ same as the other output

* tighten the tolerance
* The step areas are read to a few fC out of a 8 mA differential step, which the default reltol would blur.
.options reltol=1e-4
.tran 20p 27.5n

.control
save clk_dac i(vmp) i(vmn)
run

* write the waveforms for the model testbench
let diff = i(vmp) - i(vmn)
set wr_singlescale
set wr_vecnames
wrdata model_step.txt clk_dac diff
rusage all
.endc
.end
