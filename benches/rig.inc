* Testbench rig around the converter core
* The core comes first, so that every deck of a sample draws the core's mismatch in the same order.
Xcore vdda vssa vddd vssd outp outn iref clk_dac clk_cal rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 clk_dac_i clk_cal_i rst_n_i code0_i code1_i code2_i code3_i code4_i code5_i code6_i code7_i code8_i code9_i cmp therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 calc0 calc1 calc2 calc3 calc4 calc5 calc6 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 ref_on swap cal_mode cal_route done_in error_in cal_done cal_error ebecal_core

* reference current drawn out of the pin
Iref iref 0 50u

* outputs: 50 ohm to vdda and 1 pF each, with ammeters
Vmp vdda loadp 0
XRp loadp outp sky130_fd_pr__res_generic_po w=5 l=5.2
XCp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vmn vdda loadn 0
XRn loadn outn sky130_fd_pr__res_generic_po w=5 l=5.2
XCn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
