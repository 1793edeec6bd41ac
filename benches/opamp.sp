bias loop gain with the full gate line

* supplies and reference
VDDA vdda 0 {vdd}
VHI hi 0 {vdd}
IREF iref 0 50u

* bias loop, broken at the op-amp output by a Tian probe
XBIAS iref sense vgate vcas vsplit vbn vdda 0 ebecal_bias
XOPA sense iref opa_out vbn vdda 0 ebecal_opamp
VPROBE opa_out vgate dc 0 ac 0
IPROBE 0 opa_out dc 0 ac 0

* gate-line loads at mid scale (code 512), buses idle
XARRAY outp outn bus_u nref
+ hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 hi hi hi hi hi hi hi
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vgate vcas 0 ebecal_array
XLSBS outp outn bus_r nref vsplit 0 0 0 0 0 0 hi hi hi hi hi hi 0 hi 0 vdda 0 ebecal_lsbs
XCALDAC outp outn bus_u bus_r 0 0 0 0 0 0 hi hi hi hi hi hi hi 0 0 hi vgate vcas vdda 0 ebecal_caldac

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
save v(vgate) v(opa_out) i(vprobe) v(sense) v(iref)

* regulation error and first-stage headroom at the operating point
op
let reg_error_mv = 1e3*(v(sense) - v(iref))
print reg_error_mv

* voltage injection, then current injection
alter VPROBE acmag=1
ac dec 20 1 1g
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 20 1 1g

* combine the two runs (Middlebrook's double injection)
let voltage_gain = -ac1.v(opa_out)/ac1.v(vgate)
let current_gain = (1 - ac2.i(vprobe))/ac2.i(vprobe)
let loop_gain = (voltage_gain*current_gain - 1)/(voltage_gain + current_gain + 2)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac crossover when loop_db=0
meas ac crossover_phase find loop_phase at=crossover
let pm_deg = 180 + crossover_phase
let crossover_mhz = crossover/1e6
let dc_gain_db = loop_db[0]
print pm_deg crossover_mhz dc_gain_db

* report the simulation cost
rusage all
rusage all > rusage.txt
shell sed -n -e s/^Transient.timepoints/timepoints/p -e s/^Total.iterations/newton_iterations/p -e s/^Total.analysis.time.*.seconds./cpu_s/p rusage.txt
.endc
.end
