Ebecal compared share in calibration and in conversion

* supplies and reference
VDDA vdda 0 {vdd}
VHI hi 0 {vdd}
IREF iref 0 50u

* bias loop
XBIAS iref sense vgate vcas vsplit vbn vdda 0 ebecal_bias
XOPA sense iref vgate vbn vdda 0 ebecal_opamp

* Sense the reference's whole current at nref and the surplus leg's at its supply, so that the
* compared share is their difference in either mode.
VNREF nref_l nref_a 0
VSUR vdda vsur 0

* switch gates at the drivers' supply, set per mode below
EU7P g7p 0 hi 0 0
EU7N g7n 0 hi 0 0
EU7C g7c 0 hi 0 0
ELP glp 0 hi 0 0
ELN gln 0 hi 0 0
ELC glc 0 hi 0 0
EDP gdp 0 hi 0 0
EDN gdn 0 hi 0 0
ECAL gcal 0 hi 0 0
ECALB gcalb 0 hi 0 0
ECP0 gcp0 0 hi 0 0
ECP1 gcp1 0 hi 0 0
ECP2 gcp2 0 hi 0 0
ECP3 gcp3 0 hi 0 0
ECP4 gcp4 0 hi 0 0
ECP5 gcp5 0 hi 0 0
ECP6 gcp6 0 hi 0 0
ECN0 gcn0 0 hi 0 0
ECN1 gcn1 0 hi 0 0
ECN2 gcn2 0 hi 0 0
ECN3 gcn3 0 hi 0 0
ECN4 gcn4 0 hi 0 0
ECN5 gcn5 0 hi 0 0
ECN6 gcn6 0 hi 0 0

* current cells: unit 7 under test, the other units on outn
XARRAY outp outn bus_u nref_a
+ 0 0 0 0 0 0 0 g7p 0 0 0 0 0 0 0
+ hi hi hi hi hi hi hi g7n hi hi hi hi hi hi hi
+ 0 0 0 0 0 0 0 g7c 0 0 0 0 0 0 0
+ vgate vcas 0 ebecal_array
XLSBS outp outn bus_r nref_l vsplit glp glp glp glp glp glp gln gln gln gln gln gln gdp gdn glc vsur 0 ebecal_lsbs
XCALDAC outp outn bus_u bus_r gcp0 gcp1 gcp2 gcp3 gcp4 gcp5 gcp6 gcn0 gcn1 gcn2 gcn3 gcn4 gcn5 gcn6 gcal gcalb vgate vcas vdda 0 ebecal_caldac

* comparator loads the buses, latch evaluating so that its tail has a DC path
XCMP bus_u bus_r 0 0 cmp vbn vdda 0 ebecal_comparator

* output loads
XRP vdda outp sky130_fd_pr__res_generic_po w=5 l=5.2
XRN vdda outn sky130_fd_pr__res_generic_po w=5 l=5.2

.control

* calibrate: unit 7 on bus_u, all seven legs on bus_r, calibration DAC on the buses at code 63
alter @eu7c[gain] = 1
alter @elc[gain] = 1
alter @ecal[gain] = 1
alter @ecp0[gain] = 1
alter @ecp1[gain] = 1
alter @ecp2[gain] = 1
alter @ecp3[gain] = 1
alter @ecp4[gain] = 1
alter @ecp5[gain] = 1
alter @ecn6[gain] = 1
op
let share_cal = i(vnref) - i(vsur)
let bus_r_cal = v(bus_r)
let nref_cal = v(nref_a)

* convert at code 63: legs 0 to 5 on outp, the dump leg and every unit on outn, table at mid code
alter @eu7c[gain] = 0
alter @eu7n[gain] = 1
alter @elc[gain] = 0
alter @elp[gain] = 1
alter @edn[gain] = 1
alter @ecal[gain] = 0
alter @ecalb[gain] = 1
alter @ecp0[gain] = 0
alter @ecp1[gain] = 0
alter @ecp2[gain] = 0
alter @ecp3[gain] = 0
alter @ecp4[gain] = 0
alter @ecp5[gain] = 0
alter @ecn6[gain] = 0
alter @ecp6[gain] = 1
alter @ecn0[gain] = 1
alter @ecn1[gain] = 1
alter @ecn2[gain] = 1
alter @ecn3[gain] = 1
alter @ecn4[gain] = 1
alter @ecn5[gain] = 1
op
let share_conv = i(vnref) - i(vsur)

let share_cal_ua = op1.share_cal*1e6
let share_conv_ua = share_conv*1e6
let gap_lsb = (op1.share_cal - share_conv)*1023/4e-3
let nref_shift_mv = (op1.nref_cal - v(nref_a))*1e3
let bus_r_cal = op1.bus_r_cal
print share_cal_ua share_conv_ua gap_lsb nref_shift_mv bus_r_cal

* report the simulation cost
rusage all
rusage all > rusage.txt
shell sed -n -e s/^Total.iterations/newton_iterations/p -e s/^Total.analysis.time.*.seconds./cpu_s/p rusage.txt
.endc
.end
