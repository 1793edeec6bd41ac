Drawn array's source return: every unit in turn on outp
.include $ROOT/circuits/ebecal_bias.spice
.include $ROOT/circuits/ebecal_opamp.spice

* supplies and bias
VDDA vdda 0 {vdd}
IREF iref 0 50u
XBIAS iref sense vgate vcas vsplit vbn vdda 0 ebecal_bias
XOPA sense iref vgate vbn vdda 0 ebecal_opamp

* switch gates at the drivers' levels, 3 ns a state: every unit on outn, then units 0 to 14 on
* outp one at a time
VTP0 tp0 0 pwl(0 0 3.2n 0 3.3n {vdd} 6.2n {vdd} 6.3n 0)
VTP1 tp1 0 pwl(0 0 6.2n 0 6.3n {vdd} 9.2n {vdd} 9.3n 0)
VTP2 tp2 0 pwl(0 0 9.2n 0 9.3n {vdd} 12.2n {vdd} 12.3n 0)
VTP3 tp3 0 pwl(0 0 12.2n 0 12.3n {vdd} 15.2n {vdd} 15.3n 0)
VTP4 tp4 0 pwl(0 0 15.2n 0 15.3n {vdd} 18.2n {vdd} 18.3n 0)
VTP5 tp5 0 pwl(0 0 18.2n 0 18.3n {vdd} 21.2n {vdd} 21.3n 0)
VTP6 tp6 0 pwl(0 0 21.2n 0 21.3n {vdd} 24.2n {vdd} 24.3n 0)
VTP7 tp7 0 pwl(0 0 24.2n 0 24.3n {vdd} 27.2n {vdd} 27.3n 0)
VTP8 tp8 0 pwl(0 0 27.2n 0 27.3n {vdd} 30.2n {vdd} 30.3n 0)
VTP9 tp9 0 pwl(0 0 30.2n 0 30.3n {vdd} 33.2n {vdd} 33.3n 0)
VTP10 tp10 0 pwl(0 0 33.2n 0 33.3n {vdd} 36.2n {vdd} 36.3n 0)
VTP11 tp11 0 pwl(0 0 36.2n 0 36.3n {vdd} 39.2n {vdd} 39.3n 0)
VTP12 tp12 0 pwl(0 0 39.2n 0 39.3n {vdd} 42.2n {vdd} 42.3n 0)
VTP13 tp13 0 pwl(0 0 42.2n 0 42.3n {vdd} 45.2n {vdd} 45.3n 0)
VTP14 tp14 0 pwl(0 0 45.2n 0 45.3n {vdd} 48.2n {vdd} 48.3n 0)
VTN0 tn0 0 pwl(0 {vdd} 3.2n {vdd} 3.3n 0 6.2n 0 6.3n {vdd})
VTN1 tn1 0 pwl(0 {vdd} 6.2n {vdd} 6.3n 0 9.2n 0 9.3n {vdd})
VTN2 tn2 0 pwl(0 {vdd} 9.2n {vdd} 9.3n 0 12.2n 0 12.3n {vdd})
VTN3 tn3 0 pwl(0 {vdd} 12.2n {vdd} 12.3n 0 15.2n 0 15.3n {vdd})
VTN4 tn4 0 pwl(0 {vdd} 15.2n {vdd} 15.3n 0 18.2n 0 18.3n {vdd})
VTN5 tn5 0 pwl(0 {vdd} 18.2n {vdd} 18.3n 0 21.2n 0 21.3n {vdd})
VTN6 tn6 0 pwl(0 {vdd} 21.2n {vdd} 21.3n 0 24.2n 0 24.3n {vdd})
VTN7 tn7 0 pwl(0 {vdd} 24.2n {vdd} 24.3n 0 27.2n 0 27.3n {vdd})
VTN8 tn8 0 pwl(0 {vdd} 27.2n {vdd} 27.3n 0 30.2n 0 30.3n {vdd})
VTN9 tn9 0 pwl(0 {vdd} 30.2n {vdd} 30.3n 0 33.2n 0 33.3n {vdd})
VTN10 tn10 0 pwl(0 {vdd} 33.2n {vdd} 33.3n 0 36.2n 0 36.3n {vdd})
VTN11 tn11 0 pwl(0 {vdd} 36.2n {vdd} 36.3n 0 39.2n 0 39.3n {vdd})
VTN12 tn12 0 pwl(0 {vdd} 39.2n {vdd} 39.3n 0 42.2n 0 42.3n {vdd})
VTN13 tn13 0 pwl(0 {vdd} 42.2n {vdd} 42.3n 0 45.2n 0 45.3n {vdd})
VTN14 tn14 0 pwl(0 {vdd} 45.2n {vdd} 45.3n 0 48.2n 0 48.3n {vdd})

XARRAY outp outn bus_u nref
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vgate vcas 0 ebecal_array

* loads with ammeters: outputs, the comparator's bus load, and 50 ohm for the reference
VMP vdda load_p 0
XRP load_p outp sky130_fd_pr__res_generic_po w=4 l=4.1
XRN vdda outn sky130_fd_pr__res_generic_po w=4 l=4.1
XRU vdda bus_u 0 sky130_fd_pr__res_high_po w=5.73 l=26.11
VMR vdda load_r 0
XRR load_r nref sky130_fd_pr__res_generic_po w=4 l=4.1

* The states are stepped in time, not by a DC sweep: on the extracted wiring every swept point fell
* back to gmin stepping, and one point failed with a singular matrix. At reltol=1e-4 the units read
* 0.2 uA from their DC values, at 1e-5 within 0.02 uA. An absolute tolerance of 10 nA
* (0.003 LSB) keeps Newton from chasing picoamps through the wiring, and a pivot threshold of 0.1
* keeps the solver steady on its milliohm to teraohm resistors (benches/array_step.sp).
.options klu reltol=1e-5 abstol=1e-8 vntol=1e-5 pivrel=0.1
.tran 3n 48n

.control
run

* keep the end of every state, and write it for measure/array_rail.py
linearize
set filetype = ascii
write array_rail.raw

* report the simulation cost
rusage all
rusage all > rusage.txt
shell sed -n -e s/^Transient.timepoints/timepoints/p -e s/^Total.iterations/newton_iterations/p -e s/^Total.analysis.time.*.seconds./cpu_s/p rusage.txt
.endc
.end
