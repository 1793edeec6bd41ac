Ebecal power-up calibration with clk_dac stopped
.include $ROOT/circuits/ebecal_cells.spice
.include $ROOT/circuits/ebecal_core.spice
.include $ROOT/benches/rig.inc
.include $ROOT/benches/powerup.inc
.include $ROOT/benches/logic.inc

* clk_dac held low, code at mid scale
Vclk_dac clk_dac_src 0 0
Rclk_dac clk_dac_src clk_dac 50
Vcode9 code9_src 0 {vddd}
Vcode8 code8_src 0 0
Vcode7 code7_src 0 0
Vcode6 code6_src 0 0
Vcode5 code5_src 0 0
Vcode4 code4_src 0 0
Vcode3 code3_src 0 0
Vcode2 code2_src 0 0
Vcode1 code1_src 0 0
Vcode0 code0_src 0 0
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

* clk_cal from 4 cycles before the release
* A clock through the whole reset only costs Newton iterations, because the comparator clock is gated
* off and the logic is held in reset. The rising edges fall a quarter period before the release, because
* an edge at the release itself lets numerical noise decide which cycle the synchroniser takes.
Vclk_cal clk_cal_src 0 pulse(0 {vddd} {t_release - 212.5n} 200p 200p 24.8n 50n)
Rclk_cal clk_cal_src clk_cal 50

* times for the control section
.param t_print = {t_release - 300n}
.param t_stop = {t_release + 240 * 50n}
.csparam t_print = {t_print}
.csparam t_stop = {t_stop}
.csparam t_last = {t_stop - 10n}

.control
shell ln -sf $ROOT/build/logic/ebecal_cosim.vvp ebecal_cosim.vvp
save i(vmn) v(rst_n) v(cal_done) v(cal_error) v(iref) v(outn)
save v(xcore.xcells.vgate) v(xcore.xcells.vcas) v(xcore.xcells.vsplit) v(xcore.xcells.sense) v(xcore.xcells.vbn)
save v(xcore.xcells.xopamp.out1) v(xcore.xcells.xopamp.tail) v(xcore.xcells.xopamp.mir)
save v(xcore.xcells.xbias.pbias) v(xcore.xcells.xbias.cas_src) v(xcore.xcells.xbias.split_src)
save v(xcore.xcells.xbias.src) v(xcore.xcells.nref) v(xcore.xcells.bus_u) v(xcore.xcells.bus_r)
save v(xcore.xcells.xcmp.prea) v(xcore.xcells.xcmp.preb)

* raise the truncation tolerance
* At 4, one more than every other simulation uses, tt samples 1 and 2 store the same unit errors for 5.5
* to 8.7% fewer Newton iterations. At 5 three unit errors of tt sample 1 moved by one LSB/4. It is set
* here because a .option line in the deck does not override the one that signoff puts ahead of it.
option xtrtol=4
tran 10n $&t_stop 0 25n

* outn current in reset, the fingerprint of this mismatch draw
meas tran reset_outn find i(vmn) at=$&t_print

* levels in reset, the start point of the DC sweeps of the same draw
meas tran ns_vgate find v(xcore.xcells.vgate) at=$&t_print
meas tran ns_vcas find v(xcore.xcells.vcas) at=$&t_print
meas tran ns_vsplit find v(xcore.xcells.vsplit) at=$&t_print
meas tran ns_sense find v(xcore.xcells.sense) at=$&t_print
meas tran ns_vbn find v(xcore.xcells.vbn) at=$&t_print
meas tran ns_out1 find v(xcore.xcells.xopamp.out1) at=$&t_print
meas tran ns_tail find v(xcore.xcells.xopamp.tail) at=$&t_print
meas tran ns_mir find v(xcore.xcells.xopamp.mir) at=$&t_print
meas tran ns_pbias find v(xcore.xcells.xbias.pbias) at=$&t_print
meas tran ns_cas_src find v(xcore.xcells.xbias.cas_src) at=$&t_print
meas tran ns_split_src find v(xcore.xcells.xbias.split_src) at=$&t_print
meas tran ns_src find v(xcore.xcells.xbias.src) at=$&t_print
meas tran ns_nref find v(xcore.xcells.nref) at=$&t_print
meas tran ns_iref find v(iref) at=$&t_print
meas tran ns_outn find v(outn) at=$&t_print
meas tran ns_bus_u find v(xcore.xcells.bus_u) at=$&t_print
meas tran ns_bus_r find v(xcore.xcells.bus_r) at=$&t_print
meas tran ns_prea find v(xcore.xcells.xcmp.prea) at=$&t_print
meas tran ns_preb find v(xcore.xcells.xcmp.preb) at=$&t_print

* release, completion and error flag
let half = vecmax(v(rst_n)) / 2
meas tran t_rel when v(rst_n)=$&half rise=1
meas tran t_done when v(cal_done)=$&half rise=1
meas tran error_level find v(cal_error) at=$&t_last
let cal_cycles = (t_done - t_rel) / 50n
let cal_error = error_level gt half
print cal_cycles cal_error
rusage all
.endc
.end
