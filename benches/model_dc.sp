Ebecal DC currents of the current cells for the model
.include $ROOT/circuits/ebecal_cells.spice

* current cells first, so that they draw the same mismatch as the core of the calibration deck
Xcells outp outn iref tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14 lp0 lp1 lp2 lp3 lp4 lp5 ln0 ln1 ln2 ln3 ln4 ln5 dp dn lc cp0 cp1 cp2 cp3 cp4 cp5 cp6 cn0 cn1 cn2 cn3 cn4 cn5 cn6 route routeb swap clk_cmp cmp vdda vssa ebecal_cells

* supplies and reference current
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Iref iref 0 50u

* outputs held at the levels of each point, with ammeters
* A point that stands for a bus holds the output at that bus's level, read at code 64 of the direct
* search, so that a cell steered to the output sees the drain voltage that it sees on the bus.
.param bus_u_level={vdd - 0.45} bus_r_level={vdd - 0.45}
Bholdp holdp 0 v = (1 - on_bus_u(v(step)) - on_bus_r(v(step))) * ({vdd} - drop_p(v(step))) + on_bus_u(v(step)) * bus_u_level + on_bus_r(v(step)) * bus_r_level
Vmp holdp outp 0
Bholdn holdn 0 v = (1 - on_bus_r_n(v(step))) * ({vdd} - drop_n(v(step))) + on_bus_r_n(v(step)) * bus_r_level
Vmn holdn outn 0

* sweep source; the schedule of switch gates and output levels by step is written for each run
Vstep step 0 0

* comparator clock high, so that the latch rests in its reset phase
* In the threshold transients clk_cmp falls at 27 ns with a kit gate's edge, through 50 ohm. A kit
* buffer here made the single-cell analysis at ss_cold fall back to gmin stepping, and the comparator's
* own inverter drives the latch in either case.
.param orient=0
Vswap swap 0 {orient * vdd}
Vclk_cmp clk_cmp_source 0 dc {vdd} pulse({vdd} 0 27n 0.15n 0.15n 24.8n 50n)
Rclk_cmp clk_cmp_source clk_cmp 50

* trial step on the buses for the threshold transients, off in every DC analysis
* Vlevel is added to bus_u - bus_r in uA, and Vprevious is the previous trial's level less the tested one.
* The step follows the rising edge of clk_cal by 2 ns, as the calibration DAC switches move it.
Vlevel level 0 0
Vprevious previous 0 0
Vtrial trial 0 pwl(0 0 1.5n 0 2.5n 1)
Btrial_u xcells.bus_u 0 i = 0.5e-6 * (v(level) + v(previous) * (1 - v(trial)))
Btrial_r xcells.bus_r 0 i = -0.5e-6 * (v(level) + v(previous) * (1 - v(trial)))

* start of each analysis
* The first analysis starts from the levels of tt, and every later one from the levels that it solved.
.param ns_vgate=0.93 ns_vcas=1.08 ns_vsplit={vdd - 0.32} ns_sense={vdd - 0.61} ns_vbn=0.7 ns_out1=0.72
.param ns_tail=0.5 ns_mir=0.765 ns_pbias=0.67 ns_cas_src=0.27 ns_split_src=0.565 ns_src=0.27 ns_nref=0.54
.param ns_iref=1.19 ns_bus_u={vdd - 0.45} ns_bus_r={vdd - 0.45} ns_prea={vdd - 0.44} ns_preb={vdd - 0.44}
.nodeset v(xcells.vgate)={ns_vgate} v(xcells.vcas)={ns_vcas} v(xcells.vsplit)={ns_vsplit}
+ v(xcells.sense)={ns_sense} v(xcells.vbn)={ns_vbn} v(xcells.xopamp.out1)={ns_out1}
.nodeset v(xcells.xopamp.tail)={ns_tail} v(xcells.xopamp.mir)={ns_mir} v(xcells.xbias.pbias)={ns_pbias}
+ v(xcells.xbias.cas_src)={ns_cas_src} v(xcells.xbias.split_src)={ns_split_src} v(xcells.xbias.src)={ns_src}
+ v(xcells.nref)={ns_nref} v(iref)={ns_iref}
* In normal operation (normal=1) the buses carry no current and sit at vdda.
.param normal=0
.nodeset v(xcells.bus_u)={ns_bus_u + normal * (vdd - ns_bus_u)} v(xcells.bus_r)={ns_bus_r + normal * (vdd - ns_bus_r)}
+ v(xcells.xcmp.prea)={ns_prea + normal * (vdd - 0.41 - ns_prea)} v(xcells.xcmp.preb)={ns_preb + normal * (vdd - 0.41 - ns_preb)}
+ v(xcells.xcmp.hold)=0 v(xcells.xcmp.hold_b)={vdd}
.nodeset v(xcells.xcmp.swapb)={(1 - orient) * vdd} v(xcells.xcmp.off_a)={orient * vdd} v(xcells.xcmp.off_a_n)={orient * vdd}
+ v(xcells.xcmp.off_b)={(1 - orient) * vdd} v(xcells.xcmp.off_b_n)={(1 - orient) * vdd}

* latch tail held at DC, as in the linearity sweeps
Rtail xcells.xcmp.ltail vssa 1meg

* Newton iterations a point and tolerance
* The currents are read to 0.01 LSB/4 (10 nA) out of a few mA on each output, so reltol is 1e-6.
* Bypass is left off. With it, ss_cold sample 2 jumped to a solution with the buses near ground where
* every calibration DAC bit changes (code 63 to 64), and its start point took 47 gmin steps.
.option itl2=100 reltol=1e-6

.control
set wr_singlescale
setplot const
let point = 0
let center = 0
let above = 0
save v(step) v(cmp) v(vdda) i(vmp) i(vmn) v(xcells.xcmp.prea) v(xcells.xcmp.preb) v(xcells.bus_u) v(xcells.bus_r) v(xcells.vgate)
+ v(xcells.vcas) v(xcells.vsplit) v(xcells.sense) v(xcells.vbn) v(xcells.xopamp.out1) v(xcells.xopamp.tail)
+ v(xcells.xopamp.mir) v(xcells.xbias.pbias) v(xcells.xbias.cas_src) v(xcells.xbias.split_src) v(xcells.xbias.src)
+ v(xcells.nref) v(iref)

* solve the first search point and start every analysis from it
op
let level = v(xcells.vgate)
alterparam ns_vgate = $&level
let level = v(xcells.vcas)
alterparam ns_vcas = $&level
let level = v(xcells.vsplit)
alterparam ns_vsplit = $&level
let level = v(xcells.sense)
alterparam ns_sense = $&level
let level = v(xcells.vbn)
alterparam ns_vbn = $&level
let level = v(xcells.xopamp.out1)
alterparam ns_out1 = $&level
let level = v(xcells.xopamp.tail)
alterparam ns_tail = $&level
let level = v(xcells.xopamp.mir)
alterparam ns_mir = $&level
let level = v(xcells.xbias.pbias)
alterparam ns_pbias = $&level
let level = v(xcells.xbias.cas_src)
alterparam ns_cas_src = $&level
let level = v(xcells.xbias.split_src)
alterparam ns_split_src = $&level
let level = v(xcells.xbias.src)
alterparam ns_src = $&level
let level = v(xcells.nref)
alterparam ns_nref = $&level
let level = v(iref)
alterparam ns_iref = $&level
let level = v(xcells.bus_u)
alterparam ns_bus_u = $&level
let level = v(xcells.bus_r)
alterparam ns_bus_r = $&level
let level = v(xcells.xcmp.prea)
alterparam ns_prea = $&level
let level = v(xcells.xcmp.preb)
alterparam ns_preb = $&level
echo ns_start_done
rusage totiter

* direct search of the first unit in the switching order
reset
dc vstep 0 $&direct_last 1
wrdata model_direct.txt i(vmp) i(vmn) v(xcells.xcmp.prea) v(xcells.xcmp.preb) v(xcells.bus_u) v(xcells.bus_r)
let level = v(xcells.bus_u)[$&mid_step]
alterparam bus_u_level = $&level
let level = v(xcells.bus_r)[$&mid_step]
alterparam bus_r_level = $&level
rusage totiter

* comparator threshold in the direct orientation
* Take the search point nearest the crossing, find the DC crossing of prea - preb in Vlevel there, and
* bisect the transient decision around it. Loop values live in the const plot, so each analysis is
* destroyed once its figures are copied there.
* The crossing is sought between whole points only. The make-before-break step between two points can
* cross zero on its own, which put the threshold two codes from the balance when the calibration DAC's
* buses were crossed.
let difference = v(xcells.xcmp.prea) - v(xcells.xcmp.preb)
let const.point = -1
let index = 0
while index lt length(difference) - 2
  if const.point lt 0
    if difference[index] * difference[index + 2] le 0
      let const.point = index + 2 * (abs(difference[index + 2]) lt abs(difference[index]))
    end
  end
  let index = index + 2
end
if const.point lt 0
  echo Error: the search of unit 7 holds no crossing of prea - preb
end
destroy all
alter vstep dc = $&point
dc vlevel -$&trim_span_ua $&trim_span_ua $&trim_step_ua
meas dc trim_crossing when v(xcells.xcmp.prea)=v(xcells.xcmp.preb)
let const.center = trim_crossing
destroy all
echo threshold_dc 0 $&point $&center
* Loosen reltol to 1e-4 for the transients. At 1e-3 the threshold moved by 0.07 code, and 1e-5 agreed
* with 1e-4 within one bisection step at three times the cost.
alter vprevious dc = $&previous_ua
option reltol=1e-4
let low = center - $&window_ua
let high = center + $&window_ua
let trial = 0
while trial lt $&trials
  let middle = 0.5 * (low + high)
  alter vlevel dc = $&middle
  tran 1n 33n 0 2n
  meas tran decision find v(cmp) at=33n
  let const.above = (decision gt 0.5 * v(vdda)[0]) ne 0
  destroy all
  if above
    let high = middle
  else
    let low = middle
  end
  let trial = trial + 1
end
let turn = 0.5 * (low + high)
echo threshold_transient 0 $&turn
rusage traniter
rusage tranpoints
rusage trantime
alter vlevel dc = 0
alter vprevious dc = 0
alter vstep dc = 0
option reltol=1e-6

* swapped search of the same unit
alterparam orient=1
reset
dc vstep 0 $&direct_last 1
wrdata model_swapped.txt i(vmp) i(vmn) v(xcells.xcmp.prea) v(xcells.xcmp.preb) v(xcells.bus_u) v(xcells.bus_r)
rusage totiter

* comparator threshold in the swapped orientation
* Take the search point nearest the crossing, find the DC crossing of prea - preb in Vlevel there, and
* bisect the transient decision around it. Loop values live in the const plot, so each analysis is
* destroyed once its figures are copied there.
* The crossing is sought between whole points only. The make-before-break step between two points can
* cross zero on its own, which put the threshold two codes from the balance when the calibration DAC's
* buses were crossed.
let difference = v(xcells.xcmp.prea) - v(xcells.xcmp.preb)
let const.point = -1
let index = 0
while index lt length(difference) - 2
  if const.point lt 0
    if difference[index] * difference[index + 2] le 0
      let const.point = index + 2 * (abs(difference[index + 2]) lt abs(difference[index]))
    end
  end
  let index = index + 2
end
if const.point lt 0
  echo Error: the search of unit 7 holds no crossing of prea - preb
end
destroy all
alter vstep dc = $&point
dc vlevel -$&trim_span_ua $&trim_span_ua $&trim_step_ua
meas dc trim_crossing when v(xcells.xcmp.prea)=v(xcells.xcmp.preb)
let const.center = trim_crossing
destroy all
echo threshold_dc 1 $&point $&center
alter vprevious dc = $&previous_ua
option reltol=1e-4
let low = center - $&window_ua
let high = center + $&window_ua
let trial = 0
while trial lt $&trials
  let middle = 0.5 * (low + high)
  alter vlevel dc = $&middle
  tran 1n 33n 0 2n
  meas tran decision find v(cmp) at=33n
  let const.above = (decision gt 0.5 * v(vdda)[0]) ne 1
  destroy all
  if above
    let high = middle
  else
    let low = middle
  end
  let trial = trial + 1
end
let turn = 0.5 * (low + high)
echo threshold_transient 1 $&turn
rusage traniter
rusage tranpoints
rusage trantime
alter vlevel dc = 0
alter vprevious dc = 0
alter vstep dc = 0
option reltol=1e-6

* single cells on the held outputs
alterparam orient=0
alterparam normal=1
reset
dc vstep $&cells_first $&cells_last 1
wrdata model_cells.txt i(vmp) i(vmn) v(xcells.xcmp.prea) v(xcells.xcmp.preb) v(xcells.bus_u) v(xcells.bus_r)
rusage all
.endc
.end
