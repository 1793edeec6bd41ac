comparator decisions one code apart

* supplies and bias
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IREF iref 0 50u
XBIAS iref sense vgate vcas vsplit vbn vdda 0 ebecal_bias
XOPA sense iref vgate vbn vdda 0 ebecal_opamp

* 20 MHz clock and swap through kit buffers
VCLK clk_src 0 PULSE({vddd} 0 25n 0.5n 0.5n 24.5n 50n)
RCLK clk_src clk_in 100
XCLK clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
VSWAP swap_src 0 PULSE(0 {vddd} 252n 0.5n 0.5n 1u 2u)
RSWAP swap_src swap_in 100
XSWAP swap_in 0 0 vddd vddd swap sky130_fd_sc_hd__buf_2

* Change the bus currents just after each rising edge, as the controller does.
* Per orientation: 64 codes apart with 375 uA on bus_u, then 32 codes against
* the next decision, then half a code (1 code = 1.954 uA between the buses).
IU bus_u 0 PWL(0n 375.0000u 52n 375.0000u 53n 280.7360u 102n 280.7360u 103n 312.4885u 152n 312.4885u 153n 343.2640u 202n 343.2640u 203n 311.5115u 252n 311.5115u 253n 375.0000u 302n 375.0000u 303n 280.7360u 352n 280.7360u 353n 312.4885u 402n 312.4885u 403n 343.2640u 452n 343.2640u 453n 311.5115u 502n 311.5115u)
IR bus_r 0 PWL(0n 250.0000u 52n 250.0000u 53n 343.2640u 102n 343.2640u 103n 311.5115u 152n 311.5115u 153n 280.7360u 202n 280.7360u 203n 312.4885u 252n 312.4885u 253n 250.0000u 302n 250.0000u 303n 343.2640u 352n 343.2640u 353n 311.5115u 402n 311.5115u 403n 280.7360u 452n 280.7360u 453n 312.4885u 502n 312.4885u)

* array and calibration DAC drains on the buses (estimate)
CBU bus_u 0 1p
CBR bus_r 0 1p

XDUT bus_u bus_r swap clk cmp vbn vdda 0 ebecal_comparator
XLOAD cmp 0 0 vddd vddd cmp_load sky130_fd_sc_hd__buf_2

.control
save v(vdda) v(vddd) v(clk) v(cmp) v(bus_u) v(xdut.loada) v(xdut.loadb)
tran 0.05n 500n
meas tran supply find v(vdda) at=1n
meas tran logic_supply find v(vddd) at=1n
let half = 0.5*supply
let clock_half = 0.5*logic_supply

* delay from the falling clock edge at the pin to cmp, on every decision that toggles
meas tran f2 when v(clk)=clock_half fall=2
meas tran f3 when v(clk)=clock_half fall=3
meas tran f5 when v(clk)=clock_half fall=5
meas tran f7 when v(clk)=clock_half fall=7
meas tran f8 when v(clk)=clock_half fall=8
meas tran f10 when v(clk)=clock_half fall=10
meas tran c2 when v(cmp)=half td=f2 fall=1
meas tran c3 when v(cmp)=half td=f3 rise=1
meas tran c5 when v(cmp)=half td=f5 fall=1
meas tran c7 when v(cmp)=half td=f7 rise=1
meas tran c8 when v(cmp)=half td=f8 fall=1
meas tran c10 when v(cmp)=half td=f10 rise=1
let delays = vector(6)
let delays[0] = c2 - f2
let delays[1] = c3 - f3
let delays[2] = c5 - f5
let delays[3] = c7 - f7
let delays[4] = c8 - f8
let delays[5] = c10 - f10
let delay_ns = 1e9*vecmax(delays)

* sample cmp on each rising edge; swap high inverts the expected decision
meas tran s1 find v(cmp) at=49n
meas tran s2 find v(cmp) at=99n
meas tran s3 find v(cmp) at=149n
meas tran s4 find v(cmp) at=199n
meas tran s5 find v(cmp) at=249n
meas tran s6 find v(cmp) at=299n
meas tran s7 find v(cmp) at=349n
meas tran s8 find v(cmp) at=399n
meas tran s9 find v(cmp) at=449n
meas tran s10 find v(cmp) at=499n
let wrong = abs((s1 gt half) - 1) + abs((s2 gt half) - 0) + abs((s3 gt half) - 1) + abs((s4 gt half) - 1) + abs((s5 gt half) - 0)
let wrong = wrong + abs((s6 gt half) - 0) + abs((s7 gt half) - 1) + abs((s8 gt half) - 0) + abs((s9 gt half) - 0) + abs((s10 gt half) - 1)
let resolved = wrong eq 0

* load voltage for one code, from the two half-code decisions
meas tran va1 find v(xdut.loada) at=149n
meas tran vb1 find v(xdut.loadb) at=149n
meas tran va2 find v(xdut.loada) at=249n
meas tran vb2 find v(xdut.loadb) at=249n
let step_mv = 1e3*((vb1 - va1) - (vb2 - va2))

* settled bus_u with 375 uA, on each load
meas tran bus_on_a min v(bus_u) from=30n to=49n
meas tran bus_on_b min v(bus_u) from=280n to=299n
let bus_min_v = bus_on_a
if bus_on_b lt bus_min_v
  let bus_min_v = bus_on_b
end
print delay_ns resolved step_mv bus_min_v

* report the simulation cost
rusage all
rusage all > rusage.txt
shell sed -n -e s/^Transient.timepoints/timepoints/p -e s/^Total.iterations/newton_iterations/p -e s/^Total.analysis.time.*.seconds./cpu_s/p rusage.txt
.endc
.end
