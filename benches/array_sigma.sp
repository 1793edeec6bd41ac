Drawn array mismatch: each unit alone on bus_u, against the reference
.include $ROOT/circuits/ebecal_bias.spice
.include $ROOT/circuits/ebecal_opamp.spice

* supplies and bias
VDDA vdda 0 {vdd}
IREF iref 0 50u
XBIAS iref sense vgate vcas vsplit vbn vdda 0 ebecal_bias
XOPA sense iref vgate vbn vdda 0 ebecal_opamp

* switch gates at the drivers' DC levels: every unit on outn, then one at a time on bus_u
VTN0 tn0 0 {vdd}
VTN1 tn1 0 {vdd}
VTN2 tn2 0 {vdd}
VTN3 tn3 0 {vdd}
VTN4 tn4 0 {vdd}
VTN5 tn5 0 {vdd}
VTN6 tn6 0 {vdd}
VTN7 tn7 0 {vdd}
VTN8 tn8 0 {vdd}
VTN9 tn9 0 {vdd}
VTN10 tn10 0 {vdd}
VTN11 tn11 0 {vdd}
VTN12 tn12 0 {vdd}
VTN13 tn13 0 {vdd}
VTN14 tn14 0 {vdd}
VTC0 tc0 0 0
VTC1 tc1 0 0
VTC2 tc2 0 0
VTC3 tc3 0 0
VTC4 tc4 0 0
VTC5 tc5 0 0
VTC6 tc6 0 0
VTC7 tc7 0 0
VTC8 tc8 0 0
VTC9 tc9 0 0
VTC10 tc10 0 0
VTC11 tc11 0 0
VTC12 tc12 0 0
VTC13 tc13 0 0
VTC14 tc14 0 0

XARRAY outp outn bus_u nref
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14
+ vgate vcas 0 ebecal_array

* loads with ammeters: outputs, the comparator's bus load, and 50 ohm for the reference
XRP vdda outp sky130_fd_pr__res_generic_po w=4 l=4.1
XRN vdda outn sky130_fd_pr__res_generic_po w=4 l=4.1
VMU vdda load_u 0
XRU load_u bus_u 0 sky130_fd_pr__res_high_po w=5.73 l=26.11
VMR vdda load_r 0
XRR load_r nref sky130_fd_pr__res_generic_po w=4 l=4.1

.control
* The results live in the const plot, which every operating point can reach.
setplot const
let units = vector(15)
let reference = 0
op
let supply = v(vdda)
set gate_high = "$&supply"
let const.reference = i(vmr)

* step every unit onto bus_u in turn
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter vtn$unit dc = 0
  alter vtc$unit dc = $gate_high
  op
  let const.units[$unit] = i(vmu)
  alter vtc$unit dc = 0
  alter vtn$unit dc = $gate_high
end

* spread of the units and the reference's ninth against their mean
let units = const.units
let unit_mean_ua = mean(units)*1e6
let unit_spread_pct = 100*sqrt(mean((units - mean(units))^2)*15/14)/mean(units)
let ref_to_units = const.reference/9/mean(units)
let unit0_ua = units[0]*1e6
let ref_ninth_ua = const.reference/9*1e6
print unit_mean_ua unit_spread_pct ref_to_units unit0_ua ref_ninth_ua

* report the simulation cost
rusage all
rusage all > rusage.txt
shell sed -n -e s/^Total.iterations/newton_iterations/p -e s/^Total.analysis.time.*.seconds./cpu_s/p rusage.txt
.endc
.end
