* Ebecal converter core
.subckt ebecal_core vdda vssa vddd vssd outp outn iref clk_dac clk_cal rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 clk_dac_i clk_cal_i rst_n_i code0_i code1_i code2_i code3_i code4_i code5_i code6_i code7_i code8_i code9_i cmp therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 calc0 calc1 calc2 calc3 calc4 calc5 calc6 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 ref_on swap cal_mode cal_route done_in error_in cal_done cal_error

* current cells, bias loop and comparator, first so that their mismatch draws lead
Xcells outp outn iref tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9 d_sel10 d_sel11 d_sel12 d_sel13 d_sel14 lp0 lp1 lp2 lp3 lp4 lp5 ln0 ln1 ln2 ln3 ln4 ln5 vssa dn d_ref_on cp0 cp1 cp2 cp3 cp4 cp5 cp6 cn0 cn1 cn2 cn3 cn4 cn5 cn6 d_route d_routeb d_swap clk_cmp cmp vdda vssa ebecal_cells

* pin input buffers, whose outputs also feed the logic
Xpin_clk_dac clk_dac vssd vssd vddd vddd clk_dac_i sky130_fd_sc_hd__clkbuf_4 $ drives the logic's clock input and the driver clock gate
Xpin_clk_cal clk_cal vssd vssd vddd vddd clk_cal_i sky130_fd_sc_hd__clkbuf_4 $ drives the logic and the comparator latch
Xpin_rst_n rst_n vssd vssd vddd vddd rst_n_i sky130_fd_sc_hd__buf_1 $ one logic input
Xpin_code0 code0 vssd vssd vddd vddd code0_i sky130_fd_sc_hd__buf_1 $ one logic input
Xpin_code1 code1 vssd vssd vddd vddd code1_i sky130_fd_sc_hd__buf_1 $ one logic input
Xpin_code2 code2 vssd vssd vddd vddd code2_i sky130_fd_sc_hd__buf_1 $ one logic input
Xpin_code3 code3 vssd vssd vddd vddd code3_i sky130_fd_sc_hd__buf_1 $ one logic input
Xpin_code4 code4 vssd vssd vddd vddd code4_i sky130_fd_sc_hd__buf_1 $ one logic input
Xpin_code5 code5 vssd vssd vddd vddd code5_i sky130_fd_sc_hd__buf_1 $ one logic input
Xpin_code6 code6 vssd vssd vddd vddd code6_i sky130_fd_sc_hd__buf_1 $ one logic input
Xpin_code7 code7 vssd vssd vddd vddd code7_i sky130_fd_sc_hd__buf_1 $ one logic input
Xpin_code8 code8 vssd vssd vddd vddd code8_i sky130_fd_sc_hd__buf_1 $ one logic input
Xpin_code9 code9 vssd vssd vddd vddd code9_i sky130_fd_sc_hd__buf_1 $ one logic input

* logic outputs into the analog blocks
Xbuf_therm0 therm0 vssd vssd vddd vddd d_therm0 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_therm1 therm1 vssd vssd vddd vddd d_therm1 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_therm2 therm2 vssd vssd vddd vddd d_therm2 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_therm3 therm3 vssd vssd vddd vddd d_therm3 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_therm4 therm4 vssd vssd vddd vddd d_therm4 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_therm5 therm5 vssd vssd vddd vddd d_therm5 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_therm6 therm6 vssd vssd vddd vddd d_therm6 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_therm7 therm7 vssd vssd vddd vddd d_therm7 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_therm8 therm8 vssd vssd vddd vddd d_therm8 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_therm9 therm9 vssd vssd vddd vddd d_therm9 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_therm10 therm10 vssd vssd vddd vddd d_therm10 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_therm11 therm11 vssd vssd vddd vddd d_therm11 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_therm12 therm12 vssd vssd vddd vddd d_therm12 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_therm13 therm13 vssd vssd vddd vddd d_therm13 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_therm14 therm14 vssd vssd vddd vddd d_therm14 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_lsb0 lsb0 vssd vssd vddd vddd d_lsb0 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_lsb1 lsb1 vssd vssd vddd vddd d_lsb1 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_lsb2 lsb2 vssd vssd vddd vddd d_lsb2 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_lsb3 lsb3 vssd vssd vddd vddd d_lsb3 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_lsb4 lsb4 vssd vssd vddd vddd d_lsb4 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_lsb5 lsb5 vssd vssd vddd vddd d_lsb5 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_calc0 calc0 vssd vssd vddd vddd d_calc0 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_calc1 calc1 vssd vssd vddd vddd d_calc1 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_calc2 calc2 vssd vssd vddd vddd d_calc2 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_calc3 calc3 vssd vssd vddd vddd d_calc3 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_calc4 calc4 vssd vssd vddd vddd d_calc4 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_calc5 calc5 vssd vssd vddd vddd d_calc5 sky130_fd_sc_hd__buf_1 $ one driver input
Xbuf_calc6 calc6 vssd vssd vddd vddd d_calc6 sky130_fd_sc_hd__buf_1 $ one driver input
* Gates of bus switches, route switches and the comparator sit at the vdda level, as the drivers'
* outputs do, so that a gap between the two supplies moves no compared current.
Xbuf_sel0 sel0 vssa vssa vdda vdda d_sel0 sky130_fd_sc_hd__buf_2 $ a driver force input and the unit's 42 fF bus switch, static for a whole trial
Xbuf_sel1 sel1 vssa vssa vdda vdda d_sel1 sky130_fd_sc_hd__buf_2 $ a driver force input and the unit's 42 fF bus switch, static for a whole trial
Xbuf_sel2 sel2 vssa vssa vdda vdda d_sel2 sky130_fd_sc_hd__buf_2 $ a driver force input and the unit's 42 fF bus switch, static for a whole trial
Xbuf_sel3 sel3 vssa vssa vdda vdda d_sel3 sky130_fd_sc_hd__buf_2 $ a driver force input and the unit's 42 fF bus switch, static for a whole trial
Xbuf_sel4 sel4 vssa vssa vdda vdda d_sel4 sky130_fd_sc_hd__buf_2 $ a driver force input and the unit's 42 fF bus switch, static for a whole trial
Xbuf_sel5 sel5 vssa vssa vdda vdda d_sel5 sky130_fd_sc_hd__buf_2 $ a driver force input and the unit's 42 fF bus switch, static for a whole trial
Xbuf_sel6 sel6 vssa vssa vdda vdda d_sel6 sky130_fd_sc_hd__buf_2 $ a driver force input and the unit's 42 fF bus switch, static for a whole trial
Xbuf_sel7 sel7 vssa vssa vdda vdda d_sel7 sky130_fd_sc_hd__buf_2 $ a driver force input and the unit's 42 fF bus switch, static for a whole trial
Xbuf_sel8 sel8 vssa vssa vdda vdda d_sel8 sky130_fd_sc_hd__buf_2 $ a driver force input and the unit's 42 fF bus switch, static for a whole trial
Xbuf_sel9 sel9 vssa vssa vdda vdda d_sel9 sky130_fd_sc_hd__buf_2 $ a driver force input and the unit's 42 fF bus switch, static for a whole trial
Xbuf_sel10 sel10 vssa vssa vdda vdda d_sel10 sky130_fd_sc_hd__buf_2 $ a driver force input and the unit's 42 fF bus switch, static for a whole trial
Xbuf_sel11 sel11 vssa vssa vdda vdda d_sel11 sky130_fd_sc_hd__buf_2 $ a driver force input and the unit's 42 fF bus switch, static for a whole trial
Xbuf_sel12 sel12 vssa vssa vdda vdda d_sel12 sky130_fd_sc_hd__buf_2 $ a driver force input and the unit's 42 fF bus switch, static for a whole trial
Xbuf_sel13 sel13 vssa vssa vdda vdda d_sel13 sky130_fd_sc_hd__buf_2 $ a driver force input and the unit's 42 fF bus switch, static for a whole trial
Xbuf_sel14 sel14 vssa vssa vdda vdda d_sel14 sky130_fd_sc_hd__buf_2 $ a driver force input and the unit's 42 fF bus switch, static for a whole trial
Xbuf_ref_on ref_on vssa vssa vdda vdda d_ref_on sky130_fd_sc_hd__buf_8 $ six driver force inputs, the dump leg and the 115 fF bus switches of the legs
Xbuf_swap swap vssa vssa vdda vdda d_swap sky130_fd_sc_hd__buf_2 $ the comparator crossbar
Xbuf_cal_mode cal_mode vssa vssa vdda vdda d_cal sky130_fd_sc_hd__buf_2 $ the clock block's cal input and 60 fF of wire, static while clk_dac runs
Xbuf_route cal_route vssa vssa vdda vdda d_route sky130_fd_sc_hd__buf_2 $ the calibration DAC's bus route, 42 fF
Xinv_route cal_route vssa vssa vdda vdda d_routeb sky130_fd_sc_hd__inv_2 $ the calibration DAC's output route, 42 fF
Xbuf_done done_in vssd vssd vddd vddd cal_done sky130_fd_sc_hd__buf_1 $ output pin
Xbuf_error error_in vssd vssd vddd vddd cal_error sky130_fd_sc_hd__buf_1 $ output pin

* wiring estimates of the control nets
Cw_cal d_cal vssa 60f $ wiring estimate, 300 um along the drivers
Cw_ref_on d_ref_on vssa 20f $ wiring estimate, 100 um

* driver clock
Xclock clk_dac_i d_cal master_open master_hold slave_open slave_hold vdda vssa ebecal_clock

* MSB unit drivers
Xdrv_u0 d_therm0 d_sel0 master_open master_hold slave_open slave_hold tp0 tn0 vdda vssa ebecal_driver
Xdrv_u1 d_therm1 d_sel1 master_open master_hold slave_open slave_hold tp1 tn1 vdda vssa ebecal_driver
Xdrv_u2 d_therm2 d_sel2 master_open master_hold slave_open slave_hold tp2 tn2 vdda vssa ebecal_driver
Xdrv_u3 d_therm3 d_sel3 master_open master_hold slave_open slave_hold tp3 tn3 vdda vssa ebecal_driver
Xdrv_u4 d_therm4 d_sel4 master_open master_hold slave_open slave_hold tp4 tn4 vdda vssa ebecal_driver
Xdrv_u5 d_therm5 d_sel5 master_open master_hold slave_open slave_hold tp5 tn5 vdda vssa ebecal_driver
Xdrv_u6 d_therm6 d_sel6 master_open master_hold slave_open slave_hold tp6 tn6 vdda vssa ebecal_driver
Xdrv_u7 d_therm7 d_sel7 master_open master_hold slave_open slave_hold tp7 tn7 vdda vssa ebecal_driver
Xdrv_u8 d_therm8 d_sel8 master_open master_hold slave_open slave_hold tp8 tn8 vdda vssa ebecal_driver
Xdrv_u9 d_therm9 d_sel9 master_open master_hold slave_open slave_hold tp9 tn9 vdda vssa ebecal_driver
Xdrv_u10 d_therm10 d_sel10 master_open master_hold slave_open slave_hold tp10 tn10 vdda vssa ebecal_driver
Xdrv_u11 d_therm11 d_sel11 master_open master_hold slave_open slave_hold tp11 tn11 vdda vssa ebecal_driver
Xdrv_u12 d_therm12 d_sel12 master_open master_hold slave_open slave_hold tp12 tn12 vdda vssa ebecal_driver
Xdrv_u13 d_therm13 d_sel13 master_open master_hold slave_open slave_hold tp13 tn13 vdda vssa ebecal_driver
Xdrv_u14 d_therm14 d_sel14 master_open master_hold slave_open slave_hold tp14 tn14 vdda vssa ebecal_driver

* splitter leg drivers
Xdrv_l0 d_lsb0 d_ref_on master_open master_hold slave_open slave_hold lp0 ln0 vdda vssa ebecal_driver
Xdrv_l1 d_lsb1 d_ref_on master_open master_hold slave_open slave_hold lp1 ln1 vdda vssa ebecal_driver
Xdrv_l2 d_lsb2 d_ref_on master_open master_hold slave_open slave_hold lp2 ln2 vdda vssa ebecal_driver
Xdrv_l3 d_lsb3 d_ref_on master_open master_hold slave_open slave_hold lp3 ln3 vdda vssa ebecal_driver
Xdrv_l4 d_lsb4 d_ref_on master_open master_hold slave_open slave_hold lp4 ln4 vdda vssa ebecal_driver
Xdrv_l5 d_lsb5 d_ref_on master_open master_hold slave_open slave_hold lp5 ln5 vdda vssa ebecal_driver

* dump leg, held on outn
* It never switches with the clock, so it needs no driver. Its outp switch is held off, and ref_on moves it
* off outn as slowly as a driver's force-off device would, while the reference is on the bus.
XMdump_on dn d_ref_on vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a driver's two 12 um pull-up pfets in series
XMdump_off dn d_ref_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a driver's force-off device

* calibration DAC drivers
Xdrv_c0 d_calc0 vssa master_open master_hold slave_open slave_hold cp0 cn0 vdda vssa ebecal_driver
Xdrv_c1 d_calc1 vssa master_open master_hold slave_open slave_hold cp1 cn1 vdda vssa ebecal_driver
Xdrv_c2 d_calc2 vssa master_open master_hold slave_open slave_hold cp2 cn2 vdda vssa ebecal_driver
Xdrv_c3 d_calc3 vssa master_open master_hold slave_open slave_hold cp3 cn3 vdda vssa ebecal_driver
Xdrv_c4 d_calc4 vssa master_open master_hold slave_open slave_hold cp4 cn4 vdda vssa ebecal_driver
Xdrv_c5 d_calc5 vssa master_open master_hold slave_open slave_hold cp5 cn5 vdda vssa ebecal_driver
Xdrv_c6 d_calc6 vssa master_open master_hold slave_open slave_hold cp6 cn6 vdda vssa ebecal_driver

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
XMD_c0p vssa cp0 vssa vssa sky130_fd_pr__nfet_01v8 w=5.93 l=0.5 ad=1.72 as=1.72 pd=12.44 ps=12.44 $ matches the delay of cell 0 to a unit's
XMD_c0n vssa cn0 vssa vssa sky130_fd_pr__nfet_01v8 w=5.93 l=0.5 ad=1.72 as=1.72 pd=12.44 ps=12.44 $ same as the other output
XMD_c1p vssa cp1 vssa vssa sky130_fd_pr__nfet_01v8 w=5.93 l=0.5 ad=1.72 as=1.72 pd=12.44 ps=12.44 $ matches the delay of cell 1 to a unit's
XMD_c1n vssa cn1 vssa vssa sky130_fd_pr__nfet_01v8 w=5.93 l=0.5 ad=1.72 as=1.72 pd=12.44 ps=12.44 $ same as the other output
XMD_c2p vssa cp2 vssa vssa sky130_fd_pr__nfet_01v8 w=5.93 l=0.5 ad=1.72 as=1.72 pd=12.44 ps=12.44 $ matches the delay of cell 2 to a unit's
XMD_c2n vssa cn2 vssa vssa sky130_fd_pr__nfet_01v8 w=5.93 l=0.5 ad=1.72 as=1.72 pd=12.44 ps=12.44 $ same as the other output
XMD_c3p vssa cp3 vssa vssa sky130_fd_pr__nfet_01v8 w=5.83 l=0.5 ad=1.691 as=1.691 pd=12.24 ps=12.24 $ matches the delay of cell 3 to a unit's
XMD_c3n vssa cn3 vssa vssa sky130_fd_pr__nfet_01v8 w=5.83 l=0.5 ad=1.691 as=1.691 pd=12.24 ps=12.24 $ same as the other output
XMD_c4p vssa cp4 vssa vssa sky130_fd_pr__nfet_01v8 w=5.68 l=0.5 ad=1.647 as=1.647 pd=11.94 ps=11.94 $ matches the delay of cell 4 to a unit's
XMD_c4n vssa cn4 vssa vssa sky130_fd_pr__nfet_01v8 w=5.68 l=0.5 ad=1.647 as=1.647 pd=11.94 ps=11.94 $ same as the other output
XMD_c5p vssa cp5 vssa vssa sky130_fd_pr__nfet_01v8 w=5.23 l=0.5 ad=1.517 as=1.517 pd=11.04 ps=11.04 $ matches the delay of cell 5 to a unit's
XMD_c5n vssa cn5 vssa vssa sky130_fd_pr__nfet_01v8 w=5.23 l=0.5 ad=1.517 as=1.517 pd=11.04 ps=11.04 $ same as the other output
XMD_c6p vssa cp6 vssa vssa sky130_fd_pr__nfet_01v8 w=4.53 l=0.5 ad=1.314 as=1.314 pd=9.64 ps=9.64 $ matches the delay of cell 6 to a unit's
XMD_c6n vssa cn6 vssa vssa sky130_fd_pr__nfet_01v8 w=4.53 l=0.5 ad=1.314 as=1.314 pd=9.64 ps=9.64 $ same as the other output

* comparator clock, running only while the reference is on the bus
* The AND gate opens right after the rising edge that raises ref_on, so the first trial keeps its full reset phase.
Xgate_cmp clk_cal_i d_ref_on vssa vssa vdda vdda clk_cmp sky130_fd_sc_hd__and2_2 $ one comparator clock input
.ends ebecal_core
