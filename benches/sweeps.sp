Ebecal DC sweeps of the current cells
.include $ROOT/circuits/ebecal_cells.spice

* current cells first, so that they draw the same mismatch as the core of the calibration deck
Xcells outp outn iref tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14 lp0 lp1 lp2 lp3 lp4 lp5 ln0 ln1 ln2 ln3 ln4 ln5 dp dn lc cp0 cp1 cp2 cp3 cp4 cp5 cp6 cn0 cn1 cn2 cn3 cn4 cn5 cn6 route routeb swap clk_cmp cmp vdda vssa ebecal_cells

* supplies and reference current
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Iref iref 0 50u

* outputs as in the rig, 50 ohm to vdda and 1 pF each, with ammeters
Vmp vdda loadp 0
XRp loadp outp sky130_fd_pr__res_generic_po w=5 l=5.2
XCp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vmn vdda loadn 0
XRn loadn outn sky130_fd_pr__res_generic_po w=5 l=5.2
XCn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* stored table, mid scale until the testbench writes the sample's entries
.param k0=64 k1=64 k2=64 k3=64 k4=64 k5=64 k6=64 k7=64
.param k8=64 k9=64 k10=64 k11=64 k12=64 k13=64 k14=64 k15=64

* trim search windows, every code until the testbench narrows them
.param width=128
.param low0=0 low1=0 low2=0 low3=0 low4=0 low5=0 low6=0 low7=0
.param low8=0 low9=0 low10=0 low11=0 low12=0 low13=0 low14=0
.param searches_end={15 * width}
.csparam searches_end={15 * width}
.csparam codes_first={2 * (15 * width + 2)}
.csparam last={2 * (15 * width + 2049)}
.csparam searches_last={2 * 15 * width}

* schedule by point n: reset (0), 15 trim searches, reset again (which no analysis visits), 1024 codes
* before the table and 1024 with it
.func searching(n) {(n > 0.5) * (n < searches_end + 0.5)}
.func before(n) {(n > searches_end + 1.5) * (n < searches_end + 1025.5)}
.func after(n) {n > searches_end + 1025.5}
.func bit(x, b) {floor(x / 2^b) - 2 * floor(x / 2^(b + 1))}

* make before break
* The sweep source steps twice a point. At an odd step every switch that is on at either neighbouring
* point is on, so a current cell is never cut off between two points. Stepped straight from point to
* point, Newton ran out of iterations wherever a carry moved several cells at once, and at ss_cold at
* every code where leg 0 turns off, and ngspice solved each such point again from its nodesets (about
* 145 iterations); in half steps each takes 6 to 8.
* Every source is a function of the step alone: a chain of behavioural sources would pass a new step
* on one Newton iteration per link, and Newton can stop while the step, whose relative change is tiny,
* is the only node that has moved. The snake order, the table and the windows are pwl lookups: written
* with floors and sums of comparisons they are expanded into every gate, and took most of the run's time.
.func n0() {floor(v(step) / 2 + 0.25)}
.func n1() {floor(v(step) / 2 + 0.75)}

* logic state
.func cal_mode(n) {1 - before(n) - after(n)}
.func ref_on(n) {searching(n)}

* searches in the switching order, every other one downwards
.func slot(n) {searching(n) * floor((n - 1) / width)}
.func turn(n) {abs((width - 1) * bit(slot(n), 0) - (n - 1 - width * slot(n)))}
.func low(n) {pwl(slot(n), 0, low0, 1, low1, 2, low2, 3, low3, 4, low4, 5, low5, 6, low6, 7, low7, 8, low8, 9, low9, 10, low10, 11, low11, 12, low12, 13, low13, 14, low14)}
.func trim(n) {searching(n) * (low(n) + turn(n)) + (1 - searching(n)) * 64}

* codes, the sweep with the table downwards
* Each 64-code segment is swept in the other direction to the last, so that only one unit switches
* between segments.
.func place(n) {before(n) * (n - searches_end - 2) + after(n) * (searches_end + 2049 - n)}
.func code(n) {pwl(place(n), 0, 0, 63, 63, 64, 127, 127, 64, 128, 128, 191, 191, 192, 255, 255, 192, 256, 256, 319, 319, 320, 383, 383, 320, 384, 384, 447, 447, 448, 511, 511, 448, 512, 512, 575, 575, 576, 639, 639, 576, 640, 640, 703, 703, 704, 767, 767, 704, 768, 768, 831, 831, 832, 895, 895, 832, 896, 896, 959, 959, 960, 1023, 1023, 960)}
.func level(n) {floor(place(n) / 64)}
.func entry(n) {pwl(level(n), 0, k0, 1, k1, 2, k2, 3, k3, 4, k4, 5, k5, 6, k6, 7, k7, 8, k8, 9, k9, 10, k10, 11, k11, 12, k12, 13, k13, 14, k14, 15, k15)}
.func cal_code(n) {after(n) * entry(n) + (1 - after(n)) * trim(n)}

* sweep source and the codes it selects
Vstep step 0 0
Bcode code 0 v = code(n0())
Btrim trim 0 v = trim(n0())

* unit switch gates
* A unit is on outp from its slot in the switching order up, on outn below it, and on bus_u alone
* while it is searched.
.func on(n, s) {(1 - cal_mode(n)) * (level(n) > s + 0.5)}
.func sel(n, s) {ref_on(n) * (abs(slot(n) - s) < 0.5)}
Btp0 tp0 0 v = {vdd} * max(on(n0(), 14), on(n1(), 14))
Btn0 tn0 0 v = {vdd} * max(1 - on(n0(), 14) - sel(n0(), 14), 1 - on(n1(), 14) - sel(n1(), 14))
Btc0 tc0 0 v = {vdd} * max(sel(n0(), 14), sel(n1(), 14))
Btp1 tp1 0 v = {vdd} * max(on(n0(), 12), on(n1(), 12))
Btn1 tn1 0 v = {vdd} * max(1 - on(n0(), 12) - sel(n0(), 12), 1 - on(n1(), 12) - sel(n1(), 12))
Btc1 tc1 0 v = {vdd} * max(sel(n0(), 12), sel(n1(), 12))
Btp2 tp2 0 v = {vdd} * max(on(n0(), 10), on(n1(), 10))
Btn2 tn2 0 v = {vdd} * max(1 - on(n0(), 10) - sel(n0(), 10), 1 - on(n1(), 10) - sel(n1(), 10))
Btc2 tc2 0 v = {vdd} * max(sel(n0(), 10), sel(n1(), 10))
Btp3 tp3 0 v = {vdd} * max(on(n0(), 8), on(n1(), 8))
Btn3 tn3 0 v = {vdd} * max(1 - on(n0(), 8) - sel(n0(), 8), 1 - on(n1(), 8) - sel(n1(), 8))
Btc3 tc3 0 v = {vdd} * max(sel(n0(), 8), sel(n1(), 8))
Btp4 tp4 0 v = {vdd} * max(on(n0(), 6), on(n1(), 6))
Btn4 tn4 0 v = {vdd} * max(1 - on(n0(), 6) - sel(n0(), 6), 1 - on(n1(), 6) - sel(n1(), 6))
Btc4 tc4 0 v = {vdd} * max(sel(n0(), 6), sel(n1(), 6))
Btp5 tp5 0 v = {vdd} * max(on(n0(), 4), on(n1(), 4))
Btn5 tn5 0 v = {vdd} * max(1 - on(n0(), 4) - sel(n0(), 4), 1 - on(n1(), 4) - sel(n1(), 4))
Btc5 tc5 0 v = {vdd} * max(sel(n0(), 4), sel(n1(), 4))
Btp6 tp6 0 v = {vdd} * max(on(n0(), 2), on(n1(), 2))
Btn6 tn6 0 v = {vdd} * max(1 - on(n0(), 2) - sel(n0(), 2), 1 - on(n1(), 2) - sel(n1(), 2))
Btc6 tc6 0 v = {vdd} * max(sel(n0(), 2), sel(n1(), 2))
Btp7 tp7 0 v = {vdd} * max(on(n0(), 0), on(n1(), 0))
Btn7 tn7 0 v = {vdd} * max(1 - on(n0(), 0) - sel(n0(), 0), 1 - on(n1(), 0) - sel(n1(), 0))
Btc7 tc7 0 v = {vdd} * max(sel(n0(), 0), sel(n1(), 0))
Btp8 tp8 0 v = {vdd} * max(on(n0(), 1), on(n1(), 1))
Btn8 tn8 0 v = {vdd} * max(1 - on(n0(), 1) - sel(n0(), 1), 1 - on(n1(), 1) - sel(n1(), 1))
Btc8 tc8 0 v = {vdd} * max(sel(n0(), 1), sel(n1(), 1))
Btp9 tp9 0 v = {vdd} * max(on(n0(), 3), on(n1(), 3))
Btn9 tn9 0 v = {vdd} * max(1 - on(n0(), 3) - sel(n0(), 3), 1 - on(n1(), 3) - sel(n1(), 3))
Btc9 tc9 0 v = {vdd} * max(sel(n0(), 3), sel(n1(), 3))
Btp10 tp10 0 v = {vdd} * max(on(n0(), 5), on(n1(), 5))
Btn10 tn10 0 v = {vdd} * max(1 - on(n0(), 5) - sel(n0(), 5), 1 - on(n1(), 5) - sel(n1(), 5))
Btc10 tc10 0 v = {vdd} * max(sel(n0(), 5), sel(n1(), 5))
Btp11 tp11 0 v = {vdd} * max(on(n0(), 7), on(n1(), 7))
Btn11 tn11 0 v = {vdd} * max(1 - on(n0(), 7) - sel(n0(), 7), 1 - on(n1(), 7) - sel(n1(), 7))
Btc11 tc11 0 v = {vdd} * max(sel(n0(), 7), sel(n1(), 7))
Btp12 tp12 0 v = {vdd} * max(on(n0(), 9), on(n1(), 9))
Btn12 tn12 0 v = {vdd} * max(1 - on(n0(), 9) - sel(n0(), 9), 1 - on(n1(), 9) - sel(n1(), 9))
Btc12 tc12 0 v = {vdd} * max(sel(n0(), 9), sel(n1(), 9))
Btp13 tp13 0 v = {vdd} * max(on(n0(), 11), on(n1(), 11))
Btn13 tn13 0 v = {vdd} * max(1 - on(n0(), 11) - sel(n0(), 11), 1 - on(n1(), 11) - sel(n1(), 11))
Btc13 tc13 0 v = {vdd} * max(sel(n0(), 11), sel(n1(), 11))
Btp14 tp14 0 v = {vdd} * max(on(n0(), 13), on(n1(), 13))
Btn14 tn14 0 v = {vdd} * max(1 - on(n0(), 13) - sel(n0(), 13), 1 - on(n1(), 13) - sel(n1(), 13))
Btc14 tc14 0 v = {vdd} * max(sel(n0(), 13), sel(n1(), 13))

* splitter leg gates, all on bus_r while the reference is compared
.func lp(n, b) {(1 - cal_mode(n)) * bit(code(n), b)}
.func ln(n, b) {1 - ref_on(n) - (1 - cal_mode(n)) * bit(code(n), b)}
Blp0 lp0 0 v = {vdd} * max(lp(n0(), 0), lp(n1(), 0))
Bln0 ln0 0 v = {vdd} * max(ln(n0(), 0), ln(n1(), 0))
Blp1 lp1 0 v = {vdd} * max(lp(n0(), 1), lp(n1(), 1))
Bln1 ln1 0 v = {vdd} * max(ln(n0(), 1), ln(n1(), 1))
Blp2 lp2 0 v = {vdd} * max(lp(n0(), 2), lp(n1(), 2))
Bln2 ln2 0 v = {vdd} * max(ln(n0(), 2), ln(n1(), 2))
Blp3 lp3 0 v = {vdd} * max(lp(n0(), 3), lp(n1(), 3))
Bln3 ln3 0 v = {vdd} * max(ln(n0(), 3), ln(n1(), 3))
Blp4 lp4 0 v = {vdd} * max(lp(n0(), 4), lp(n1(), 4))
Bln4 ln4 0 v = {vdd} * max(ln(n0(), 4), ln(n1(), 4))
Blp5 lp5 0 v = {vdd} * max(lp(n0(), 5), lp(n1(), 5))
Bln5 ln5 0 v = {vdd} * max(ln(n0(), 5), ln(n1(), 5))
Vdp dp 0 0
Bdn dn 0 v = {vdd} * max(1 - ref_on(n0()), 1 - ref_on(n1()))
Blc lc 0 v = {vdd} * max(ref_on(n0()), ref_on(n1()))

* calibration DAC gates, and its route, on the buses while calibrating
Bcp0 cp0 0 v = {vdd} * max(bit(cal_code(n0()), 0), bit(cal_code(n1()), 0))
Bcn0 cn0 0 v = {vdd} * max(1 - bit(cal_code(n0()), 0), 1 - bit(cal_code(n1()), 0))
Bcp1 cp1 0 v = {vdd} * max(bit(cal_code(n0()), 1), bit(cal_code(n1()), 1))
Bcn1 cn1 0 v = {vdd} * max(1 - bit(cal_code(n0()), 1), 1 - bit(cal_code(n1()), 1))
Bcp2 cp2 0 v = {vdd} * max(bit(cal_code(n0()), 2), bit(cal_code(n1()), 2))
Bcn2 cn2 0 v = {vdd} * max(1 - bit(cal_code(n0()), 2), 1 - bit(cal_code(n1()), 2))
Bcp3 cp3 0 v = {vdd} * max(bit(cal_code(n0()), 3), bit(cal_code(n1()), 3))
Bcn3 cn3 0 v = {vdd} * max(1 - bit(cal_code(n0()), 3), 1 - bit(cal_code(n1()), 3))
Bcp4 cp4 0 v = {vdd} * max(bit(cal_code(n0()), 4), bit(cal_code(n1()), 4))
Bcn4 cn4 0 v = {vdd} * max(1 - bit(cal_code(n0()), 4), 1 - bit(cal_code(n1()), 4))
Bcp5 cp5 0 v = {vdd} * max(bit(cal_code(n0()), 5), bit(cal_code(n1()), 5))
Bcn5 cn5 0 v = {vdd} * max(1 - bit(cal_code(n0()), 5), 1 - bit(cal_code(n1()), 5))
Bcp6 cp6 0 v = {vdd} * max(bit(cal_code(n0()), 6), bit(cal_code(n1()), 6))
Bcn6 cn6 0 v = {vdd} * max(1 - bit(cal_code(n0()), 6), 1 - bit(cal_code(n1()), 6))
Broute route 0 v = {vdd} * max(cal_mode(n0()), cal_mode(n1()))
Brouteb routeb 0 v = {vdd} * max(1 - cal_mode(n0()), 1 - cal_mode(n1()))

* comparator inputs
* The clock is held high, so that the latch rests in its reset phase. Held low, the latch regenerates
* at DC from the idle buses' offset, and Newton fails near its balance.
* Swap is set for a whole sweep, because Newton rarely follows the crossbar's latch through a change.
.param orient=0
Vswap swap 0 {orient * vddd}
Vclk_cmp clk_cmp 0 {vddd}

* start of the sweep
* Newton does not find the reset state from the simulator's own start, so the bias loop, the outputs,
* the buses and the comparator's latches get nodesets. The crossbar's latch follows the orientation.
* From the bias loop's outer nodes alone Newton circles in the loop on some draws (tt sample 1), and
* from levels of another corner it falls back to gmin stepping. The levels below are those of tt; the
* testbench replaces them with the levels that the sample's calibration run reads in reset.
.param ns_vgate=0.93 ns_vcas=1.08 ns_vsplit={vdd - 0.32} ns_sense={vdd - 0.61} ns_vbn=0.7 ns_out1=0.72
.param ns_tail=0.5 ns_mir=0.765 ns_pbias=0.67 ns_cas_src=0.27 ns_split_src=0.565 ns_src=0.27 ns_nref=0.54
.param ns_iref=1.19 ns_outn={vdd - 0.2} ns_bus_u={vdd - 0.1} ns_bus_r={vdd - 0.1} ns_prea={vdd - 0.44}
.param ns_preb={vdd - 0.44}
.nodeset v(xcells.vgate)={ns_vgate} v(xcells.vcas)={ns_vcas} v(xcells.vsplit)={ns_vsplit}
+ v(xcells.sense)={ns_sense} v(xcells.vbn)={ns_vbn} v(xcells.xopamp.out1)={ns_out1}
.nodeset v(xcells.xopamp.tail)={ns_tail} v(xcells.xopamp.mir)={ns_mir} v(xcells.xbias.pbias)={ns_pbias}
+ v(xcells.xbias.cas_src)={ns_cas_src} v(xcells.xbias.split_src)={ns_split_src} v(xcells.xbias.src)={ns_src}
+ v(xcells.nref)={ns_nref} v(iref)={ns_iref}
* In normal operation (normal=1) the buses carry no current and sit at vdda, and the preamplifier
* outputs a tail current's drop below it.
.param normal=0
.nodeset v(outp)={vdd} v(outn)={ns_outn} v(xcells.bus_u)={ns_bus_u + normal * (vdd - ns_bus_u)}
+ v(xcells.bus_r)={ns_bus_r + normal * (vdd - ns_bus_r)} v(xcells.xcmp.prea)={ns_prea + normal * (vdd - 0.41 - ns_prea)}
+ v(xcells.xcmp.preb)={ns_preb + normal * (vdd - 0.41 - ns_preb)} v(xcells.xcmp.hold)=0 v(xcells.xcmp.hold_b)={vdd}
.nodeset v(xcells.xcmp.swapb)={(1 - orient) * vdd} v(xcells.xcmp.off_a)={orient * vdd} v(xcells.xcmp.off_a_n)={orient * vdd}
+ v(xcells.xcmp.off_b)={(1 - orient) * vdd} v(xcells.xcmp.off_b_n)={(1 - orient) * vdd}

* latch tail held at DC
* With the clock high the latch's tail device is off, and its tail node has no DC path: its voltage is
* set by picoamperes of leakage, and Newton spends about ten more iterations at every point on it. A
* megohm to ground gives it one. The latch's inputs are gates, so the preamplifier outputs move by
* under 1 uV and the output currents by under 1 nA (tt sample 2).
Rtail xcells.xcmp.ltail vssa 1meg

* Newton iterations a point and tolerance
* Where Newton runs out of iterations at a point, ngspice solves it again from the nodesets, so every
* such first try costs the whole itl2. ngspice takes at least 100 whatever itl2 says (25 and 50 gave
* the same counts as 100 on tt sample 2), and 100 saved 5,200 to 5,900 iterations a sample against 200
* with the same figures. While the code sweeps shared an analysis with the searches, whose nodesets
* held the reset state, the second try fell back to gmin stepping at ss_cold sample 2, where a unit and
* seven calibration DAC cells switch together. From the nodesets of normal operation that sample now
* runs at 100 without a fallback.
* At the default reltol of 1e-3 Newton stopped short in the bias loop, whose gain is high: the reset
* points of the two orientations of tt sample 1 differed by 749 ppm of outn. At 1e-4 they agree within
* 5 ppm, for 5% more iterations.
* Bypass, which reuses a device's last evaluation while its voltages hold, took a third or more off the
* sweeps' CPU time with the same figures and checks on tt samples 1 and 2 and ss_cold sample 2. The
* calibration runs without it, because there it turned SAR decisions near balance (Design failures,
* "Device bypass in the calibration").
.option itl2=100 reltol=1e-4 bypass=1

.control
set wr_singlescale
save v(code) v(trim) i(vmp) i(vmn) v(xcells.xcmp.prea) v(xcells.xcmp.preb) v(xcells.bus_u) v(xcells.bus_r) v(outn)

* Each part is its own analysis from its own start, because Newton often fails where the calibration
* DAC leaves the buses for the outputs or returns, and solving such a point again from the nodesets of
* the other mode fell back to gmin stepping (tt samples 2 and 3). A reset keeps the sample's mismatch
* and starts the iteration count again.
* Newton also fails from the neighbouring point where a unit leaves or joins the bus (tt sample 3, in
* 200 iterations and in 1,000, and the circuit without mismatch), and ngspice solves the point
* again from the nodesets, in about 25 iterations when they are near it. From the reset levels, 0.37 V
* above the buses while a unit is searched, that second try fell back to gmin stepping on tt sample 3
* where the searches pass from the 14th unit to the 15th. So each orientation's searches start from
* nodesets read at their own first point: a short analysis from the reset state to that point gives
* outn in reset and those levels.

* reset state and first search point of each orientation, from the reset levels
dc vstep 0 2 1
wrdata direct_start.txt v(code) v(trim) i(vmp) i(vmn) v(xcells.xcmp.prea) v(xcells.xcmp.preb)
let reset_outn = i(vmn)[0]
print reset_outn
let level = v(xcells.bus_u)[2]
set direct_bus_u = "$&level"
let level = v(xcells.bus_r)[2]
set direct_bus_r = "$&level"
let level = v(xcells.xcmp.prea)[2]
set direct_prea = "$&level"
let level = v(xcells.xcmp.preb)[2]
set direct_preb = "$&level"
let level = v(outn)[2]
set direct_outn = "$&level"
rusage totiter

alterparam orient=1
reset
dc vstep 0 2 1
wrdata swapped_start.txt v(code) v(trim) i(vmp) i(vmn) v(xcells.xcmp.prea) v(xcells.xcmp.preb)
let level = v(xcells.bus_u)[2]
set swapped_bus_u = "$&level"
let level = v(xcells.bus_r)[2]
set swapped_bus_r = "$&level"
let level = v(xcells.xcmp.prea)[2]
set swapped_prea = "$&level"
let level = v(xcells.xcmp.preb)[2]
set swapped_preb = "$&level"
let level = v(outn)[2]
set swapped_outn = "$&level"
rusage totiter

* code sweeps before and with the table, from code 0 in normal operation
alterparam orient=0
alterparam normal=1
reset
dc vstep $&codes_first $&last 1
wrdata codes.txt v(code) v(trim) i(vmp) i(vmn) v(xcells.xcmp.prea) v(xcells.xcmp.preb)
rusage totiter

* direct searches from their first point, each point at an even step
alterparam normal=0
alterparam orient=0
alterparam ns_bus_u=$direct_bus_u
alterparam ns_bus_r=$direct_bus_r
alterparam ns_prea=$direct_prea
alterparam ns_preb=$direct_preb
alterparam ns_outn=$direct_outn
reset
dc vstep 2 $&searches_last 1
wrdata direct.txt v(code) v(trim) i(vmp) i(vmn) v(xcells.xcmp.prea) v(xcells.xcmp.preb)
rusage totiter

* swapped searches from their first point
alterparam orient=1
alterparam ns_bus_u=$swapped_bus_u
alterparam ns_bus_r=$swapped_bus_r
alterparam ns_prea=$swapped_prea
alterparam ns_preb=$swapped_preb
alterparam ns_outn=$swapped_outn
reset
dc vstep 2 $&searches_last 1
wrdata swapped.txt v(code) v(trim) i(vmp) i(vmn) v(xcells.xcmp.prea) v(xcells.xcmp.preb)
rusage all

.endc
.end
