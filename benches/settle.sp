Ebecal full-scale settling and midcode glitch
.include $ROOT/circuits/ebecal_cells.spice
.include $ROOT/circuits/ebecal_core.spice
.include $ROOT/benches/rig.inc

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vssa vssa 0 0
Vssd vssd 0 0

* clk_dac through its source impedance; calibration clock, reset and code pins idle
Vclk clk_source 0 pulse(0 {vddd} 0.95n 0.1n 0.1n 1.9n 4n)
Rclk clk_source clk_dac 50
Vclk_cal clk_cal 0 0
Vrst rst_n 0 {vddd}
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Vcode6 code6 0 0
Vcode7 code7 0 0
Vcode8 code8 0 0
Vcode9 code9 0 0

* static controls of normal operation
Vcal_mode cal_mode 0 0
Vroute cal_route 0 0
Vref_on ref_on 0 0
Vswap swap 0 0
Vdone done_in 0 0
Verror error_in 0 0
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Vsel8 sel8 0 0
Vsel9 sel9 0 0
Vsel10 sel10 0 0
Vsel11 sel11 0 0
Vsel12 sel12 0 0
Vsel13 sel13 0 0
Vsel14 sel14 0 0

* codes as the output register drives them, 0.3 ns after each rising edge of clk_dac
Vtherm0 therm0_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0 37.25n 0 37.35n {vddd})
Rtherm0 therm0_source therm0 50
Vtherm1 therm1_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0 37.25n 0 37.35n {vddd})
Rtherm1 therm1_source therm1 50
Vtherm2 therm2_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0 37.25n 0 37.35n {vddd})
Rtherm2 therm2_source therm2 50
Vtherm3 therm3_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0 37.25n 0 37.35n {vddd})
Rtherm3 therm3_source therm3 50
Vtherm4 therm4_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0 37.25n 0 37.35n {vddd})
Rtherm4 therm4_source therm4 50
Vtherm5 therm5_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0 37.25n 0 37.35n {vddd})
Rtherm5 therm5_source therm5 50
Vtherm6 therm6_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0 37.25n 0 37.35n {vddd})
Rtherm6 therm6_source therm6 50
Vtherm7 therm7_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0 49.25n 0 49.35n {vddd} 61.25n {vddd} 61.35n 0)
Rtherm7 therm7_source therm7 50
Vtherm8 therm8_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0)
Rtherm8 therm8_source therm8 50
Vtherm9 therm9_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0)
Rtherm9 therm9_source therm9 50
Vtherm10 therm10_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0)
Rtherm10 therm10_source therm10 50
Vtherm11 therm11_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0)
Rtherm11 therm11_source therm11 50
Vtherm12 therm12_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0)
Rtherm12 therm12_source therm12 50
Vtherm13 therm13_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0)
Rtherm13 therm13_source therm13 50
Vtherm14 therm14_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0)
Rtherm14 therm14_source therm14 50
Vlsb0 lsb0_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0 37.25n 0 37.35n {vddd} 49.25n {vddd} 49.35n 0 61.25n 0 61.35n {vddd})
Rlsb0 lsb0_source lsb0 50
Vlsb1 lsb1_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0 37.25n 0 37.35n {vddd} 49.25n {vddd} 49.35n 0 61.25n 0 61.35n {vddd})
Rlsb1 lsb1_source lsb1 50
Vlsb2 lsb2_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0 37.25n 0 37.35n {vddd} 49.25n {vddd} 49.35n 0 61.25n 0 61.35n {vddd})
Rlsb2 lsb2_source lsb2 50
Vlsb3 lsb3_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0 37.25n 0 37.35n {vddd} 49.25n {vddd} 49.35n 0 61.25n 0 61.35n {vddd})
Rlsb3 lsb3_source lsb3 50
Vlsb4 lsb4_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0 37.25n 0 37.35n {vddd} 49.25n {vddd} 49.35n 0 61.25n 0 61.35n {vddd})
Rlsb4 lsb4_source lsb4 50
Vlsb5 lsb5_source 0 pwl(0n 0 13.25n 0 13.35n {vddd} 25.25n {vddd} 25.35n 0 37.25n 0 37.35n {vddd} 49.25n {vddd} 49.35n 0 61.25n 0 61.35n {vddd})
Rlsb5 lsb5_source lsb5 50
Vcalc0 calc0_source 0 0
Rcalc0 calc0_source calc0 50
Vcalc1 calc1_source 0 0
Rcalc1 calc1_source calc1 50
Vcalc2 calc2_source 0 0
Rcalc2 calc2_source calc2 50
Vcalc3 calc3_source 0 0
Rcalc3 calc3_source calc3 50
Vcalc4 calc4_source 0 0
Rcalc4 calc4_source calc4 50
Vcalc5 calc5_source 0 0
Rcalc5 calc5_source calc5 50
Vcalc6 calc6_source 0 {vddd}
Rcalc6 calc6_source calc6 50

* tighten the tolerance
* Half an LSB is 0.2 mV on outputs near 1.7 V, which the default reltol would blur.
.options reltol=1e-5 klu
.tran 20p 73n

.control
save outp outn clk_dac vddd therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 lsb0 lsb1 lsb2 lsb3 lsb4 lsb5
run

* rebuild the code from the driver inputs
let threshold = v(vddd) / 2
let code = 64 * (v(therm0) gt threshold) + 64 * (v(therm1) gt threshold) + 64 * (v(therm2) gt threshold) + 64 * (v(therm3) gt threshold) + 64 * (v(therm4) gt threshold) + 64 * (v(therm5) gt threshold) + 64 * (v(therm6) gt threshold) + 64 * (v(therm7) gt threshold) + 64 * (v(therm8) gt threshold) + 64 * (v(therm9) gt threshold) + 64 * (v(therm10) gt threshold) + 64 * (v(therm11) gt threshold) + 64 * (v(therm12) gt threshold) + 64 * (v(therm13) gt threshold) + 64 * (v(therm14) gt threshold) + 1 * (v(lsb0) gt threshold) + 2 * (v(lsb1) gt threshold) + 4 * (v(lsb2) gt threshold) + 8 * (v(lsb3) gt threshold) + 16 * (v(lsb4) gt threshold) + 32 * (v(lsb5) gt threshold)

* write the waveforms for measure/settle.py
set wr_singlescale
set wr_vecnames
wrdata settle.txt outp outn clk_dac code

* report the simulation cost
rusage all
rusage all > rusage.txt
shell sed -n -e s/^Transient.timepoints/timepoints/p -e s/^Total.iterations/newton_iterations/p -e s/^Total.analysis.time.*.seconds./cpu_s/p rusage.txt
.endc
.end
