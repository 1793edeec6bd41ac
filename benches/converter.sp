Ebecal converter at 250 MS/s after calibration on transistors
.include $ROOT/circuits/ebecal_cells.spice
.include $ROOT/circuits/ebecal_core.spice
.include $ROOT/benches/rig.inc
.include $ROOT/benches/powerup.inc
.include $ROOT/benches/logic.inc
.include $ROOT/benches/converter_code.inc

* clock start and run length
* clk_dac stays low through reset and calibration and starts at t_dac. A run given dac_early (in clk_dac
* cycles) starts it that much earlier on the same edges, so that it runs through calibration as the silicon may.
.param dac_early = 0
.param t_dac = {t_release + dac_start}
.param t_stop = {t_dac + sine_stop}
.csparam t_dac = {t_dac}
.csparam t_stop = {t_stop}

* clocks through their source impedance
* Offset clk_cal by a quarter period, so that none of its edges meets the reset release.
Vclk_dac clk_dac_src 0 pulse(0 {vddd} {t_dac - dac_early*4n} 100p 100p 1.9n 4n)
Rclk_dac clk_dac_src clk_dac 50
Vclk_cal clk_cal_src 0 pulse(0 {vddd} {t_release - cal_early - 12.5n} 200p 200p 24.8n 50n)
Rclk_cal clk_cal_src clk_cal 50

* code pins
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
* link the logic image into the run folder
shell ln -sf $ROOT/build/logic/ebecal_cosim.vvp ebecal_cosim.vvp

* power-up, calibration and sine
* TMAX lets quiet stretches take long steps, while the clock and code breakpoints keep the edges. Keep it
* at 10 ns or more, because the smallest step is 1e-11 of TMAX: at 1 ns a clk_cal edge lying a rounding
* error from a timepoint stopped the run with "Timestep too small".
save i(vmp) i(vmn) i(vdda_src) i(vddd_src) v(clk_dac) v(cal_done) v(rst_n) v(cmp) v(xcore.xcells.vgate) v(xcore.xcells.bus_u) v(xcore.xcells.bus_r)
tran 0.1n $&t_stop 0 10n

* calibration time from the release
let half = vecmax(v(rst_n)) / 2
meas tran t_rel when v(rst_n)=$&half rise=1
meas tran t_done when v(cal_done)=$&half rise=1
let cal_cycles = (t_done - t_rel) / 50n
print cal_cycles

* waveforms for the figures
print t_dac > converter_start.txt
wrdata converter_wave.txt i(vmp) i(vmn) v(clk_dac) v(cal_done) i(vdda_src) i(vddd_src) v(rst_n) v(cmp) v(xcore.xcells.vgate) v(xcore.xcells.bus_u) v(xcore.xcells.bus_r)

* report the simulation cost
* ngspice's analysis time is wall-clock time, so the process's own CPU time is read from ps.
rusage all
shell cut -d" " -f4 /proc/self/stat | xargs ps --no-headers -o ppid -p | xargs ps --no-headers -o times -p | xargs echo ngspice cpu seconds
.endc
.end
