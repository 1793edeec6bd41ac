Ebecal converter at 250 MS/s after calibration on transistors
.include $ROOT/circuits/ebecal_core.spice
.include $ROOT/benches/rig.inc
.include $ROOT/benches/powerup.inc
.include $ROOT/benches/logic.inc
.include $ROOT/benches/converter_code.inc

* clocks and code through their source impedance
Vclk_dac clk_dac_src 0 pulse(0 {vdd} 1200n 100p 100p 1.9n 4n)
Rclk_dac clk_dac_src clk_dac 50
Vclk_cal clk_cal_src 0 pulse(0 {vdd} 1200n 200p 200p 24.8n 50n)
Rclk_cal clk_cal_src clk_cal 50
Rcode0 code0_src code0 100
Rcode1 code1_src code1 100
Rcode2 code2_src code2 100
Rcode3 code3_src code3 100
Rcode4 code4_src code4 100
Rcode5 code5_src code5 100
Rcode6 code6_src code6 100
Rcode7 code7_src code7 100
Rcode8 code8_src code8 100
Rcode9 code9_src code9 100

.control
save i(vmp) i(vmn) i(vdda_src) i(vddd_src) v(cal_done) v(rst_n) v(clk_dac) v(xcore.vgate) v(xcore.bus_u) v(xcore.bus_r) v(cmp) v(outp) v(outn)
tran 1n 18.34u 5u
let half = vecmax(v(rst_n)) / 2
meas tran t_rel when v(rst_n)=$&half rise=1
meas tran t_done when v(cal_done)=$&half rise=1
let cal_cycles = (t_done - t_rel) / 50n
print cal_cycles
wrdata converter_wave.txt i(vmp) i(vmn) v(clk_dac) i(vdda_src) i(vddd_src)
.endc
