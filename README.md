# Ebecal

Ebecal is a self-calibrating 10-bit, 250 MS/s current-steering transmit DAC on SKY130, for the baseband
of wired and wireless transceivers. It drives 4 mA full scale into 50 Ω to the supply on each of two
outputs. The 15 unary MSB units are small (2% current sigma) and are trimmed at every power-up against a
reference by a 7-bit, quarter-LSB calibration DAC. The six binary LSBs are split from the reference
itself, so the MSB steps and the LSB segment share one scale.

The converter is hand-written SPICE on sky130_fd_pr and synthesisable SystemVerilog on sky130_fd_sc_hd.
The unit array is drawn (see Layout); every other block is a schematic, and a figure below comes from
the schematic unless it names the extracted array. The current cells, the bias loop
and the comparator form one assembly (circuits/ebecal_cells.spice), which the core instantiates first,
so a deck of those cells alone draws the same mismatch as a deck of the whole core.

## Block diagram

```
 code[9:0] ─►┌──────────────────────┐ therm[14:0] ┌──────────┐ swp/swn ┌──────────────────────┐
 clk_dac  ──►│ ebecal_datapath (SV) │ lsb[5:0]    │ ebecal_  │────────►│ ebecal_array         │──► outp
             │ decode, table read   │ cal_code[6:0]│ driver   │         │ 15 units + reference │──► outn
             └──────────▲───────────┘────────────►│ x28      │         │ (9 unit stacks)      │
                        │ table[16]               └────▲─────┘         ├──────────────────────┤
 clk_cal  ──►┌──────────┴───────────┐ sel, ref_on,     │ clock phases  │ ebecal_lsbs: splitter│──► outp/outn
 rst_n    ──►│ ebecal_ctrl (SV)     │ swap, cal_mode   │ ebecal_clock  │ ebecal_caldac (7 b)  │──► outp/outn or buses
             │ SAR x2, average, sum │─────────────────►└───────────────└───┬──────────▲───────┘
             └──────────▲───────────┘                        bus_u, bus_r   │          │ vgate, vcas, vsplit
                        │ cmp        ┌────────────────────┐◄───────────────┘  ┌───────┴────────┐
                        └────────────│ ebecal_comparator  │                   │ ebecal_bias    │◄── iref
                                     │ loads, swap, latch │                   │ + ebecal_opamp │
                                     └────────────────────┘                   └────────────────┘
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.71 to 1.89 V, and ground |
| vddd, vssd | supply | logic supply (same range) and ground |
| outp, outn | output | current outputs, each into 50 Ω to vdda; 4.000 mA full scale (code 1023 on outp) |
| iref | input | reference current, 50 µA drawn out of the pin |
| code[9:0] | input | straight binary sample, taken on the rising edge of clk_dac |
| clk_dac | input | 250 MHz update clock; the output changes on its falling edge, 1.5 periods after the code is taken |
| clk_cal | input | 20 MHz calibration clock |
| rst_n | input | active low; calibration starts when it is released |
| cal_done | output | high once the table is valid |
| cal_error | output | high if a table entry was clamped to the calibration DAC's range |

rst_n must stay low for at least 5 µs after vdda and vddd reach 1.71 V, so that the bias has settled.
clk_dac may be stopped during calibration.

## Calibration

After reset, the controller measures each MSB unit against the reference in the switching order. The unit
goes to bus_u, the reference (all seven splitter legs, 64 LSB) to bus_r, and the calibration DAC adds
P(k) to bus_u and N(k) to bus_r, with P − N = (2k − 127)·LSB/4. A 7-bit SAR finds the code just below the
balance, once directly and once with the comparator's loads and inputs swapped. The centred error of the
unit is d = 126 − (k₀ + k₁) in LSB/4, in which comparator offset and load mismatch cancel to first order.
The table entry for thermometer code m is K_m = 64 + ⌊D₁₅/2⌋ − D_m, where D_m sums d over the first m
units, clamped to 0..127. The sequence takes 228 cycles of clk_cal after reset is released.

The reference is built from nine copies of the unit's source and cascode, so its own error (0.67% sigma)
counts fifteen times in the end entries without overrunning the table's range. A 512-LSB surplus leg of
the splitter returns the other eight ninths to the supply.

## Results

Every figure below comes from the clean-clone CI run of commit 3458854 (schematic blocks with the
extracted unit array, three fixed mismatch samples a corner for the linearity rows, nominal devices
otherwise), unless it names another run. That run ended SIGNOFF PASS for the drawn array and met
every row of the converter's configuration except those in signoff/pending; its one failure, a fault
patch written against the op-amp before its repair, is mended in the next commit, and the CI run of
that commit is given under Simulation cost. Rows that are not met, and parts not built yet, are
listed in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Testbench |
|---|---|---|---|---|---|
| function_typical, function: worst sampled sine error | ≤ 1 LSB | 0.103 | 0.097 | 0.109 | converter |
| cal_cycles | ≤ 256 | 228.8 | 228.8 | 228.8 | converter |
| power (ngspice supplies plus OpenSTA logic) | ≤ 25 mW | 14.34 (12.82 + 1.52) | | | converter |
| inl_after, dnl_after, trim_codes (worst of three samples) | ≤ 1.0, 0.5 LSB; ≤ 1 code | 0.379, 0.223, 0.428 | 0.399, 0.256, 0.452 | 0.492, 0.229, 0.458 | linearity |
| settle: full-scale step to 0.5 LSB | ≤ 3 ns | 1.29 ns | 1.49 ns | 1.14 ns | settle |
| glitch (stretch): midcode glitch area | ≤ 3 pV·s | 2.46 | 2.43 | 2.42 | settle |
| settle_array: the drawn array alone | ≤ 3 ns | 1.254 ns | 1.510 ns | 1.109 ns | array_step |
| phase_margin of the bias loop | ≥ 50° | 72.8° | 79.0° | 68.6° | opamp |
| loop_gain at −40 and 85 °C, 1.71 and 1.89 V | ≥ 60 dB | 74.7 to 79.1 | 76.5 to 80.0 | 71.8 to 77.8 | opamp |
| regulation (sense − iref) at the same ends | ±1 mV | 0.45 to 0.60 | 0.49 to 0.65 | 0.38 to 0.62 | opamp |
| carry_gap: compared share, calibration less conversion, at the same ends | ±0.1 LSB | −0.045 to −0.024 | −0.068 to −0.027 | −0.031 to −0.020 | carry |
| carry_share: the compared share in conversion, at the same ends | 240 to 260 µA | 249.0 to 249.3 | 249.1 to 249.3 | 249.0 to 249.2 | carry |
| startup: vgate within 1% after the ramp | ≤ 5 µs | 1.39 µs | 1.82 µs | 1.07 µs | startup |
| logic_reset: unknown outputs after reset | 0 | 0 | | | reset (Icarus) |

The converter runs also print the full scale (3.992, 3.991 and 3.993 mA at tt, ss_cold and ff_hot).
The drawn array passed KLayout's and Magic's DRC, LVS and extraction in the same run, and the planted
layout fault (the reference's source vias left out) was caught by LVS.

| Corner, sample | inl_before | inl_after | dnl_after | trim_error | mean unit error | largest table distance from 63.5 |
|---|---|---|---|---|---|---|
| tt 1 | 2.033 | 0.379 | 0.111 | 0.257 code | −0.367 LSB | 11.5 codes |
| tt 2 | 3.159 | 0.334 | 0.172 | 0.384 | 0.667 | 23.5 |
| tt 3 | 3.433 | 0.360 | 0.223 | 0.428 | 0.083 | 13.5 |
| ss_cold 1 | 2.292 | 0.384 | 0.166 | 0.302 | −0.400 | 12.5 |
| ss_cold 2 | 3.546 | 0.362 | 0.203 | 0.290 | 0.733 | 25.5 |
| ss_cold 3 | 3.852 | 0.399 | 0.256 | 0.452 | 0.083 | 14.5 |
| ff_hot 1 | 1.956 | 0.368 | 0.143 | 0.294 | −0.367 | 11.5 |
| ff_hot 2 | 3.040 | 0.330 | 0.201 | 0.409 | 0.650 | 23.5 |
| ff_hot 3 | 3.312 | 0.492 | 0.229 | 0.458 | 0.050 | 12.5 |

INL and DNL are in LSB, and every worst DNL step lies at a major carry. Every sample calibrated in
228.8 cycles without cal_error, no DC sweep fell back to gmin stepping, the same-draw check read 0.9
to 9.2 ppm against its 300 ppm bound, and the two orientations' reset points agreed within 0.3 ppm.
These draws differ from those of the schematic array in earlier runs, because every extracted finger
draws its own mismatch.

Two short testbenches have no row, so CI does not run them. benches/clock.sp stops clk_dac high in
normal operation and then raises cal_mode, after which one driver must follow its input
(slave_follows = 1 at all three corners). benches/comparator.sp makes decisions one code and half a
code apart in both orientations (3.03 mV a code at tt, decision 0.31 ns after the falling clock edge,
`signoff sim` of commit eb6f615; the crossings in doc/crossings.rst).

`make converter-clocked` runs the converter testbench with clk_dac running through reset and
calibration, on mismatch samples 1 and 2 at tt (signoff draws mismatch only for two or more samples).
Its last run was made on the schematic of commit e572845, before the repairs and the drawn array:

| Sample | Sine error | Full scale | Unit errors by slot (LSB/4) | Table K₀ to K₁₅ |
|---|---|---|---|---|
| 1 | 0.176 LSB | 3.868 mA | −3 +6 0 −5 +2 +4 +2 +7 +2 +2 +8 −7 −9 +2 +12 | 75 78 72 72 77 75 71 69 62 60 58 50 57 66 64 52 |
| 2 | 0.252 LSB | 3.888 mA | +6 −1 +7 +3 +3 −1 0 −4 −1 +8 −1 +3 +1 +8 +11 | 85 79 80 73 70 67 68 68 72 73 65 66 63 62 54 43 |

Each run took about 900,000 Newton iterations and 210,000 timepoints, 133 and 135 CPU minutes.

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

## Corners beyond CI

Slow and hot at 1.71 V is the headroom corner of the current cells. There the reference's compared
share once fell 0.28 LSB below its value in conversion, because resistor drops placed M1's drain and
nref. A follower of vgate now places M1's drain, the splitter legs run at a lower overdrive (w=5 l=4),
and the leg switches are low-threshold devices (doc/failures.rst). The carry testbench
(benches/carry.sp) holds the gap to 0.1 LSB, with the share itself between 240 and 260 µA, and the opamp testbench holds the loop gain to 60 dB and
the regulation error (sense less iref) to 1 mV, each at the temperature and supply ends of every
corner. `make crossings` runs the short testbenches at the crossings of the specification's ranges,
and the linearity testbench at the headroom corner and with the two supplies apart.
doc/crossings.rst gives every figure with its run. Every row holds there; the midcode glitch area
at ss, 85 C, 1.71 V with high passives (3.47 pV·s) misses its stretch goal.

## Temperature drift

The table holds the unit errors at the temperature of the last calibration. `make drift` calibrates
tt samples 1 and 2 at one end of the temperature range and sweeps the same draw at DC at the other
end (schematic blocks with the extracted array, commit e676ade).

| Calibrated at | Swept at | Sample | INL, DNL after at the calibration temperature | INL, DNL after when swept |
|---|---|---|---|---|
| −40 °C | 85 °C | 1 | 0.172, 0.078 LSB | 0.354, 0.432 LSB |
| −40 °C | 85 °C | 2 | 0.217, 0.258 LSB | 0.804, 0.426 LSB |
| 85 °C | −40 °C | 1 | 0.246, 0.149 LSB | 0.333, 0.505 LSB |
| 85 °C | −40 °C | 2 | 0.372, 0.194 LSB | 0.770, 0.419 LSB |

Each sweep at the other temperature gave the same INL before calibration as the same sample's own
calibration run at that temperature (2.365 and 1.848 LSB for sample 1, 3.653 and 2.887 LSB for
sample 2), so the draw was kept. Over the full 125 °C the DNL after calibration reached 0.505 LSB,
past its 0.5 LSB limit. DNL grew by up to 0.0029 LSB and INL by up to 0.0047 LSB per degree. From
the worst DNL after calibration at the CI corners (0.256 LSB) that leaves about 84 °C. You must pulse
rst_n, and so calibrate again, once the die temperature has moved by more than 50 °C since the last
calibration, which keeps DNL within about 0.4 LSB and INL within about 0.75 LSB.

## Layout

The unit array (ebecal_array) is the only block drawn so far. layout/ebecal_array.py draws it with gdstk
into build/gds/ebecal_array.gds (`make layout`; the GDS is built and never committed). It is one row of
27 stacks, the 15 units, the nine reference stacks and three dummy stacks, between rows of dummy sources
and four p-tap rows, 326.8 by 49.6 µm or 16,215 µm² (ebecal_array.area_um2). The reference's centroid is
the array's centre, and the units stand in mirrored pairs of the switching order. doc/ebecal_array.png
maps the stacks (`make layout-picture`), and doc/design_review.rst, "Layout of the unit array", gives
the matching choices. Every finger is 8 µm wide and the schematic is written as the fingers are drawn
(the cascode as w=8 m=8 mult=8, each switch as w=8 m=3 mult=3), with the bias generator's replica
cascode in the same fingers. The estimated wire loads between the blocks moved from the array to the
current cells and to the opamp and startup testbenches.

![Unit array](doc/ebecal_array.png)

`signoff run signoff/ebecal_array.toml` signs off the drawn array alone. Its row settle_array steps
all 15 units through 15 real drivers, their clock generator and pin buffers into 50 Ω and 1 pF per
output, with vgate and vcas from the bias generator and its op-amp (benches/array_step.sp). In the CI
run of commit 3458854 it ended SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC, KLayout and Magic (drc(full)) | no violation |
| LVS | 95 devices and 52 ports match |
| Extraction (capacitance only) | 1,069 fF of wiring |
| settle_array at tt, ss_cold, ff_hot | 1.254, 1.510, 1.109 ns (≤ 3 ns) |
| Fault reference_source_open (the reference's source vias left out) | caught by LVS |

`make array-sigma` draws 20 mismatch samples of the extracted array at tt and steps each unit alone
onto bus_u against the reference (benches/array_sigma.sp). It gave a unit current sigma of 1.82% and
a reference sigma of 0.67% (commit 084e5d4, before the repairs of the bias generator and splitter,
which leave the array alone). The schematic's writing with m and mult gave 1.76% and 0.76% over 20
samples of the schematic (`--schematic`).

The models configuration simulates the extracted array wherever a testbench instantiates
ebecal_array, so the settle, converter and linearity figures under Results come from it. The extracted
array holds 432 MOSFETs against the schematic's 95 instances, each finger with its own mismatch draw.

## Using it

The project needs `signoff`, the sign-off tool installed on the project's machines, besides ngspice 45 with
d_cosim, Icarus Verilog, Yosys with read_slang, OpenSTA and the sky130A kit in `$PDK_ROOT`. Only a run
whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the
pending list.

| Command | What it does |
|---|---|
| `make converter` | installs the Python packages, builds the logic, runs the whole converter at typical, prints its figures and plots the output to doc/converter_tt.png |
| `make test` | installs the Python packages, builds the logic and runs the tests of the measurement code (pytest) |
| `make converter-clocked` | runs the converter with clk_dac running through reset and calibration, at tt on two mismatch samples, and prints the sine error, cal_cycles and the trim codes |
| `make layout` | draws the unit array into build/gds/ebecal_array.gds |
| `make layout-picture` | draws doc/ebecal_array.png from that GDS |
| `make array-sigma` | runs 20 mismatch samples of the extracted array at tt and prints the unit and reference sigma |
| `make crossings` | runs the short testbenches at every crossing of the specification's ranges, and the linearity testbench at the headroom corner and with the supplies apart (doc/crossings.rst) |
| `make drift` | calibrates tt samples 1 and 2 at one temperature end and sweeps them at the other |
| `make signoff` | runs every check of signoff/ebecal.toml |

`.ci/run` does what CI does: it builds the logic and the array's GDS, runs `make test`, then `signoff run` on every
configuration in signoff/.

The gm/ID, current-density, ft, gds, Vdsat, mismatch and inverter-delay tables in tables/ are generated by
`make tables` (tools/gmid_tables.py), and benches/converter_code.inc by `make code` (measure/stimulus.py).

Every co-simulated deck links the logic's image into its run folder before its first analysis, because
ngspice lowercases the d_cosim model line and a path with a capital letter would not be found. The
testbenches fail when ngspice reports that the image could not be opened.

## Simulation cost

CI wall time on a clean clone of commit 73f4ee9: 18 min (1,105 s) on 8 cores, and 127.9 CPU minutes.

CI must finish within 120 minutes on a machine with only 2 cores, so it must stay under 170 CPU
minutes as well as under 60 minutes on 8 cores. `.ci/run` ends by printing its wall time and its CPU
time in minutes (user plus system time of the script and of every process it waited for). The
clean-clone CI run of commit 3458854, on 8 cores with nothing else running for most of it, took
1,309 s (22 minutes) and 151.6 CPU minutes, against 30.7 minutes and 207 CPU minutes for commit
e6a5df4 before the cost levers and the drawn array. The clean-clone run of commit 4e0b009, which mends that fault patch, gave the same figures and
Newton iterations, caught both planted faults and ended SIGNOFF OPEN (only the rows of signoff/pending
open) and SIGNOFF PASS for the array, in 1,088 s (18 minutes) and 128.0 CPU minutes. The run of
commit 73f4ee9, which adds the carry_share row, one entry point for the settle and array-step
measurements and the linearity time limit of 30 minutes, gave the same figures in 1,105 s and 127.9
CPU minutes.

ngspice's own counts (`rusage all`) of one run of each testbench. The CI rows come from the run of
commit 3458854, with three to twelve simulations sharing the 8 cores; the others name their run.

| Testbench | Newton iterations | Timepoints | CPU time | Note |
|---|---|---|---|---|
| converter, tt, ss_cold, ff_hot | 162,511, 177,424, 153,765 | 39,833, 41,573, 38,302 | 16, 18, 16 min | CI |
| linearity calibration, nine samples | 81,768 to 143,105 | 19,252 to 21,973 | 6.4 to 13.5 min | CI; tt sample 1 the dearest |
| linearity DC sweeps, nine samples | 35,143 to 42,511 | 4,879 steps | 51 to 78 s | CI; five analyses, no fallback |
| settle, tt, ss_cold, ff_hot | 27,690, 29,028, 25,990 | 8,487, 8,740, 8,239 | 154, 151, 140 s | CI |
| array_step, tt, ss_cold, ff_hot | 16,530, 17,340, 15,388 | 4,718, 4,739, 4,556 | 62, 61, 67 s | extracted array alone, commit b145a6d |
| carry, twelve corner ends | 1,302 to 2,280 | | under 1 s each | DC, commit eb6f615 |
| opamp, tt | 708 | | under 1 s | AC; twelve corner ends 555 to 2,475 |
| startup, tt | 3,349 | 1,515 | 3 s | commit eb6f615 |
| clock, tt | 12,301 | 4,140 | 6 s | |
| comparator, tt | 27,949 | 10,201 | 9 s | |
| converter-clocked, tt samples 1 and 2 | 903,390 and 900,376 | 215,162 and 209,783 | 135 and 133 min | clk_dac running from power-up, commit e572845 |
| linearity at the crossings, eight samples | 92,158 to 289,783 | 21,974 to 27,312 | 8 to 25 min | commit 659135e and d60bfab, before the absolute tolerances |

The truncation tolerance of 3 was kept after the calibration of tt sample 1 gave the same unit errors and
table as at 1, so INL after calibration cannot move either. At 7 the converter run at tt stored a table
14 codes away at its ends, so 7 was not taken. The linearity testbench's calibration deck runs at 4
(Cost levers).

A linearity run in the CI run of commit 3458854 cost 82,000 to 143,000 Newton iterations of
calibration and 35,000 to 43,000 of DC sweeps, against the 130,000 aimed at in all and 25,000 for the
sweeps. They solve 2,440 points at 13-code search windows, each with a make-before-break step, at 6 to
8 iterations a step. Straight steps cost 35,000 iterations at tt, but at ss_cold they ran out of
iterations at every code where splitter leg 0 turns off (232,425 iterations for one sweep), so the half
steps were kept. The slowest linearity sample took 14.4 CPU minutes against its limit of 30, and the
slowest converter run 18 against its 50.

Where the calibration's timepoints go (tt sample 2, whole calibration deck): ngspice accepted 18,300 and
rejected 3,581 timepoints, about 76 accepted in each 50 ns clk_cal cycle. 34 of them fall within 1 ns
after the rising edge of clk_cal, where the logic's new SAR code passes the bridges, the kit buffers and
the calibration DAC's switches and the comparator resets, and 20 within 1 ns of the falling edge, where
the latch decides and the hold latch and cmp follow. The other 22 spread over the 48 ns between, while the
buses settle. The switching edges, not the settling, set the step.

### Cost levers

Each lever was tried against the same runs without it, made the same day on the schematic from the
branch point (commit e6a5df4) or with the levers above it in the table, with
`signoff sim signoff/ebecal.toml linearity --corner tt --samples 2`. The settle, clock and comparator
testbenches were run at all three corners with the drivers alone and with the drivers and buffers
together. The DC sweep options were tried by running the sweep deck of a finished sample again, and tt
sample 3 by running its calibration deck again. A lever is kept only where tt sample 1 stores the same unit errors (so the same table) and
INL after calibration moves by less than 0.02 LSB. Iterations and timepoints are ngspice's own counts.
CPU times were taken with 3 to 12 simulations sharing the 8 cores, so only the pairs marked as run side
by side compare closely.

| Lever | Newton iterations | Timepoints | CPU time | tt sample 1: unit errors, INL after | Kept |
|---|---|---|---|---|---|
| Drivers of 21 devices: dummy gates only on the 12 copies with lighter switches, the dump leg held on outn by an inverter (1,465 to 1,412 MOSFET instances in the core) | 96,843 to 96,399 | 22,758 to 22,663 | 610 to 597 s | same, 0.3138 to 0.3138 | yes |
| Smaller kit buffers: buf_1 for pins and logic outputs into one driver, buf_2 for sel and cal_mode (484 to 326 MOSFET instances in kit cells) | 96,843 to 95,474 | 22,758 to 22,221 | 610 to 423 s | same, 0.3138 to 0.3138 | yes |
| `bypass=1` in every simulation | 96,843 to 97,239 | 22,758 to 22,868 | 610 to 454 s | four moved by one LSB/4, 0.3138 to 0.4215 | no |
| itl2 of 100 in place of 200 in the DC sweeps | 45,277 to 40,077 (tt sample 2), 47,330 to 41,464 (ss_cold sample 2) | 4,879 steps | 68 to 50 s, 72 to 55 s | same figures, no fallback | yes |
| `bypass=1` in the DC sweeps alone, with itl2 of 100 | 41,464 to 41,458 (ss_cold sample 2), 41,222 (tt sample 1) | 4,879 steps | 55 to 33 s, and 68.5 to 45.8 s side by side (tt sample 2, itl2 of 200) | same figures and checks | yes |
| Truncation tolerance of 4 in the calibration deck alone (on the drivers, buffers and itl2 above) | 98,744 to 90,122 | 23,371 to 20,459 | not compared | same, 0.3138 to 0.3138 | yes |
| abstol of 1e-10 and vntol of 1e-5 in every simulation, on the extracted array (commit 244c308 and after) | tt sample 3: 221,087 to 94,962; sample 2: 88,494 to 85,550; sample 1: over 45 CPU minutes without it, not finished, to 143,105 | | sample 3: 893 to 405 s | samples 2 and 3 same figures to the last digit; sample 1 has no run without it to compare | yes |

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

With every kept lever, `signoff sim signoff/ebecal.toml linearity --corner tt` on this branch gave INL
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

| Part | Before | With the levers |
|---|---|---|
| whole-core runs | 1,465,000 · 7.96 ms = 194.4 min | (873,000 · 0.957 · 0.843 + 503,000 · 1.023 · 0.782 + 89,000 · 0.995 · 0.843) · 7.96 ms = 156.7 min |
| DC sweeps | 387,000 · 0.245 · 7.96 ms = 12.6 min | 12.6 min · 0.88 · 0.67 = 7.4 min |
| CI | 207 min | about 164 min |

That is under the 170 CPU minutes, but with little room for the short testbenches still to come and far
from 140. The largest lever measured, bypass in the calibration (13% of its CPU time), could not be
kept.

The converter at tt with every kept lever stored the same table (79 down to 49, every unit 2 LSB/4 above
the reference) and gave a sine error of 0.1924 LSB against 0.1930 and 14.41 mW against 14.43. It took
169,665 iterations and 40,033 timepoints against 165,784 and 39,516, and 516 CPU seconds against 645 run
side by side with the branch point, so 3.04 ms an iteration against 3.89. Neither the converter nor the
linearity testbench was run at ss_cold or ff_hot with the levers before the CI run of commit 3458854,
which measured 151.6 CPU minutes with them, the drawn array and the absolute tolerances.
