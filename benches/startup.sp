bias start-up after the supply ramp

* supplies ramp in 2 us through 1 ohm, reference current follows
VSUPA supply_a 0 PWL(0 0 2u {vdd} 20u {vdd})
RSUPA supply_a vdda 1
IREF iref 0 PWL(0 0 2u 50u 20u 50u)

* bias loop
XBIAS iref sense vgate vcas vsplit vbn vdda 0 ebecal_bias
XOPA sense iref vgate vbn vdda 0 ebecal_opamp

* gate-line loads at mid scale (code 512), switch gates held at the drivers' supply
XARRAY outp outn bus_u nref
+ vdda vdda vdda vdda vdda vdda vdda vdda 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 vdda vdda vdda vdda vdda vdda vdda
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vgate vcas 0 ebecal_array
XLSBS outp outn bus_r nref vsplit 0 0 0 0 0 0 vdda vdda vdda vdda vdda vdda 0 vdda 0 vdda 0 ebecal_lsbs
XCALDAC outp outn bus_u bus_r 0 0 0 0 0 0 vdda vdda vdda vdda vdda vdda vdda 0 0 vdda vgate vcas vdda 0 ebecal_caldac

* wiring estimates between the blocks, as in the current cells
CWG vgate 0 150f
CWC vcas 0 150f
CWP outp 0 80f
CWN outn 0 80f
CWU bus_u 0 60f
CWR nref 0 40f

* output and bus loads
XRP vdda outp sky130_fd_pr__res_generic_po w=4 l=4.1
XRN vdda outn sky130_fd_pr__res_generic_po w=4 l=4.1
XCP outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCN outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XRU vdda bus_u 0 sky130_fd_pr__res_high_po w=5.73 l=26.11
XRR vdda bus_r 0 sky130_fd_pr__res_high_po w=5.73 l=26.11

.control
save v(supply_a) v(vgate) v(vcas) v(vsplit)
tran 10n 15u uic

* time from the supply crossing 1.71 V until vgate stays within 1% of its end value
meas tran supply find v(supply_a) at=14.9u
meas tran vgate_final find v(vgate) at=14.9u
let ramp_done = 2e-6*1.71/supply
let outside = abs(v(vgate) - vgate_final) gt 0.01*vgate_final
let startup_us = 1e6*(vecmax(time*outside) - ramp_done)
if startup_us lt 0
  let startup_us = 0
end
print startup_us

* the cascode and splitter gate lines, which reset must also wait for
meas tran vcas_final find v(vcas) at=14.9u
meas tran vsplit_final find v(vsplit) at=14.9u
let vcas_out = abs(v(vcas) - vcas_final) gt 0.01*vcas_final
let vsplit_out = abs(v(vsplit) - vsplit_final) gt 0.01*vsplit_final
let vcas_us = 1e6*(vecmax(time*vcas_out) - ramp_done)
let vsplit_us = 1e6*(vecmax(time*vsplit_out) - ramp_done)
print vcas_us vsplit_us

* report the simulation cost
rusage all
rusage all > rusage.txt
shell sed -n -e s/^Transient.timepoints/timepoints/p -e s/^Total.iterations/newton_iterations/p -e s/^Total.analysis.time.*.seconds./cpu_s/p rusage.txt
.endc
.end
