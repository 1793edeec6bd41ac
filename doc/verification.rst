Verification of Ebecal
======================

Ebecal is verified by two sign-off configurations. signoff/ebecal.toml holds the converter's locked rows
and the project's own rows, and simulates every analog block as a schematic with the drawn unit array
extracted with capacitance only. signoff/ebecal_array.toml signs off the drawn array alone, with DRC,
LVS, extraction with wire resistance, its settling row and the row of its units' spread from the
wiring. This note gives the structure of each testbench and the reasons for it, the figures behind the
datasheet's summaries, and the cost and history of the runs. The datasheet gives the figures that you
need to use the converter.

Linearity by sample
-------------------

The nine linearity samples of the clean-clone CI run of commit 6ebaeff (schematic blocks, array
extracted with capacitance only). The model's own
figures on the same draws are in the datasheet, under Model and transistors.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - inl_before
     - inl_after
     - dnl_after
     - trim_error
     - mean unit error
     - largest table distance from 63.5
   * - tt 1
     - 2.033
     - 0.229
     - 0.171
     - 0.311 code
     - −0.350 LSB
     - 10.5 codes
   * - tt 2
     - 3.159
     - 0.334
     - 0.172
     - 0.384
     - 0.667
     - 23.5
   * - tt 3
     - 3.433
     - 0.360
     - 0.223
     - 0.428
     - 0.083
     - 13.5
   * - ss_cold 1
     - 2.292
     - 0.384
     - 0.166
     - 0.302
     - −0.400
     - 12.5
   * - ss_cold 2
     - 3.546
     - 0.328
     - 0.203
     - 0.290
     - 0.717
     - 25.5
   * - ss_cold 3
     - 3.852
     - 0.399
     - 0.256
     - 0.452
     - 0.083
     - 14.5
   * - ff_hot 1
     - 1.956
     - 0.368
     - 0.143
     - 0.294
     - −0.367
     - 11.5
   * - ff_hot 2
     - 3.040
     - 0.330
     - 0.201
     - 0.409
     - 0.650
     - 23.5
   * - ff_hot 3
     - 3.312
     - 0.415
     - 0.243
     - 0.483
     - 0.017
     - 12.5

INL and DNL are in LSB, and every worst DNL step lies at a major carry. Every sample calibrated in
228.8 cycles without cal_error, no DC sweep fell back to gmin stepping, the same-draw check read 1.1
to 11.3 ppm against its 300 ppm bound, and the two orientations' reset points agreed within 0.3 ppm.
These draws differ from those of the schematic array in earlier runs, because every extracted finger
draws its own mismatch.

Linearity testbench
-------------------


The linearity testbench calibrates on transistors with clk_dac stopped (benches/calibration.sp) and then
sweeps the current cells of the same draw at DC (benches/sweeps.sp): the 1024 codes before and after the
table, and a 13-code DC search around every unit's trim code in both orientations, whose crossings are
interpolated. The testbench fills in only the sample's table, search windows and the levels of 19 bias,
bus and output nodes that the calibration run reads in reset, from which the sweeps start. It fails
unless the two sweeps differ at code 0 by the table's correction 2(K₀ − 64)·LSB/4 within one step plus
10%, on any gmin, source or transient stepping in the sweeps, and when the first search point, solved at
the end of its start analysis and again from the levels read there, differs by more than 0.1 mV of
prea − preb or 20 ppm of outn.

The sweep deck runs five DC analyses, each from its own operating point after a reset: in each
orientation a short one from the reset state to the first search point, which gives outn in reset and
the levels of the buses, the preamplifier outputs and outn there; the two code sweeps; and the direct
and swapped searches, which start at their first search point from those levels. The sweep source
steps twice a point: at the step between two points every switch that is on at either of them is on,
so no current cell is cut off while Newton moves between points. The latch's tail node, which has no
DC path while the comparator clock is held high, is tied to ground through 1 MΩ in the sweep deck
(the latch's inputs are gates, so no measured figure moves by more than 1 µV or 1 nA), and reltol is
1e-4. doc/failures.rst records why each of these was needed.

Short testbenches without a row
-------------------------------


Two short testbenches have no row, so CI does not run them. benches/clock.sp stops clk_dac high in
normal operation and then raises cal_mode, after which one driver must follow its input
(slave_follows = 1 at all three corners). benches/comparator.sp makes decisions one code and half a
code apart in both orientations (3.03 mV a code at tt, decision 0.31 ns after the falling clock edge,
``signoff sim`` of commit eb6f615; the crossings in doc/crossings.rst).

Calibration with clk_dac running
--------------------------------

``make converter-clocked`` runs the converter testbench with clk_dac running through reset and
calibration, on mismatch samples 1 and 2 at tt (signoff draws mismatch only for two or more samples).
Its last run was made on the schematic of commit e572845, before the repairs and the drawn array:

.. list-table::
   :header-rows: 1

   * - Sample
     - Sine error
     - Full scale
     - Unit errors by slot (LSB/4)
     - Table K₀ to K₁₅
   * - 1
     - 0.176 LSB
     - 3.868 mA
     - −3 +6 0 −5 +2 +4 +2 +7 +2 +2 +8 −7 −9 +2 +12
     - 75 78 72 72 77 75 71 69 62 60 58 50 57 66 64 52
   * - 2
     - 0.252 LSB
     - 3.888 mA
     - +6 −1 +7 +3 +3 −1 0 −4 −1 +8 −1 +3 +1 +8 +11
     - 85 79 80 73 70 67 68 68 72 73 65 66 63 62 54 43

Temperature drift
-----------------

The table holds the unit errors at the temperature of the last calibration. ``make drift`` calibrates
tt samples 1 and 2 at one end of the temperature range and sweeps the same draw at DC at the other
end (schematic blocks with the extracted array, commit e676ade).

.. list-table::
   :header-rows: 1

   * - Calibrated at
     - Swept at
     - Sample
     - INL, DNL after at the calibration temperature
     - INL, DNL after when swept
   * - −40 °C
     - 85 °C
     - 1
     - 0.172, 0.078 LSB
     - 0.354, 0.432 LSB
   * - −40 °C
     - 85 °C
     - 2
     - 0.217, 0.258 LSB
     - 0.804, 0.426 LSB
   * - 85 °C
     - −40 °C
     - 1
     - 0.246, 0.149 LSB
     - 0.333, 0.505 LSB
   * - 85 °C
     - −40 °C
     - 2
     - 0.372, 0.194 LSB
     - 0.770, 0.419 LSB

Each sweep at the other temperature gave the same INL before calibration as the same sample's own
calibration run at that temperature (2.365 and 1.848 LSB for sample 1, 3.653 and 2.887 LSB for
sample 2), so the draw was kept. Over the full 125 °C the DNL after calibration reached 0.505 LSB,
past its 0.5 LSB limit. DNL grew by up to 0.0029 LSB and INL by up to 0.0047 LSB per degree. From
the worst DNL after calibration at the CI corners (0.256 LSB) that leaves about 84 °C. You must pulse
rst_n, and so calibrate again, once the die temperature has moved by more than 50 °C since the last
calibration, which keeps DNL within about 0.4 LSB and INL within about 0.75 LSB.

Drawn array
-----------

The unit array (ebecal_array) is the only analog block drawn so far. layout/ebecal_array.py draws it with gdstk
into build/gds/ebecal_array.gds (``make layout``; the GDS is built and never committed). It is one row of
27 stacks, the 15 units, the nine reference stacks and three dummy stacks, between rows of dummy sources
and four p-tap rows, 326.8 by 49.6 µm or 16,215 µm² (ebecal_array.area_um2). The reference's centroid is
the array's centre, and the units stand in mirrored pairs of the switching order. doc/ebecal_array.png
maps the stacks (``make layout-picture``), and doc/design_review.rst, "Layout of the unit array", gives
the matching choices. Every finger is 8 µm wide and the schematic is written as the fingers are drawn
(the cascode as w=8 m=8 mult=8, each switch as w=8 m=3 mult=3), with the bias generator's replica
cascode in the same fingers. The estimated wire loads between the blocks moved from the array to the
current cells and to the opamp and startup testbenches.

``signoff run signoff/ebecal_array.toml`` signs off the drawn array alone, extracted with its wire
resistance (``parasitics = "rc"``), because its source return, outputs and nref carry DC current. Its
row settle_array steps all 15 units through 15 real drivers, their clock generator and pin buffers into
50 Ω and 1 pF per output, with vgate and vcas from the bias generator and its op-amp
(benches/array_step.sp). Its row array_rail puts each unit in turn alone on outp for 3 ns, biased by
the same bias generator, on nominal devices, and reads every unit and every piece of the vssa net at the
end of its state (benches/array_rail.sp, measure/array_rail.py). The measurement fails unless outp
carries under 1% of a unit while every unit is on outn and at least a tenth of a unit in each unit's
state. The row holds the largest difference between two units to 0.25 LSB, which leaves the calibration's range its margin, and prints the highest piece of
vssa as source_rise_mv. In the clean-clone CI run of commit 6ebaeff it ended SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout and Magic (drc(full))
     - no violation
   * - LVS
     - 95 devices and 52 ports match
   * - Extraction (resistance and capacitance)
     - 1,503 fF and 12,431 resistors of wiring
   * - settle_array at tt, ss_cold, ff_hot
     - 1.598, 1.947, 1.382 ns (≤ 3 ns)
   * - array_rail at tt, ss_cold, ff_hot
     - 0.065, 0.065, 0.063 LSB (≤ 0.25 LSB); source_rise_mv 3.09, 3.08, 3.10
   * - Fault reference_source_open (the reference's sources left off the return)
     - caught by LVS

Of the source rise, about 2.9 mV lies in the 12 Ω of source diffusion that the extraction places between
each source's terminal and its contacts, the same in every stack. The drawn return adds 0.11 to 0.20 mV
at tt. On the layout before its source return was redrawn, array_rail gave 7.68 LSB and 159 mV at tt
(doc/failures.rst). The resistive netlist is ill-conditioned, with resistors from milliohms to
teraohms, so both testbenches run with a 10 nA absolute tolerance and a pivot threshold of 0.1, and the
unit spread repeats only within about 0.02 LSB between solver settings and extractions: a signoff run
of the same drawing before it was committed gave 0.076, 0.086 and 0.049 LSB, with the same source rise
within 0.01 mV and the same settling times.

The whole-core configuration (signoff/ebecal.toml) simulates the array extracted with capacitance only.
At tt the settle testbench with the resistive array took 377 CPU seconds against 219 for the same 27,900
Newton iterations and settled 0.23 ns later (1.49 against 1.26 ns; ``signoff sim`` of each alone on the
drawing of commit 6ebaeff), and the calibrations of the converter and linearity testbenches would pay
the same factor over their 80,000 to 180,000 iterations each. The wiring's settling and DC spread are
held by the array's own configuration instead.

``make array-sigma`` draws 20 mismatch samples of the extracted array at tt and steps each unit alone
onto bus_u against the reference (benches/array_sigma.sp). It gave a unit current sigma of 1.82% and
a reference sigma of 0.67% (commit 084e5d4, before the repairs of the bias generator and splitter,
which leave the array alone). The schematic's writing with m and mult gave 1.76% and 0.76% over 20
samples of the schematic (``--schematic``).

The models configuration simulates the extracted array, with capacitance only, wherever a testbench
instantiates ebecal_array, so the settle, converter, linearity and model figures come from it. The extracted
array holds 432 MOSFETs against the schematic's 95 instances, each finger with its own mismatch draw.

Model testbench
---------------

The model testbench (measure/model_bench.py, bench ``model``) takes the model's parameters from three
block simulations of the corner and sample, through the sample's own header and netlist, and then runs
the model in Icarus.

.. list-table::
   :header-rows: 1

   * - Step
     - Deck
     - What it gives
   * - DC currents
     - benches/model_dc.sp
     - unit 7 searched in both orientations around its balance (the comparator's DC crossings of
       prea - preb), then 85 single-cell points: every unit, leg and calibration DAC cell alone on an
       output held 0.02 and 0.2 V below vdda, and on the bus levels read at code 64
   * - comparator threshold
     - benches/model_dc.sp, after each search
     - the DC crossing of prea - preb near unit 7's balance in a bench current of the buses, and the bus
       difference at which the latch's decision turns, by eight bisection transients in which the buses
       step one code 25 ns before the latch decides
   * - step
     - benches/model_step.sp
     - 0, 1023, 0, 511, 512, 511 through the real drivers, clock generator and kit buffers into the
       extracted array and its loads, 27.5 ns; the settling area of each class of cell on and off, and
       the midcode glitch area
   * - model
     - model/ebecal_model_tb.sv
     - calibration with clk_dac stopped, DC sweeps of the 1024 codes with the mid-code table, the stored
       table and the specification's table, and 4096 samples of a 163-cycle tone (9.949 MHz) at 250 MS/s

The DC deck instantiates the current cells first, as the calibration and sweep decks do, so it draws
the same mismatch. Inside the linearity testbench the same DC deck and model run on the sample's draw,
and the testbench fails unless the model's INL before calibration lies within 0.05 LSB of the sweep's,
which another draw would move by about an LSB. The spectrum is measured on the mean of outp - outn over
each clk_dac period (measure/sfdr.py): the carrier bin against the largest other bin up to half the
sample rate, DC excluded, with the record checked for coherence.

The comparator's decision threshold departs from the DC crossing of its preamplifier by the latch's own
offset and the kickback of the step. Without that part the model's calibration kept other codes than the
transistors' where a unit's crossing lay within about 0.05 code of a whole code (3 to 5 of 15 units a
sample), and peak INL after calibration differed by up to 0.211 LSB (ff_hot sample 3, CI run of commit
f1f00aa). The part is measured in the sample's own cells, because a comparator alone draws other
mismatch for its latch: over three seeds its dynamic part moved from -0.05 to +1.0 uA, against about
0.02 uA with mismatch off. With the part, the model's unit errors equal the transistors' on four of the
nine samples in the CI run of commit 107646f and on three in that of commit 6ebaeff, and peak INL after
calibration differs by 0.154 LSB at most (tt sample 1, CI run of commit 6ebaeff, where one unit was
trimmed LSB/4 apart).

Logic testbench
---------------

benches/logic/tb_logic.sv drives ebecal_model, which holds the RTL, and computes every expected value from
the sample's parameter file (tests/cases/logic_nominal.txt with unit errors of both signs and a comparator
offset of 2.45 uA, and tests/cases/logic_overrun.txt, whose table entries run from -21 to 129 before the
clamp). It checks each SAR trial and result in both orientations, the 15 unit errors, the 16 table entries
against K_m = 64 + floor(D15/2) - D_m, the clamp and cal_error, cal_done within 256 cycles, the table entry
and thermometer pattern that reach the drivers for every level, the 1.5-period latency, the mid code
before the table is valid, resets in the search, in the table writing and in conversion, and calibration
with clk_dac stopped and running. Every wait is bounded in clock cycles. One run makes 8,543 checks.

Slips applied to scratch copies of the RTL, each of which made the testbench fail: swap left out of
reset (181 failed checks), floor in place of half-up rounding (272), entry 9 one high (35), K_m from
D_m+1 (337), the table read with the previous sample's level (368) and at one level below (268), no swap
inversion of the decision (994), another switching order (42), no high clamp (7), the table read before
it is valid (22), a one-stage synchroniser (10) and no input register (568).

Flow
----

flow/flow.sh runs the stock OpenROAD flow for sky130hd (flow/config.mk) to detailed routing, with the
slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners, a hold margin of 0.05 ns and the 5% derate of
flow/ebecal.sdc, then times the routed and extracted block at both corners (flow/timing.tcl). The
constraints give both clocks, cmp arriving 20 ns after the falling edge of clk_cal, the datapath's
outputs due at the falling edge of clk_dac, the controller's outputs within 5 ns of the rising edge of
clk_cal, and three false paths from clk_cal registers into the clk_dac domain, each with its reason.
The SAR code reaches cal_code through the datapath's bypass during calibration, and that path is timed
only against clk_dac, where its false path applies; it has the 20 ns before the comparator decides.

In the CI runs of commits f1f00aa, 107646f and 6ebaeff the block held 1,936 cells (without taps and fillers) in a core of
212.5 by 209.4 um at 40% utilisation. The worst setup slack was 0.102 ns (datapath to cal_code, slow
corner) and the worst hold slack 0.100 ns (code to the input register, fast corner). Detailed routing
ended with no violation after starting its first iteration at 872.

Driver hold time
----------------

benches/hold.sp runs four copies of one driver with its clock generator and a unit's switches. Their
clocks stop low after the falling edge at 23 ns or high after the rising edge at 25 ns, and their data
turns against the held state at 25.4 ns. A hold time of 60 us means that the state was kept until the
clock runs again. The figures in the datasheet come from ``signoff sim signoff/ebecal.toml hold`` at tt,
ss_cold and ff_hot and at 85 C with both supplies at 1.71 V, both at 1.89 V and vddd 0.18 V above vdda
(schematic, commit 7493bb2). Each run took 9,000 to 11,900 Newton iterations and about 3,500
timepoints, 8 to 10 CPU seconds.

Simulation cost
---------------

CI wall time on a clean clone of commit 6ebaeff: 76 minutes (4,563 s) on 8 cores and 415.1 CPU minutes,
over the 60 minutes and the 130 CPU minutes that CI must stay under, with 2.05 million Newton iterations
in all against 1.5 million (listed in signoff/pending). That run ended SIGNOFF PASS for both
configurations and caught all four planted faults. Its testbenches took the same Newton iterations as
those of earlier runs within 1% (converter at tt 162,245 against 162,511 in the run of commit 3458854,
settle at tt 27,856 against 27,690), except the linearity calibrations, which fell from 81,768 to 143,105
to 81,823 to 99,432, and took about twice the CPU time. Run side by side after it, ``signoff sim`` of the
settle testbench at tt took 299 CPU seconds (27,690 iterations) on the drawing of commit d8eec31 and 308
(27,856) on that of commit 6ebaeff, against 154 in the run of commit 3458854: the machine ran at about
half its speed of that day, and the redrawn array costs 3% more a run. The clean-clone run of commit 1430aa8, which
changes only documents and time-outs, gave the same whole-core figures to the last digit, array_rail
0.069, 0.065 and 0.063 LSB and settle_array within 0.3 ps, in 4,875 s and 445.1 CPU minutes with the
same Newton iterations within 0.1%.

The model testbench, its fault, the model inside the linearity testbench and the flow added about 40
CPU minutes to the 128 of commit 73f4ee9. The clean-clone run of commit f1f00aa, with eight
simulations at a time while two more ran beside CI, took 2,314 s and 217.8 CPU minutes and failed only
model_agreement (0.2107 LSB at ff_hot sample 3), with the same Newton iterations in every testbench
that both runs share. Every whole-core run holds about 1.5 GB, and eight at once share the memory
bandwidth: the sweep deck of tt sample 2 from that run (37,339 iterations) took 64 CPU seconds alone,
60 to 68 four at a time and 65 to 88 eight at a time, against 91 in the run itself.
The clean-clone run of commit 467c76d ran five simulations at a time to ease that sharing, and took
3,164 s and 210.1 CPU minutes, so fewer at a time saved 4% of the CPU time for 37% more wall time, and
CI runs one simulation a core again. In that run the converter, linearity and settle testbenches alone
took 165 CPU minutes for the same Newton iterations that, with the rest of CI, took 128 CPU minutes in
the run of commit 73f4ee9, so the machine's speed moves CI's CPU time by as much as the testbenches
that this run added.

CI must finish within 120 minutes on a machine with only 2 cores, so it must stay under 130 CPU
minutes and 1.5 million Newton iterations as well as under 60 minutes on 8 cores. ``.ci/run`` ends by printing its wall time and its CPU
time in minutes (user plus system time of the script and of every process it waited for). The
clean-clone CI run of commit 3458854, on 8 cores with nothing else running for most of it, took
1,309 s (22 minutes) and 151.6 CPU minutes, against 30.7 minutes and 207 CPU minutes for commit
e6a5df4 before the cost levers and the drawn array. The clean-clone run of commit 4e0b009, which mends that fault patch, gave the same figures and
Newton iterations, caught both planted faults and ended SIGNOFF OPEN (only the rows of signoff/pending
open) and SIGNOFF PASS for the array, in 1,088 s (18 minutes) and 128.0 CPU minutes. The run of
commit 73f4ee9, which adds the carry_share row, one entry point for the settle and array-step
measurements and the linearity time limit of 30 minutes, gave the same figures in 1,105 s and 127.9
CPU minutes.

ngspice's own counts (``rusage all``) of one run of each testbench. The rows marked CI come from the
clean-clone run of commit 6ebaeff, with up to eight simulations sharing the 8 cores on a day when the
machine ran at about half its speed (Simulation cost, above); the others name their run. The counts do
not move with the machine's load, and the CPU times do.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Newton iterations
     - Timepoints
     - CPU time
     - Note
   * - converter, tt, ss_cold, ff_hot
     - 162,245, 177,079, 154,115
     - 39,767, 41,524, 38,349
     - 34, 36, 32 min
     - CI
   * - linearity calibration, nine samples
     - 81,823 to 99,432
     - 19,243 to 21,951
     - 15.6 to 18.5 min
     - CI; ss_cold sample 1 the dearest
   * - linearity DC sweeps, nine samples
     - 35,143 to 42,525
     - 4,879 steps
     - 179 to 214 s
     - CI; five analyses, no fallback
   * - model: DC deck with the threshold transients, nine samples
     - 2,544 to 4,657 DC, 3,976 to 4,646 transient
     - 1,287 to 1,348
     - 64 to 74 s for the DC deck and 14 to 19 s for the transients
     - CI
   * - model: step transient, nine samples
     - 7,349 to 7,899
     - 1,943 to 2,045
     - 92 to 109 s
     - CI
   * - model: Icarus, calibration, three sweeps and the tone
     -
     -
     - 8 to 11 s
     - CI
   * - linearity: the model's DC deck and Icarus on the same draw
     - as the model's DC deck
     -
     - 61 to 74 s and 14 to 19 s
     - CI
   * - flow, synthesis to detailed routing and timing
     -
     -
     - 19.6 min (708 s wall, two threads)
     - CI; 7.7 min (282 s wall) in the run of commit 107646f
   * - logic and reset (Icarus)
     -
     -
     - under 10 s each
     -
   * - hold, tt, ss_cold, ff_hot and four ends at 85 C
     - 8,999 to 11,908
     - 3,487 to 3,522
     - 8 to 10 s
     - commit 7493bb2
   * - settle, tt, ss_cold, ff_hot
     - 27,856, 28,998, 25,974
     - 8,437, 8,746, 8,243
     - 344, 374, 339 s
     - CI
   * - array_step, tt, ss_cold, ff_hot
     - 7,856, 8,336, 7,915
     - 2,469, 2,433, 2,415
     - 371, 395, 361 s
     - CI; array alone, extracted with resistance
   * - array_rail, tt, ss_cold, ff_hot
     - 2,368, 2,601, 2,309
     - 639, 650, 654
     - 142, 160, 136 s
     - CI; array alone, extracted with resistance
   * - carry, twelve corner ends
     - 1,302 to 2,280
     - 
     - under 1 s each
     - DC, commit eb6f615
   * - opamp, tt
     - 708
     - 
     - under 1 s
     - AC; twelve corner ends 555 to 2,475
   * - startup, tt
     - 3,349
     - 1,515
     - 3 s
     - commit eb6f615
   * - clock, tt
     - 12,301
     - 4,140
     - 6 s
     - 
   * - comparator, tt
     - 27,949
     - 10,201
     - 9 s
     - 
   * - converter-clocked, tt samples 1 and 2
     - 903,390 and 900,376
     - 215,162 and 209,783
     - 135 and 133 min
     - clk_dac running from power-up, commit e572845
   * - linearity at the crossings, eight samples
     - 92,158 to 289,783
     - 21,974 to 27,312
     - 8 to 25 min
     - commit 659135e and d60bfab, before the absolute tolerances

The truncation tolerance of 3 was kept after the calibration of tt sample 1 gave the same unit errors and
table as at 1, so INL after calibration cannot move either. At 7 the converter run at tt stored a table
14 codes away at its ends, so 7 was not taken. The linearity testbench's calibration deck runs at 4
(Cost levers).

A linearity run in the CI run of commit 3458854 cost 82,000 to 143,000 Newton iterations of
calibration and 35,000 to 43,000 of DC sweeps, against the 130,000 aimed at in all and 25,000 for the
sweeps. They solve 2,440 points at 13-code search windows, each with a make-before-break step, at 6 to
8 iterations a step. Straight steps cost 35,000 iterations at tt, but at ss_cold they ran out of
iterations at every code where splitter leg 0 turns off (232,425 iterations for one sweep), so the half
steps were kept. In the clean-clone CI run of commit 6ebaeff, on a slow day, the slowest linearity
sample took 23 minutes of wall time and the slowest converter run 38, so their time limits are 70 and
115 minutes, three times those runs.

Where the calibration's timepoints go (tt sample 2, whole calibration deck): ngspice accepted 18,300 and
rejected 3,581 timepoints, about 76 accepted in each 50 ns clk_cal cycle. 34 of them fall within 1 ns
after the rising edge of clk_cal, where the logic's new SAR code passes the bridges, the kit buffers and
the calibration DAC's switches and the comparator resets, and 20 within 1 ns of the falling edge, where
the latch decides and the hold latch and cmp follow. The other 22 spread over the 48 ns between, while the
buses settle. The switching edges, not the settling, set the step.

Cost levers
~~~~~~~~~~~

Each lever was tried against the same runs without it, made the same day on the schematic from the
branch point (commit e6a5df4) or with the levers above it in the table, with
``signoff sim signoff/ebecal.toml linearity --corner tt --samples 2``. The settle, clock and comparator
testbenches were run at all three corners with the drivers alone and with the drivers and buffers
together. The DC sweep options were tried by running the sweep deck of a finished sample again, and tt
sample 3 by running its calibration deck again. A lever is kept only where tt sample 1 stores the same unit errors (so the same table) and
INL after calibration moves by less than 0.02 LSB. Iterations and timepoints are ngspice's own counts.
CPU times were taken with 3 to 12 simulations sharing the 8 cores, so only the pairs marked as run side
by side compare closely.

.. list-table::
   :header-rows: 1

   * - Lever
     - Newton iterations
     - Timepoints
     - CPU time
     - tt sample 1: unit errors, INL after
     - Kept
   * - Drivers of 21 devices: dummy gates only on the 12 copies with lighter switches, the dump leg held on outn by an inverter (1,465 to 1,412 MOSFET instances in the core)
     - 96,843 to 96,399
     - 22,758 to 22,663
     - 610 to 597 s
     - same, 0.3138 to 0.3138
     - yes
   * - Smaller kit buffers: buf_1 for pins and logic outputs into one driver, buf_2 for sel and cal_mode (484 to 326 MOSFET instances in kit cells)
     - 96,843 to 95,474
     - 22,758 to 22,221
     - 610 to 423 s
     - same, 0.3138 to 0.3138
     - yes
   * - ``bypass=1`` in every simulation
     - 96,843 to 97,239
     - 22,758 to 22,868
     - 610 to 454 s
     - four moved by one LSB/4, 0.3138 to 0.4215
     - no
   * - itl2 of 100 in place of 200 in the DC sweeps
     - 45,277 to 40,077 (tt sample 2), 47,330 to 41,464 (ss_cold sample 2)
     - 4,879 steps
     - 68 to 50 s, 72 to 55 s
     - same figures, no fallback
     - yes
   * - ``bypass=1`` in the DC sweeps alone, with itl2 of 100
     - 41,464 to 41,458 (ss_cold sample 2), 41,222 (tt sample 1)
     - 4,879 steps
     - 55 to 33 s, and 68.5 to 45.8 s side by side (tt sample 2, itl2 of 200)
     - same figures and checks
     - yes
   * - Truncation tolerance of 4 in the calibration deck alone (on the drivers, buffers and itl2 above)
     - 98,744 to 90,122
     - 23,371 to 20,459
     - not compared
     - same, 0.3138 to 0.3138
     - yes
   * - abstol of 1e-10 and vntol of 1e-5 in every simulation, on the extracted array (commit 244c308 and after)
     - tt sample 3: 221,087 to 94,962; sample 2: 88,494 to 85,550; sample 1: over 45 CPU minutes without it, not finished, to 143,105
     - 
     - sample 3: 893 to 405 s
     - samples 2 and 3 same figures to the last digit; sample 1 has no run without it to compare
     - yes

The calibration rows are tt sample 1, sweeps excluded. The drivers kept settle_ns within 0.015 ns at
every corner (1.393, 1.646 and 1.248 ns against 1.402, 1.661 and 1.255 at tt, ss_cold and ff_hot), the
glitch fell (2.821, 2.755 and 2.782 pV·s against 2.851, 2.800 and 2.802), the clock testbench gave
slave_follows = 1 at every corner with the clock-to-switch delay 1 to 2 ps shorter, and the two switch
gates cross at 76.8 to 79.8% of vdda (76.9 to 79.0 before), read from the clock testbench's waveforms
in a scratch copy. With the buffers as well the settle figures were 1.394, 1.647 and 1.248 ns and the
glitch 2.809, 2.750 and 2.769 pV·s, and cal_delay_ns of the clock testbench rose from 1.39 to 1.55 ns at
tt because cal_mode has a smaller buffer. Bypass in the calibration is described in Design failures,
"Device bypass in the calibration".

At a truncation tolerance of 4 tt sample 2 also kept its unit errors, and the three tt samples took
5.5 to 8.7% fewer iterations than at 3. At 5 three unit errors of tt sample 1 moved by one LSB/4.

tt sample 3 sits closer to a decision than samples 1 and 2. Its calibration deck, run again, stored one
unit error one LSB/4 away with the drivers alone, with the buffers alone and with every kept lever
(slot 2, INL after 0.299 to 0.207 LSB), and with the drivers, buffers and itl2 at a truncation tolerance
of 3 another one instead (slot 10, 0.406 LSB). So INL after calibration of one sample moves by about
0.1 LSB with the numerical path of its calibration, and the tt sample 1 test above cannot rule that out
for the other samples and corners, which were not run.

With every kept lever, ``signoff sim signoff/ebecal.toml linearity --corner tt`` on this branch gave INL
after calibration of 0.314, 0.444 and 0.207 LSB, DNL after 0.277, 0.287 and 0.217 LSB and trim_codes
0.408, 0.439 and 0.310 on tt samples 1 to 3. The calibrations took 90,122, 90,629 and 89,643
iterations (2.4 to 6.9% fewer than before) and the sweeps 41,293, 40,210 and 37,611, none falling back.
With the drivers, buffers and itl2 alone, the calibration of tt sample 1, run side by side with that of
the branch point, took 316 CPU seconds against 368 for 98,744 iterations against 96,843, so 3.20 ms an
iteration against 3.80.

An estimate of the whole CI's CPU time from these counts, taking the 207 CPU minutes of the run of main
as the reference: its 1.86 million iterations were about 873,000 of calibration (nine samples),
503,000 of the converter, 89,000 of settle and 387,000 of DC sweeps, and a sweep iteration costs 0.245
of a whole-core one (tt sample 2), so a whole-core iteration cost 207 min / (1,465,000 + 0.245 · 387,000)
= 7.96 ms. With the levers kept, calibration iterations number 0.957 times as many (the mean of tt
samples 1 to 3) at 0.843 times the cost each, the converter's 1.023 times as many at 0.782 times the
cost (tt, below), settle's 0.995 times at the calibration's 0.843, and the sweeps take 0.88 times the
iterations at 0.67 times the cost each:

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - With the levers
   * - whole-core runs
     - 1,465,000 · 7.96 ms = 194.4 min
     - (873,000 · 0.957 · 0.843 + 503,000 · 1.023 · 0.782 + 89,000 · 0.995 · 0.843) · 7.96 ms = 156.7 min
   * - DC sweeps
     - 387,000 · 0.245 · 7.96 ms = 12.6 min
     - 12.6 min · 0.88 · 0.67 = 7.4 min
   * - CI
     - 207 min
     - about 164 min

That was under the 170 CPU minutes that CI was then held to, but with little room for the short
testbenches still to come and far from 140. The largest lever measured, bypass in the calibration (13%
of its CPU time), could not be kept.

The converter at tt with every kept lever stored the same table (79 down to 49, every unit 2 LSB/4 above
the reference) and gave a sine error of 0.1924 LSB against 0.1930 and 14.41 mW against 14.43. It took
169,665 iterations and 40,033 timepoints against 165,784 and 39,516, and 516 CPU seconds against 645 run
side by side with the branch point, so 3.04 ms an iteration against 3.89. Neither the converter nor the
linearity testbench was run at ss_cold or ff_hot with the levers before the CI run of commit 3458854,
which measured 151.6 CPU minutes with them, the drawn array and the absolute tolerances.
