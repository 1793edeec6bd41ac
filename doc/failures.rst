Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix.

Switch source headroom at ss_cold
   The plan put the unit's switch source near 0.95 V at ss_cold. The nfet's body effect raises
   its threshold to about 0.9 V at that source voltage, so even a 32 um switch lifts it to only
   0.79 V. The switches were made 24 um wide and M1, M2 and the splitter leg were fitted under
   0.78 V.

Reference cascode drain voltage
   With a small cascode (w=16 l=0.25) the reference's M1 sat 9 mV below a unit's M1, because the
   reference cascode's drain is 0.4 V lower, and the reference read 1.2% low. M2 became w=64 l=1,
   which holds the difference to 4 mV.

Surplus leg drain tied to the supply
   Tying the 512-LSB surplus leg straight to vdda gave a 4% split error. A series device of 512
   switch fingers now gives its drain the same voltage as the other legs.

Leg switches too short
   With L = 0.15 switches the leg drains followed the output or bus voltage and the share moved by
   0.6%. The leg switches are L = 0.3 fingers, one for each LSB.

Copies made with m share one mismatch draw
   Leg switch fingers written with m shared one full-size draw, so a leg's current differed by up
   to 1% between the outputs and the bus. The copies carry mult as well, which scales the draw.

Merged legs fall into another model bin
   Drawing the binary legs of the splitter and the calibration DAC as one wide device each (to
   save simulation time) moved the compared reference by 10%, because the kit's models are binned
   by width and the wide legs and the unit-width surplus legs took different bins. The legs are
   unit devices again.

Bias op-amp input pair near triode
   Long PMOS loads have a threshold of 1.0 to 1.1 V in this kit, which pushed the NMOS input pair
   towards triode at ss_cold. The loads are l = 0.5, the pair runs in weak inversion, and a 0.6 V
   sense drop centres the input common mode.

Comparator crossbar
   An NMOS crossbar switch measured 445 kohm at a 1.0 V bus, and a PMOS with its well at vdda
   17 kohm. PMOS switches with the well tied to the load node are used. Break-before-make let the
   buses float on a swap (dip to 0.885 V), so the crossbar is make-before-break.

SR latch hysteresis
   A NAND SR latch loaded the two latch outputs unequally by its state, which gave a wrong decision
   at ff_hot. Equal inverters now sit ahead of a NOR SR latch.

Cascode bias from a resistor-fed diode
   A diode fed straight from a resistor moved vcas by 290 mV per doubling of current. The diode
   now sits at the unit M2's current density on a resistor drop, so the resistor corner cancels.

Over-compensated bias loop
   A 7.7 pF Miller capacitor left so much margin that a tenth of it still passed. It is 1.3 pF,
   which keeps 79 to 86 degrees at every corner.

Driver delays not matched
   With the real switch gates (0.7 to 57 fF) the 28 driver copies spread over 32 ps. A dummy gate
   on each output, widened for the lighter loads, brings the spread to 4 to 12 ps.

Icarus co-simulation stalled on wide output ports
   ngspice's Icarus bridge stalled when an output bit between 16 and 31 changed, and lost the
   upper bits of a 48-bit port. The co-simulation wrapper uses byte-wide output ports.

Logic clocked twice on every edge
   The analog-to-digital bridges had two thresholds, so a clock passed through X on each edge and
   Verilog took 0 to X and X to 1 as two rising edges. The SAR stepped two bits a cycle and the
   unit errors came out near +-33 codes. The bridges now have one threshold at vdd/2.

Asynchronous reset with no edge
   A reset input that is low from time zero gives an asynchronous reset no edge in the simulator.
   The co-simulation wrapper first asserted the reset on the first clk_cal edge, which left every
   logic output unknown until clk_cal ran. With clk_cal started just before the release, the outn
   current read in reset was about zero instead of 4.1 mA. The wrapper now holds its reset input
   high for the first picosecond, so a reset pin that is low from time zero still gives the falling
   edge, and the logic sits in reset while rst_n is low whether clk_cal runs or not.

Parameters inside control measures
   A measure written as when v(rst_n)={vdd/2} inside .control is never evaluated, so the reset and
   done times were not found and cal_cycles was lost. The threshold is now half the largest rst_n
   voltage of the run, put into the measure with $&.

DC sweeps that did not converge
   Without keepers the drivers' latch nodes have no DC path, and the operating point of the sweep
   run failed through gmin and source stepping. A 1 Tohm shunt on every node and more Newton
   iterations let it converge. Exhaustive 128-code trim searches then took too long, so each
   orientation is searched over a window around the unit's averaged SAR code (21 codes at first,
   13 since), which holds the crossing because the bus difference is monotonic in the code.

Simulation time of the whole converter
   The whole converter is about 1730 transistors with the logic co-simulated, and the runs are slow.
   The first run at tt had not finished after 60 CPU minutes. KLU, a comparator clocked only while
   the reference is on the bus, and a driver cut from 44 to 23 transistors (its clock phases made
   once in ebecal_clock) were added, and the next run at tt had still not finished after 75 CPU
   minutes. This is not solved yet, and it sets the CI time.

Calibration with clk_dac stopped high
   The clock gate is transparent only while its clock is low, so with clk_dac stopped high it kept
   its enable and the gated clock stayed high. Cal opened only the drivers' masters, so the slaves
   never passed the SAR code and a recalibration by rst_n would clamp every table entry. Cal now
   turns off the split's pass gate and forces gated_d low and gated_b high, which opens the slaves
   too. benches/clock.sp runs the clock with cal low, stops it high and raises cal; the old clock
   gave slave_follows = 0.

Slave drivers as gates slowed the clock
   A first repair made the slave phase drivers NAND and NOR gates. Their extra gate load on gated_b
   moved the switch edge 18 to 27 ps later and spread the phase lines by 49 ps at tt. The split is
   forced instead, and the phase drivers are as they were.

Settle testbench lost the current cells
   When the current cells, bias loop and comparator moved into ebecal_cells, the settle deck
   included only ebecal_core and ngspice stopped at an unknown subcircuit. The deck includes both.

Quoting inside ngspice's shell command
   ngspice's shell command drops quotes and closes up the spaces around an equals sign, so a shell
   line with parentheses or quoted patterns fails. The lines that print the cost figures use none.

Truncation tolerance under XSPICE
   ngspice lowers trtol from 7 to 1 for a circuit with XSPICE devices, so the whole-converter run at tt
   took 233,671 Newton iterations and rejected 13,820 of its 60,848 timepoints. At 3 it takes 165,784
   iterations and gives the same table and sampled error. At 7 it stored a table 14 codes away at its
   ends, so the comparator's decisions depend on the accuracy of the bus settling, and 3 was kept.

DC sweeps in HSPICE compatibility
   With ngbehavior=hsa ngspice solved every DC point from its own start, and even one switch pair
   needed gmin stepping at each flip. The mode also changed the order in which mismatch is drawn (one
   sample read 3.978 mA in reset with it and 3.918 mA without). Both linearity decks run with signoff's
   start-up file less that line, so they draw the same mismatch.

Behavioural sources in a chain
   With the switch gates computed through a chain of behavioural sources, Newton declared convergence
   while only the step number had moved, and points repeated the previous code. Every source is now a
   function of the step alone.

Comparator crossbar latch at DC
   From the simulator's own start Newton failed on the crossbar's NOR latch, and a swap inside a sweep
   fell back to gmin stepping. The latch gets nodesets for each orientation, and each orientation is
   swept in its own analysis after a reset, which keeps the mismatch.

Unit and splitter legs switching together
   At a major carry a unit and all six legs switch at once, where Newton failed on tt sample 1. Each
   64-code segment is swept in the opposite direction to the last, so one unit switches between them.
   tt sample 1 still fell back to gmin stepping 71 times, from its reset state on. Clock held high or
   low, gmin of 1e-10 or 1e-9, the sparse solver, more iterations and nodesets on 19 nodes did not
   remove it; see "Bias loop without nodesets" for the cause.

Bias loop without nodesets
   With the bias loop's inner nodes left to Newton, the reset point of tt sample 1 did not converge in
   1,000 iterations from its nodesets, and converged only through gmin stepping. Wherever a point moves
   several cells at once (a carry in the calibration DAC code, the next unit's search), Newton from the
   previous point runs out of iterations and ngspice solves the point again from the nodesets, so the
   same failure came back about 70 times a sweep. With the bias loop replaced by sources at its levels
   (a test deck only) the reset point converged in 16 iterations; without the comparator it still
   failed. Nodesets at tt levels on the loop's inner nodes (the cascode and splitter bias chains, the
   replica source, the op-amp's tail and mirror, nref and iref) removed every fallback on tt samples 1
   and 2, but at ss_cold the op-amp's first stage sits 0.2 V lower and the reset point fell back to
   gmin stepping, source stepping and a transient operating point. The calibration run now reads 19
   levels in reset, and the sweeps of the same draw start from them.

Latch tail with no DC path
   A code step that moves one splitter leg took 18 Newton iterations in the DC sweep, against 8 with
   the comparator taken out. With the clock held high the latch's tail device is off, so its tail node
   is held only by picoamperes of leakage. The sweep deck ties it to ground through 1 Mohm, which
   brought the step to 10 iterations and the straight sweeps of tt sample 2 from 57,817 iterations to
   35,537. The preamplifier outputs moved by under 1 uV and the output currents by under 1 nA.

Nested lookups in behavioural sources
   The stored table and the search windows were read as sums of 16 comparisons and the snake order was
   written with floors, and ngspice expands every function into every gate source that uses it. The
   sweeps of tt sample 2 spent three quarters of their 8.7 CPU minutes evaluating sources. As pwl
   lookups the swapped sweep took 16 s instead of 58 s, and 509 steps of the code sweep 9.7 s instead
   of 27 s, with identical results.

Newton stopping short in the bias loop
   At the default reltol of 1e-3 the reset point of tt sample 1 read 749 ppm less outn in the swapped
   orientation than in the direct one, and the testbench stopped on its same-draw check. The sense node,
   which the op-amp holds to iref, differed by 0.5 mV between the two: Newton had stopped while the
   high-gain loop was still moving within the tolerance. At 1e-4 the two agree within 5 ppm for 5% more iterations, and the
   code sweeps move by under 0.014 LSB.

Straight steps in the DC sweeps
   At ss_cold sample 1 every code where splitter leg 0 turns off cost 145 Newton iterations: from the
   previous point Newton ran out of its 100 iterations, and ngspice solved the point again from the
   nodesets. Run alone, the direct sweep took 232,425 iterations; under signoff the runs of all three
   ss_cold samples were cut at their 20-minute limit. The sweep now
   steps twice a point, with every switch that is on at either neighbouring point on at the step
   between, so no cell is cut off between two points. Each half step takes 6 to 8 iterations: the
   sweeps of ss_cold sample 1 take 42,237 and those of tt sample 1 41,161, against 35,275 in straight
   steps at tt. A chain of decoded sources in place of the gate functions made the steps dearer and
   uneven (11 to 136 iterations), so it was not kept.

Restart from the reset nodesets in normal mode
   With make-before-break steps, ss_cold sample 2 still fell back once, in the sweep with the table at
   the step from level 10 to 9, where a unit and all seven calibration DAC cells switch. Newton ran out
   of its 100 iterations there, and ngspice's second try starts from the nodesets, which hold the reset
   state, far from normal operation. With 200 iterations the point converges from its neighbour and
   the sweeps of that sample take 47,950 iterations without a fallback; with 400 they took 59,950.

Mode changes inside one DC analysis
   With the searches, the reset point and the code sweeps in one analysis, tt sample 2 fell back to a
   transient operating point where the calibration DAC leaves the buses for the outputs (reset to code
   0), and tt sample 3 where the last search returns to reset. Straight or make-before-break switching
   of the route did not help, and 200 or 400 iterations a point did not either: the second try starts
   from the reset nodesets, and from them Newton converged or not by a few millivolts of the starting
   levels. The searches and the code sweeps are now separate analyses, each from its own operating
   point, with the buses and preamplifier outputs of normal operation as nodesets for the code sweeps.
   On the calibrations of nine samples (tt from a CI run, ss_cold and ff_hot from signoff sim) the code
   sweeps took 28,942 to 29,196 iterations and none fell back. tt sample 3 still fell back to dynamic
   gmin stepping once in each orientation of its searches, between the 14th and the 15th unit, and
   gave no figure; see the next entry.

Second tries from the reset levels
   The fallback of tt sample 3 came at the step from the 14th unit's search (trim code 56) to the
   15th's (code 53). From the half step before it Newton did not converge in 200 iterations, and
   straight from the point before not in 1,000, although no node but the switch gates moves by more
   than 90 mV between the two points; an operating point at the same step from nodesets on every node at
   the half step's levels converged in 16. The first try fails the same way wherever a
   unit leaves or joins the bus: on tt sample 3 and on the circuit without mismatch, the step from reset
   to the first search point took 200 iterations and then about 25. ngspice's second try solves the
   point again from the nodesets, and those held the reset levels, 0.37 V above the buses' level while
   a unit is searched; at that one step of tt sample 3 it fell back to gmin stepping.
   Tried first: reltol 1e-3 converged at that step, but it is the tolerance at which the bias loop
   stopped 749 ppm short (entry above); gmin of 1e-10 or 1 Tohm shunts on every node (rshunt) let the
   second try converge there but left the first try failing; tying the latch's tail to either supply
   did not help. In a deck of one unit's source, cascode and two switches with ideal bias, a switch
   turning off while the other stays on failed the same way, and converged with the sparse solver or
   with pivrel at 0.1, which points at KLU reusing the pivots of its last full factorization; in the
   full deck neither removed the failure, pivrel at 0.1 tripled the iterations to the 14th unit and
   0.3 or 0.5 fell back to gmin stepping.
   Fix: each orientation's searches start from nodesets read at their own first search point (bus_u,
   bus_r, both preamplifier outputs and outn), which a short analysis from the reset state gives along
   with outn in reset. On the saved calibrations of tt sample 3 and of the three ss_cold and three
   ff_hot samples the sweeps ran without a fallback, and the six ss_cold and ff_hot samples gave the
   same INL, DNL and trim figures as before, to the last printed digit.

Reference stack out of saturation when slow, hot and at the low supply
   At ss, 85 C and 1.71 V with high resistors, the splitter legs (w=2 l=5) had 0.345 V across them
   against a saturation voltage of 0.315 V, and the reference's sources ran in triode (Vds 0.233 V,
   Vdsat 0.235 V). Two resistors set M1's drain and nref from a bias current that follows vdda, so
   neither followed the saturation voltage, which rises with temperature. The leg switches' drains
   also sit about 13 mV lower on bus_r in calibration than on the outputs in conversion, and with the
   legs at the edge of saturation that moved the compared share by 0.28 LSB (benches/carry.sp on
   nominal devices), every unit was trimmed short by as much, and dnl_after reached 0.523 LSB on one
   locked sample at that corner.
   Fix: a follower of vgate at about a hundredth of M1's current density places M1's drain, 67 mV or more above
   its saturation voltage at every corner and crossing; the legs are w=5 l=4 (twice the area, W/L
   three times as large, saturation voltage 0.18 V at 85 C); the leg switches and the surplus leg's
   series device are low-threshold devices, which lifts the leg drains by about 90 mV. Widening only
   the bus switches, to put the leg drains at one level in both modes, was tried first: the switch
   widths between 0.6 and 1.2 um fall in model bins whose thresholds differ by up to 20 mV, and the
   level they gave moved from -21 to +9 mV over the corners. The carry_gap row now holds the gap to
   0.068 LSB or less at the temperature and supply ends of every corner.

Bias op-amp input pair in triode with low resistors
   At ss, -40 C and 1.71 V with low resistors, the reference string drops less, the input common mode
   rises to 1.21 V, and out1 (at the mirror voltage, vdda less a standard pfet's 1.2 V of Vsg) fell
   to 0.49 V, 30 mV under the inputs' saturation voltage. The loop gain fell to 48 dB, sense sat
   17.9 mV from iref and the unit current was 241.3 uA instead of 249.9 uA.
   Fix: the mirror and the second stage's pfet are low-threshold devices at l=0.75, which puts out1
   0.45 V or more above the tail at every corner and crossing, with 72 to 80 dB of loop gain and 68 to
   80 degrees of phase margin. The loop_gain and regulation rows hold it at the temperature and
   supply ends of every corner.

Dummy metal under the gate tracks
   The first drawing of the array gave every device, dummies too, a met1 strip on each source and
   drain. The upper dummy row lay under the met1 tracks of the outn switch gates, so LVS found tn0 to
   tn14 shorted to vssa. Dummies now have no met1 and are tied to the taps through li1, which the
   tracks cross freely.

Device bypass in the calibration
   With ``.option bypass=1`` ngspice reuses a device's last evaluation while its terminal voltages move
   by less than the tolerances. Set for every simulation, it stored the same table on tt sample 2 in 13%
   less CPU time (500 s against 573 s, the two runs side by side). On tt sample 1 it moved four unit
   errors by one LSB/4 (slots 3, 9, 11 and 12) and raised INL after calibration from 0.314 to 0.422 LSB.
   The SAR's last decisions are taken a fraction of a code from balance, where the error that bypass
   leaves in the solved currents can turn them. The calibration runs without bypass. The DC sweeps use
   it, because they gave the same figures with it on tt samples 1 and 2 and ss_cold sample 2.

Truncation tolerance of 5 in the calibration
   With xtrtol at 5 in the calibration deck, the calibration of tt sample 1 took 87,707 Newton
   iterations against 98,744 at 3, but three unit errors moved by one LSB/4 (slots 12 to 14). At 4 it
   took 90,122 with the same unit errors, as did tt sample 2, so the deck runs at 4.

Calibration cost of some samples on the extracted array
   With the array extracted, the calibration of some mismatch samples cost two to three times the
   Newton iterations of others (tt sample 3 221,087 against 88,494 for sample 2; sample 1 of every
   crossing 227,000 to 290,000). Runs of the power-up alone put the extra iterations between 2.5 and
   3.5 us, where the bias loop settles after the supply ramp and vgate comes down from the supply:
   sample 1 took 15,536 iterations to 3.5 us with the extracted array, against 1,169 with the schematic
   array. The old resistor in place of the follower that places M1's drain still took 10,252.
   Fix: an absolute current tolerance of 0.1 nA and a voltage tolerance of 10 uV ([spice] options),
   at which the same window took 2,590 iterations; a gmin of 1e-10 took 5,822.

Device bypass in the model's DC deck
   With bypass on, the model's DC deck jumped to a wrong solution at ss_cold sample 2 where the search
   code passes from 63 to 64 (both buses near ground, 169 mA on outp), and its start point took 47
   gmin steps. The current check of the deck failed the run. The deck runs without bypass, and its start
   point then needs no gmin step.

Model step transient too short
   The step deck first ended at 27.0 ns, before the last clk_dac period closed, because the clock edges
   at the pin fall 0.05 ns after the source's. It runs to 27.5 ns. A relative tolerance of 1e-4 in place
   of 1e-5 cut its Newton iterations from 12,781 to 7,900 and moved the settling areas by less than 1 ps.

Icarus and the parameter file
   In Icarus 13 a case statement on strings never matches, the escape "\r" in a string literal is read
   as the letter r (which turned ref_cal_ua into ef_cal_ua), and a queue local to an automatic task or a
   string'(byte) concatenation crashes vvp. The model and the logic testbench compare strings with ==,
   test whitespace by byte code, and keep their queues at module level.

Logic testbench reset from time zero
   A reset input declared low from time zero gives no falling edge, so the asynchronous reset never
   acted. The logic testbench starts rst_n unknown and then drives it low. Its first check of the
   cal_done handover also raced clk_dac edges that fell within 1 ns of clk_cal edges, so clk_dac runs
   0.5 ns off clk_cal and cal_done is read 0.1 ns after each edge.

Full adders in the flow
   With the kit's full adder cells, which take about 0.9 ns a carry at the slow corner, the path from
   cmp into the controller's total missed setup by 5.4 ns after repair, and global routing then stopped
   with GRT-0116 after a long timing repair. Adders are left to ABC (ADDER_MAP_FILE empty in
   flow/config.mk).

The comparator's decision in the controller's sum
   cmp is valid 20 ns after the falling edge of clk_cal, 5 ns before the rising edge that takes it. The
   controller added the swapped search's last decision into the unit's error and into the 13-bit total
   in that cycle, which missed setup by 0.88 ns at the slow corner with the 5% derate. Forming both
   outcomes ahead of cmp and selecting one with it did not help, because ABC merged the two adders into
   one with cmp as its carry in (-1.02 ns). The decision is now registered and summed in the next
   cycle, while the next search starts, and the table's first entry takes the pending sum, so the
   sequence keeps its 228 cycles. The worst setup slack is then 0.102 ns, on the datapath.

Threshold search under a planted fault
   With the calibration DAC's buses crossed, the step between two search points (where every switch
   that is on at either point is on) crossed zero on its own, two codes from the balance. The model's DC
   deck took the search point nearest that crossing, found no crossing of its own within 2.5 uA there,
   and failed, so three of the nine fault runs gave no SFDR and the fault was not caught. The deck now
   seeks the crossing between whole search points only, and fails with a message when there is none.
   The nine samples without the fault gave the same figures as before.

Source return of the drawn array
   The first drawing returned every source through one met2 track 0.6 um wide and 326 um long, tied to
   vssa by a single via at its left end, and the array was extracted with capacitance only, so every
   testbench saw ideal wires. Extracted with resistance, the array_rail testbench at tt gave units of
   43 to 73 uA against 250 uA, a spread of 7.68 LSB, and sources up to 159 mV above the pin. The via
   carried about 20 times the kit's average-current limit and the track and its met1 spine about 3.6
   times. Each stack now drops its source through its own via stack onto a met3 band and a met4 plane
   over the array, outp, outn and nref moved to wide met3 tracks, and the array's own configuration
   extracts its wiring with resistance. The spread fell to 0.05 to 0.09 LSB.

Simulating the array with its wire resistance
   The resistive netlist holds resistors from milliohms to teraohms, where the reduction of Magic's
   mesh leaves them. At the default tolerances the full-scale step testbench had not ended after 30
   minutes, because Newton chased the 1 pA absolute tolerance, and with a 10 nA tolerance the first
   3 ns took 1,760 or 13,819 Newton iterations on two extractions of one layout whose nodes were only
   numbered apart. A pivot threshold of 0.1 (pivrel) took 1,340 on the slow one. A DC sweep over the
   units' states fell back to gmin stepping at every point, as the bias loop alone does when iref moves
   by 2 nA, and one point failed with a singular matrix, so the states are stepped in a transient at
   reltol=1e-5. The unit spread it reads still moves by about 0.02 LSB with the pivot threshold
   (0.060 without it, 0.076 with it at tt, and 0.054 from DC points on another extraction), which is
   the accuracy that this netlist allows.
