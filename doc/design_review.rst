Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification and
working concrete cases through it. Each finding below names the case that fails, how bad it is,
what was changed, and the testbench row or run that covers it. A second review of the plan added
cases 8 to 11, a review of the first cut with ngspice's own cost counts added cases 12 to 20, and a
review of the corners that CI does not run added cases 21 to 23, and the crossings and the runs on
the extracted array added cases 24 and 25. The model, the logic testbench and the flow added cases 26 to
30, and the array's extraction with wire resistance added case 31.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 32 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The SAR keeps the code just below the balance, so a unit equal to the reference reads 63 in
       both orientations. Taking d = 127 - s would call every unit one code (LSB/4) large and move
       the table ends by 7.5 codes.
     - high
     - The centred error d = 126 - s is used. The DC searches of the linearity testbench
       interpolate each orientation's crossing, so they expose such a bias rather than repeat it. They
       cover 13 codes around the averaged SAR code, which holds the crossing because the bus difference
       is monotonic in the code. A finer calibration
       DAC was not taken, because the specification fixes a 7-bit quarter-LSB one.
     - trim_codes and dnl_after rows (linearity testbench, 3 corners x 3 samples)
   * - 2
     - With separate binary LSB cells the error shared by all 15 major carries reaches 0.52 LSB at
       3 sigma, and about 7% of dies miss the DNL limit.
     - high
     - The LSBs are split from the reference itself (ebecal_lsbs), so the MSB steps and the LSB
       segment share one scale.
     - dnl_after row; the linearity testbench prints the worst major-carry step
   * - 3
     - A long intrinsically matched reference differs from the short units by several percent through
       velocity saturation and threshold roll-off, which clamps table entries on about one die in five.
     - high
     - The reference is built from the units' own source and cascode devices in the same array.
     - mean unit error and table distance printed by the linearity testbench at every corner
   * - 4
     - The table read did not fit half a clk_dac period at the slow corner (3.8 to 4.7 ns against 1.9 ns).
     - high
     - The datapath is pipelined: input register, decode and one-hot AND-OR read in a full cycle,
       output register beside the drivers, which retime on the falling edge.
     - logic_setup and logic_hold rows (flow testbench, not built yet)
   * - 5
     - A latch that resets on the rising edge of clk_cal loses its decision before the controller
       samples it on that same edge.
     - high
     - An SR latch in the comparator holds the decision until the next falling edge.
     - converter and linearity testbenches, whose controller reads the transistor comparator
   * - 6
     - Calibration could start before the bias settles, so the first units are measured at a fraction
       of their current.
     - high
     - rst_n must stay low for 5 us after both supplies reach 1.71 V, and the testbenches release it
       at that earliest time.
     - startup row; cal_cycles and function rows (converter testbench)
   * - 7
     - The CI time was low by about three times with clk_dac running through calibration.
     - medium
     - The driver clock root is gated while cal_mode is high, the linearity runs stop clk_dac during
       calibration, and every testbench's CPU time is recorded.
     - CPU times and CI wall time in the README
   * - 8
     - The reference's own error enters every unit error, so it counts fifteen times in the end
       entries. With a 2% reference this adds 19.2 LSB rms to the units' 5 LSB against a range of
       31.75 LSB, and about one die in nine clamps its first MSB step.
     - high
     - The reference is nine unit stacks in parallel (0.67% sigma), split 576 LSB into the 64-LSB
       compared reference and a 512-LSB surplus leg to the supply. The end entries then see
       8.1 LSB rms, 3.9 sigma inside the range.
     - table distance printed by the linearity testbench, 3 corners x 3 samples
   * - 9
     - The converter testbench calibrates nominal devices, whose correct table is flat. A comparator
       held by clk_dac coupling, or calibration DAC bits that reach the output a sample late, would
       still pass its sampled-error row.
     - medium
     - `make converter-clocked` runs the converter testbench with clk_dac running through reset and
       calibration on two fixed mismatch samples at tt, outside CI because of its cost. The linearity
       testbench calibrates mismatched samples with clk_dac stopped and checks their trim codes against
       DC searches of the same draw.
     - `make converter-clocked` (samples 1 and 2 at tt: sine errors 0.176 and 0.252 LSB)
   * - 10
     - Making the splitter legs the reference's cascode forces every unit's cascode to the legs' total
       size, about 256 times the source's area, set by the legs' matching.
     - medium
     - The reference has the units' own cascode and the splitter is stacked above it. The cascode
       (w=64 l=1, 32 times the source's area) is now set by its output conductance, which holds the
       reference source's drain within 4 mV of a unit's.
     - carry_gap row (compared share in calibration against conversion) and the mean unit error
       that the linearity testbench prints at every corner
   * - 11
     - A table made at a cold power-up is wrong once the die is hot: the current errors from threshold
       mismatch shrink by about 25%, which leaves about 0.45 LSB rms at each major carry.
     - medium
     - `make drift` calibrates at one temperature end and sweeps the same draw at the other. Over the
       full 125 C the DNL after calibration reached 0.505 LSB, so rst_n must be pulsed again once the
       die has moved by more than 50 C since the last calibration (README, Temperature drift).
     - `make drift` (tt samples 1 and 2, both directions)
   * - 12
     - No converter or linearity figure existed. A whole calibration cost about 144,000 Newton
       iterations, the converter deck stepped clk_dac through reset and calibration with its step capped
       at 1 ns, and the DC sweep of the whole core fell back to gmin stepping about every second code.
     - high
     - clk_dac stays low through reset and calibration in the converter testbench and starts 256 clk_cal
       cycles after the release, the deck sets its step limit, clk_cal starts four cycles before the
       release, ngspice's truncation tolerance is restored to 3 (XSPICE had cut it to 1), and the binary
       legs are unit devices with m and mult (177 fewer MOSFETs). The DC sweeps run on the current cells
       alone (benches/sweeps.sp) in make-before-break half steps, from the bias levels that the same
       draw's calibration run reads in reset, with the latch's tail node given a DC path and reltol at
       1e-4; the searches and the code sweeps are separate analyses; the table, windows and snake order
       are pwl lookups; each orientation's searches start from levels read at their first search
       point, since from the reset levels tt sample 3 fell back to gmin stepping.
     - converter and linearity rows in CI at every corner and sample; every testbench's counts in the
       README
   * - 13
     - The rig tied the core's cal_route to cal_mode, so the sweep deck's route source drove a net that
       nothing else touched. The sweep after the table equalled the sweep before it.
     - high
     - cal_route has its own net, driven from the logic's cal_mode only in the transient decks. The
       linearity testbench fails unless the two sweeps differ at code 0 by 2(K0 - 64) LSB/4.
     - inl_after and dnl_after rows, with pytest cases of the check
   * - 14
     - trim_codes compared the floor average (126 - d)/2 with the mean of the DC crossings, so a perfect
       SAR lay 0 to 1 code below and failed on about one sample in four, while a SAR one code high in both
       orientations passed.
     - medium
     - The centred balance (127 - d)/2 is compared, so a perfect SAR lies within 0.5 code.
     - trim_codes row, with pytest cases
   * - 15
     - With clk_dac stopped high after normal operation, the clock gate kept its enable and the gated
       clock stayed high. Cal opened only the drivers' masters, so a recalibration clamped every entry.
     - medium
     - Cal turns off the split's pass gate and forces both slave phases open.
     - benches/clock.sp at three corners (slave_follows = 1; 0 with the old clock)
   * - 16
     - The bus switch gates of the units and of the compared legs came from vddd buffers while the
       conversion switches sit at vdda. With the supplies 0.18 V apart every unit is trimmed about
       0.55 LSB short.
     - medium
     - Every buffer that drives a bus switch, a route switch, the comparator or the driver bypass runs
       from vdda.
     - linearity testbench with vdda at 1.89 V and vddd at 1.71 V (two samples) and the short
       testbenches at both split-supply crossings (doc/crossings.rst); dnl_after row
   * - 17
     - The comparator loads, preamplifier loads, bias strings and Miller zero resistor used
       res_high_po widths that the kit does not draw, so their model was used away from its fitted widths.
     - medium
     - Each is at a kit width (5.73, 0.69, 2.85 and 0.69 um) with its resistance kept.
     - opamp, startup and comparator testbenches at three corners
   * - 18
     - fullscale_ma fitted the slope of outp - outn, which moves 2 LSB a code, and printed 8 mA.
     - low
     - The slope is halved.
     - pytest known-answer case (4.000 mA)
   * - 19
     - ngspice lowercases the d_cosim model line, so from a checkout whose path has a capital letter the
       logic's image was not found, ngspice only warned, and no calibration ran.
     - medium
     - Each deck links the image into its run folder and names it there. Every co-simulated testbench
       fails when ngspice reports either warning.
     - pytest cases on logs with each warning
   * - 20
     - The co-simulation wrapper asserted reset only on the first clk_cal edge, so the logic's outputs
       were unknown through reset while clk_cal was stopped.
     - medium
     - The wrapper gives its reset input a falling edge at time zero, so the logic sits in reset while
       rst_n is low, as the level-sensitive reset of the silicon does.
     - converter and linearity testbenches, which start clk_cal four cycles before the release
   * - 21
     - At ss, 85 C and 1.71 V with high resistors the splitter legs had 30 mV of saturation margin and
       the reference's sources were in triode, because resistor drops placed M1's drain and nref. With
       the leg drains 13 mV lower on bus_r in calibration, the compared share fell 0.28 LSB below its
       value in conversion (nominal devices), and dnl_after reached 0.523 LSB on a locked sample there.
     - high
     - A follower of vgate places M1's drain 67 mV or more above its saturation voltage. The legs are
       w=5 l=4 (saturation voltage 0.18 V at 85 C, about 0.9% share sigma), and the leg switches are
       low-threshold devices, which lift the leg drains by about 90 mV.
     - carry_gap row at the temperature and supply ends of every corner (0.068 LSB or less); the
       linearity testbench at ss, 85 C, 1.71 V with high and low resistors (doc/crossings.rst)
   * - 22
     - At ss, -40 C and 1.71 V with low resistors the op-amp's input pair ran 30 mV into triode, the
       loop gain fell to 48 dB, sense sat 17.9 mV from iref and the unit current was 3.5% low. Phase
       margin and start-up still passed.
     - medium
     - The mirror and second-stage pfets are low-threshold devices at l=0.75, so out1 sits 0.45 V or
       more above the tail.
     - loop_gain and regulation rows at the temperature and supply ends of every corner (72 dB or
       more, 0.65 mV or less); opamp testbench at every crossing
   * - 23
     - A sizing deck with ideal servos in place of the bias generator was named as a covering run.
     - low
     - The deck is removed. Row 10 is covered by the carry testbench, which runs the real bias loop.
     - carry_gap row
   * - 24
     - With the array extracted, the calibration of some samples cost two to three times the Newton
       iterations of others (tt sample 1 did not finish in 45 minutes), because Newton chased the 1 pA
       default absolute tolerance while the bias loop settled after the ramp.
     - medium
     - abstol of 0.1 nA and vntol of 10 uV in every simulation. tt samples 2 and 3 gave the same
       figures to the last digit; tt sample 1 has no run without them to compare.
     - CI's CPU time (151.6 minutes for commit 3458854); the linearity rows at every corner
   * - 25
     - At ss, 85 C and 1.71 V with high passives the midcode glitch area is 3.47 pV s (3.35 with the
       array's source return redrawn), over the stretch goal of 3 pV s, which gates nothing.
     - low
     - None yet; the case is listed in signoff/pending.
     - settle testbench at that crossing (doc/crossings.rst)
   * - 26
     - The flow timed the controller at the slow corner with the 5% derate. cmp is valid 20 ns after the
       falling edge of clk_cal, 5 ns before the rising edge that takes it, and the controller added the
       swapped search's last decision into the unit's error and its 13-bit total in that cycle: setup
       missed by 0.88 ns.
     - high
     - The decision is registered and summed in the next cycle, while the next search starts, and the
       first table entry takes the pending sum, so calibration keeps its 228 cycles. Selecting between two
       precomputed sums did not help, because synthesis merged the adders (doc/failures.rst).
     - logic_setup row (flow testbench); logic_bench and logic_reset rows; cal_cycles and the linearity rows
   * - 27
     - The drivers' retiming latches have no keepers. With vddd 0.18 V above vdda, the data input lifts
       the source of the closed master pass gate's PMOS device above its gate, and at ff, 85 C a driver
       stopped low lost a zero in 34 ns (0.77 us with both supplies at 1.89 V).
     - medium
     - None in the circuit. In conversion clk_dac must not stay at one level for more than 20 ns (25 MHz
       at a 50% duty cycle), which the datasheet states. Calibration is unaffected, because the drivers
       pass their inputs straight through while cal_mode is high.
     - hold testbench (no row, run by signoff sim at the corner ends)
   * - 28
     - The model's comparator takes its offset from DC crossings of the preamplifier and sees the bus
       currents at once, while the transistor comparator decides 25 ns after each step through its latch.
       Where a unit's crossing lies within about 0.05 code of a whole code, the two calibrations can keep
       different codes, and each such unit moves INL after calibration by up to 0.25 LSB.
     - medium
     - The comparator's dynamic threshold (the latch's offset and the kickback of the bus step) is
       measured in the sample's own cells, by bisection transients inside the model's DC deck, and enters
       the model's comparator. The model's unit errors then equal the transistors' at tt samples 1 and 2,
       and the worst difference of INL after calibration fell from 0.211 LSB (ff_hot sample 3) to
       0.129 LSB (ss_cold sample 1). The model keeps the DC bus levels, so a decision that the bus's settling would turn
       is not modelled.
     - model_agreement row (linearity testbench, 3 corners x 3 samples)
   * - 29
     - The model carries settling as the area that each class of cell (unit or binary, switching on or
       off) leaves behind an ideal step, taken from one short transient of the drivers and the extracted
       array. Settling that is the same for every code makes no spur, so only the differences between the
       classes reach the spectrum, and the midcode glitch follows from them.
     - low
     - The model prints the step transient's own glitch area beside its settling areas, and the settle
       testbench keeps the glitch figure of the whole circuit.
     - sfdr and sfdr_goal rows (model testbench)
   * - 30
     - The logic testbench checks the controller and datapath around the model, with expected values
       computed from the sample's parameters: 8,543 checks over five calibrations, three conversion runs,
       four resets and the clk_dac handover. It found no fault in the RTL. Twelve slips applied to scratch
       copies of the RTL (among them swap left out of reset, floor rounding of the table, a table entry off
       by one, the table read one level late) each gave failures.
     - low
     - None needed.
     - logic_bench row
   * - 31
     - The sources returned 6 mA through one 0.6 um met2 track and one via: 159 mV at the far stack,
       units 7.7 LSB apart, hidden by capacitance-only extraction.
     - high
     - Met3 band, met4 plane, vias at every stack.
     - array_rail row

Layout of the unit array
------------------------

The array is drawn as one row of 27 stacks (layout/ebecal_array.py, picture in doc/ebecal_array.png).
Each stack is a 12 um column holding the source (one finger, w=8 l=0.25), the cascode (eight fingers,
w=8 l=1) and, in a unit, its three switches (three fingers each, w=8 l=0.15). Every column draws its
source and cascode at the same place, with the same drain riser into the cascode's middle source strip,
so that every source sees the same wiring. The choices below set how the stacks match.

.. list-table::
   :header-rows: 1
   :widths: 4 24 44 28

   * - #
     - Choice
     - Reason
     - Checked by
   * - L1
     - Reference stacks at the centre slot and every third slot out from it (slots 0, ±3, ±6, ±9
       and ±12 of the 25 between the end dummies)
     - The reference's centroid is the array's centre, so a linear gradient moves it as much as the
       mean unit. Spread over the whole row, it also averages a curved gradient as the units do, which
       keeps the gradient out of the table's range.
     - the stack map in the picture; LVS of the drawn array
   * - L2
     - Units in mirrored pairs of the switching order: 8 and 6 at ±2, 9 and 5 at ±4, 10 and 4 at ±5,
       11 and 3 at ±7, 12 and 2 at ±8, 13 and 1 at ±10, 14 and 0 at ±11, with unit 7 at +1
     - A linear gradient of g per slot cancels each time a pair completes, which leaves g at every
       odd thermometer code and at most 12 g at an even one. A gradient across the row moves every
       stack alike, so the single row needs no second dimension.
     - the stack map in the picture
   * - L3
     - A ring of dummies: a source outline above and below every stack, a dummy stack of source and
       cascode at each end and one at slot -1, mirroring unit 7
     - Every source and cascode has the same neighbours at the same distance. The dummies' terminals
       are tied to vssa through li1 only, so tracks can cross them, and LVS drops them as shorted.
     - DRC and LVS of the drawn array
   * - L4
     - Four p-tap rows across the array: below the lower dummies, between the source and cascode rows,
       between the cascodes and the switches, and above the upper dummies
     - Every n-diffusion lies within 9.5 um of a tap, inside Magic's latch-up rule (15 um). The rows
       that tracks cross carry li1 only and reach the vssa met2 tracks between the crossings.
     - Magic's DRC (drc(full))
   * - L5
     - Every finger 8 um wide, written in the schematic as drawn (cascode w=8 m=8 mult=8, switches
       w=8 m=3 mult=3), with the bias generator's replica cascode written the same way
     - The kit's models are binned by finger width, so the replica must sit in the bin of the devices
       it stands for. The source stays one finger of w=8, as before (in ngspice operating points of
       single devices at tt and the array's bias, two fingers of w=4 carry 6.5% less). At equal bias
       w=8 m=8 and w=64 nf=8 carry the same current, 1.2% below one w=64 device, and LVS accepts both; m is used, as in the splitter, because mult then scales the
       one mismatch draw that m shares to the finger count, as the extraction's separate fingers give.
     - array_sigma on the extracted array, 20 samples at tt: unit spread 1.82% rms, reference 0.67%
