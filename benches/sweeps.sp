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
.csparam last={15 * width + 2049}

* schedule of the direct sweep: reset, 15 trim searches, reset, 1024 codes before the table, 1024 with it
* Every source below is a function of the step alone. A chain of behavioural sources would pass a
* new step on one Newton iteration per link, and Newton can stop while the step number, whose relative
* change is tiny, is the only node that has moved.
.func stepno() {floor(v(step) + 0.5)}
.func searching() {(stepno() > 0.5) * (stepno() < searches_end + 0.5)}
.func before() {(stepno() > searches_end + 1.5) * (stepno() < searches_end + 1025.5)}
.func after() {stepno() > searches_end + 1025.5}
.func bit(x, b) {floor(x / 2^b) - 2 * floor(x / 2^(b + 1))}

* logic state
.func cal_mode() {1 - before() - after()}
.func ref_on() {searching()}

* searches in the switching order, every other one downwards
.func slot() {searching() * floor((stepno() - 1) / width)}
.func turn() {abs((width - 1) * (slot() - 2 * floor(slot() / 2)) - (stepno() - 1 - width * slot()))}
.func low() {low0 * (abs(slot() - 0) < 0.5) + low1 * (abs(slot() - 1) < 0.5) + low2 * (abs(slot() - 2) < 0.5) + low3 * (abs(slot() - 3) < 0.5) + low4 * (abs(slot() - 4) < 0.5) + low5 * (abs(slot() - 5) < 0.5) + low6 * (abs(slot() - 6) < 0.5) + low7 * (abs(slot() - 7) < 0.5) + low8 * (abs(slot() - 8) < 0.5) + low9 * (abs(slot() - 9) < 0.5) + low10 * (abs(slot() - 10) < 0.5) + low11 * (abs(slot() - 11) < 0.5) + low12 * (abs(slot() - 12) < 0.5) + low13 * (abs(slot() - 13) < 0.5) + low14 * (abs(slot() - 14) < 0.5)}
.func trim() {searching() * (low() + turn()) + (1 - searching()) * 64}

* codes, the sweep with the table downwards
* Each 64-code segment is swept in the other direction to the last, so that only one unit switches
* between segments. Newton often fails where a unit and all six splitter legs switch together.
.func place() {before() * (stepno() - searches_end - 2) + after() * (searches_end + 2049 - stepno())}
.func code() {64 * floor(place() / 64) + abs(63 * bit(place(), 6) - (place() - 64 * floor(place() / 64)))}
.func level() {floor(code() / 64)}
.func entry() {k0 * (abs(level() - 0) < 0.5) + k1 * (abs(level() - 1) < 0.5) + k2 * (abs(level() - 2) < 0.5) + k3 * (abs(level() - 3) < 0.5) + k4 * (abs(level() - 4) < 0.5) + k5 * (abs(level() - 5) < 0.5) + k6 * (abs(level() - 6) < 0.5) + k7 * (abs(level() - 7) < 0.5) + k8 * (abs(level() - 8) < 0.5) + k9 * (abs(level() - 9) < 0.5) + k10 * (abs(level() - 10) < 0.5) + k11 * (abs(level() - 11) < 0.5) + k12 * (abs(level() - 12) < 0.5) + k13 * (abs(level() - 13) < 0.5) + k14 * (abs(level() - 14) < 0.5) + k15 * (abs(level() - 15) < 0.5)}
.func cal_code() {after() * entry() + (1 - after()) * trim()}

* sweep source and the codes it selects
Vstep step 0 0
Bcode code 0 v = code()
Btrim trim 0 v = trim()

* unit switch gates
* A unit is on outp from its slot in the switching order up, on outn below it, and on bus_u alone
* while it is searched.
.func on(s) {(1 - cal_mode()) * (level() > s + 0.5)}
.func sel(s) {ref_on() * (abs(slot() - s) < 0.5)}
Btp0 tp0 0 v = {vdd} * on(14)
Btn0 tn0 0 v = {vdd} * (1 - on(14) - sel(14))
Btc0 tc0 0 v = {vdd} * sel(14)
Btp1 tp1 0 v = {vdd} * on(12)
Btn1 tn1 0 v = {vdd} * (1 - on(12) - sel(12))
Btc1 tc1 0 v = {vdd} * sel(12)
Btp2 tp2 0 v = {vdd} * on(10)
Btn2 tn2 0 v = {vdd} * (1 - on(10) - sel(10))
Btc2 tc2 0 v = {vdd} * sel(10)
Btp3 tp3 0 v = {vdd} * on(8)
Btn3 tn3 0 v = {vdd} * (1 - on(8) - sel(8))
Btc3 tc3 0 v = {vdd} * sel(8)
Btp4 tp4 0 v = {vdd} * on(6)
Btn4 tn4 0 v = {vdd} * (1 - on(6) - sel(6))
Btc4 tc4 0 v = {vdd} * sel(6)
Btp5 tp5 0 v = {vdd} * on(4)
Btn5 tn5 0 v = {vdd} * (1 - on(4) - sel(4))
Btc5 tc5 0 v = {vdd} * sel(4)
Btp6 tp6 0 v = {vdd} * on(2)
Btn6 tn6 0 v = {vdd} * (1 - on(2) - sel(2))
Btc6 tc6 0 v = {vdd} * sel(2)
Btp7 tp7 0 v = {vdd} * on(0)
Btn7 tn7 0 v = {vdd} * (1 - on(0) - sel(0))
Btc7 tc7 0 v = {vdd} * sel(0)
Btp8 tp8 0 v = {vdd} * on(1)
Btn8 tn8 0 v = {vdd} * (1 - on(1) - sel(1))
Btc8 tc8 0 v = {vdd} * sel(1)
Btp9 tp9 0 v = {vdd} * on(3)
Btn9 tn9 0 v = {vdd} * (1 - on(3) - sel(3))
Btc9 tc9 0 v = {vdd} * sel(3)
Btp10 tp10 0 v = {vdd} * on(5)
Btn10 tn10 0 v = {vdd} * (1 - on(5) - sel(5))
Btc10 tc10 0 v = {vdd} * sel(5)
Btp11 tp11 0 v = {vdd} * on(7)
Btn11 tn11 0 v = {vdd} * (1 - on(7) - sel(7))
Btc11 tc11 0 v = {vdd} * sel(7)
Btp12 tp12 0 v = {vdd} * on(9)
Btn12 tn12 0 v = {vdd} * (1 - on(9) - sel(9))
Btc12 tc12 0 v = {vdd} * sel(9)
Btp13 tp13 0 v = {vdd} * on(11)
Btn13 tn13 0 v = {vdd} * (1 - on(11) - sel(11))
Btc13 tc13 0 v = {vdd} * sel(11)
Btp14 tp14 0 v = {vdd} * on(13)
Btn14 tn14 0 v = {vdd} * (1 - on(13) - sel(13))
Btc14 tc14 0 v = {vdd} * sel(13)

* splitter leg gates, all on bus_r while the reference is compared
Blp0 lp0 0 v = {vdd} * (1 - cal_mode()) * bit(code(), 0)
Bln0 ln0 0 v = {vdd} * (1 - ref_on() - (1 - cal_mode()) * bit(code(), 0))
Blp1 lp1 0 v = {vdd} * (1 - cal_mode()) * bit(code(), 1)
Bln1 ln1 0 v = {vdd} * (1 - ref_on() - (1 - cal_mode()) * bit(code(), 1))
Blp2 lp2 0 v = {vdd} * (1 - cal_mode()) * bit(code(), 2)
Bln2 ln2 0 v = {vdd} * (1 - ref_on() - (1 - cal_mode()) * bit(code(), 2))
Blp3 lp3 0 v = {vdd} * (1 - cal_mode()) * bit(code(), 3)
Bln3 ln3 0 v = {vdd} * (1 - ref_on() - (1 - cal_mode()) * bit(code(), 3))
Blp4 lp4 0 v = {vdd} * (1 - cal_mode()) * bit(code(), 4)
Bln4 ln4 0 v = {vdd} * (1 - ref_on() - (1 - cal_mode()) * bit(code(), 4))
Blp5 lp5 0 v = {vdd} * (1 - cal_mode()) * bit(code(), 5)
Bln5 ln5 0 v = {vdd} * (1 - ref_on() - (1 - cal_mode()) * bit(code(), 5))
Vdp dp 0 0
Bdn dn 0 v = {vdd} * (1 - ref_on())
Blc lc 0 v = {vdd} * ref_on()

* calibration DAC gates, and its route, on the buses while calibrating
Bcp0 cp0 0 v = {vdd} * bit(cal_code(), 0)
Bcn0 cn0 0 v = {vdd} * (1 - bit(cal_code(), 0))
Bcp1 cp1 0 v = {vdd} * bit(cal_code(), 1)
Bcn1 cn1 0 v = {vdd} * (1 - bit(cal_code(), 1))
Bcp2 cp2 0 v = {vdd} * bit(cal_code(), 2)
Bcn2 cn2 0 v = {vdd} * (1 - bit(cal_code(), 2))
Bcp3 cp3 0 v = {vdd} * bit(cal_code(), 3)
Bcn3 cn3 0 v = {vdd} * (1 - bit(cal_code(), 3))
Bcp4 cp4 0 v = {vdd} * bit(cal_code(), 4)
Bcn4 cn4 0 v = {vdd} * (1 - bit(cal_code(), 4))
Bcp5 cp5 0 v = {vdd} * bit(cal_code(), 5)
Bcn5 cn5 0 v = {vdd} * (1 - bit(cal_code(), 5))
Bcp6 cp6 0 v = {vdd} * bit(cal_code(), 6)
Bcn6 cn6 0 v = {vdd} * (1 - bit(cal_code(), 6))
Broute route 0 v = {vdd} * cal_mode()
Brouteb routeb 0 v = {vdd} * (1 - cal_mode())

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
.nodeset v(xcells.vgate)=0.93 v(xcells.vcas)=1.08 v(xcells.vsplit)={vdd - 0.32} v(xcells.sense)={vdd - 0.61}
+ v(xcells.vbn)=0.7 v(xcells.xopamp.out1)=0.72
.nodeset v(outp)={vdd} v(outn)={vdd - 0.2} v(xcells.bus_u)={vdd - 0.1} v(xcells.bus_r)={vdd - 0.1}
+ v(xcells.xcmp.prea)={vdd - 0.44} v(xcells.xcmp.preb)={vdd - 0.44} v(xcells.xcmp.hold)=0 v(xcells.xcmp.hold_b)={vdd}
.nodeset v(xcells.xcmp.swapb)={(1 - orient) * vdd} v(xcells.xcmp.off_a)={orient * vdd} v(xcells.xcmp.off_a_n)={orient * vdd}
+ v(xcells.xcmp.off_b)={(1 - orient) * vdd} v(xcells.xcmp.off_b_n)={(1 - orient) * vdd}
* allow more Newton iterations a point, for the jumps between the sweep's parts
.option itl2=100

.control
set wr_singlescale
save v(code) v(trim) i(vmp) i(vmn) v(xcells.xcmp.prea) v(xcells.xcmp.preb)

* direct searches and the code sweeps
dc vstep 0 $&last 1
wrdata direct.txt v(code) v(trim) i(vmp) i(vmn) v(xcells.xcmp.prea) v(xcells.xcmp.preb)

* outn in reset at the start, and again after the searches
let reset_outn = i(vmn)[0]
let reset_again_outn = i(vmn)[length(i(vmn)) - 2049]
print reset_outn reset_again_outn
rusage totiter

* swapped searches, from the reset state with swap set
* The reset keeps the sample's mismatch and starts the iteration count again.
alterparam orient=1
reset
dc vstep 0 $&searches_end 1
wrdata swapped.txt v(code) v(trim) i(vmp) i(vmn) v(xcells.xcmp.prea) v(xcells.xcmp.preb)
rusage all
.endc
.end
