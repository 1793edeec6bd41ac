* Logic of the converter, co-simulated from its RTL through bridges with set edges
* ngspice lowercases this line, path and all, so the image is reached through a link in the run folder,
* which every deck makes before its first analysis: shell ln -sf $ROOT/build/logic/ebecal_cosim.vvp ebecal_cosim.vvp
.model logic d_cosim simulation="ivlng" sim_args=["ebecal_cosim.vvp"] delay=100p
* One threshold, so no input passes through X, which Verilog would take as a second clock edge.
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=20p fall_delay=20p
.model from_logic dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=80p t_fall=80p
Ain [clk_dac_i clk_cal_i rst_n_i cmp code9_i code8_i code7_i code6_i code5_i code4_i code3_i code2_i code1_i code0_i] [d_clk_dac d_clk_cal d_rst_n d_cmp d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] to_logic
Alogic [d_clk_dac d_clk_cal d_rst_n d_cmp d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] [d_error d_done d_cal_mode d_swap d_ref_on d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_calc6 d_calc5 d_calc4 d_calc3 d_calc2 d_calc1 d_calc0 d_lsb5 d_lsb4 d_lsb3 d_lsb2 d_lsb1 d_lsb0 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0] logic
Aout [d_error d_done d_cal_mode d_cal_mode d_swap d_ref_on d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_calc6 d_calc5 d_calc4 d_calc3 d_calc2 d_calc1 d_calc0 d_lsb5 d_lsb4 d_lsb3 d_lsb2 d_lsb1 d_lsb0 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0] [error_in done_in cal_mode cal_route swap ref_on sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 calc6 calc5 calc4 calc3 calc2 calc1 calc0 lsb5 lsb4 lsb3 lsb2 lsb1 lsb0 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0] from_logic
