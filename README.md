# Ebecal

Ebecal is a self-calibrating 10-bit, 250 MS/s current-steering transmit DAC on SKY130, for the baseband
of wired and wireless transceivers. It drives 4 mA full scale into 50 Ω to the supply on each of two
outputs. The 15 unary MSB units are small (2% current sigma) and are trimmed at every power-up against a
reference by a 7-bit, quarter-LSB calibration DAC, which holds endpoint INL within one LSB. The six binary
LSBs are split from the reference itself, so the MSB steps and the LSB segment share one scale.

The analog blocks are hand-written SPICE on sky130_fd_pr, and the logic is synthesisable SystemVerilog on
sky130_fd_sc_hd. The unit array is drawn and extracted; every other analog block is a schematic. A
real-number model of the whole converter (model/ebecal_model.sv), with its parameters taken from block
simulations of each corner and mismatch sample, gives the long records that transistor runs cannot, such
as the output spectrum. The datasheet (doc/datasheet.rst) gives the pins, operating conditions, power-up
rules, calibration sequence, every figure and the limits on use.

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

| File | Block |
|---|---|
| circuits/ebecal_unit.spice, ebecal_array.spice | MSB unit cell, and the array of 15 units and the nine-stack reference (drawn by layout/ebecal_array.py) |
| circuits/ebecal_lsbs.spice | binary splitter on the reference's cascode: legs of 32 to 1 LSB, the dump leg and the 512-LSB surplus leg |
| circuits/ebecal_caldac.spice | 7-bit bipolar calibration DAC, LSB/4 a step |
| circuits/ebecal_bias.spice, ebecal_opamp.spice | bias generator with its two-stage Miller op-amp |
| circuits/ebecal_driver.spice, ebecal_clock.spice | switch drivers with retiming latches, and their clock gate and phases |
| circuits/ebecal_comparator.spice | loads, swap crossbar, preamplifier, latch and hold latch |
| circuits/ebecal_cells.spice, ebecal_core.spice | the current cells with bias and comparator, and the top assembly |
| rtl/ebecal_ctrl.sv, ebecal_datapath.sv, ebecal_logic.sv | calibration controller, 250 MHz datapath, logic top |
| model/ebecal_model.sv | real-number model around the RTL |

## Results

Every figure below comes from the clean-clone CI run of commit 6ebaeff, which ended SIGNOFF PASS for
signoff/ebecal.toml and for the drawn array's configuration. The analog figures come from the schematic
blocks with the unit array extracted with capacitance only, the settle_array and array_rail rows from the
array alone extracted with its wire resistance too, the sfdr rows from the real-number model with
parameters from block simulations of the same corner and sample, the logic rows from the RTL in Icarus
and the routed block. Rows with three samples give the
worst of the three at each corner. doc/verification.rst gives every sample.

| Row | Limit | tt | ss_cold | ff_hot | Testbench |
|---|---|---|---|---|---|
| function_typical, function: worst sampled error of a full-scale 10 MHz sine | ≤ 1 LSB | 0.106 | 0.100 | 0.111 | converter |
| cal_cycles | ≤ 256 | 228.8 | 228.8 | 228.8 | converter |
| power at 250 MS/s (ngspice supplies and OpenSTA for the logic) | ≤ 25 mW | 14.21 | | | converter |
| inl_after | ≤ 1.0 LSB | 0.360 | 0.399 | 0.415 | linearity |
| inl_before (printed beside it, no limit) | | 3.433 | 3.852 | 3.312 | linearity |
| dnl_after | ≤ 0.5 LSB | 0.223 | 0.256 | 0.243 | linearity |
| trim_codes | ≤ 1 code | 0.428 | 0.452 | 0.483 | linearity |
| model_agreement: peak INL after calibration, model against transistors | ≤ 0.2 LSB | 0.154 | 0.129 | 0.019 | linearity |
| sfdr (sfdr_goal, stretch: 66 dBc), coherent 9.95 MHz tone | ≥ 60 dBc | 62.94 dBc | 68.45 dBc | 61.69 dBc | model |
| settle: full-scale step to 0.5 LSB | ≤ 3 ns | 1.26 ns | 1.53 ns | 1.14 ns | settle |
| glitch (stretch): midcode glitch area | ≤ 3 pV·s | 2.43 | 2.38 | 2.41 | settle |
| settle_array: the drawn array alone, with its wire resistance | ≤ 3 ns | 1.598 ns | 1.947 ns | 1.382 ns | array_step |
| array_rail: largest difference between two units' currents from the drawn wiring | ≤ 0.25 LSB | 0.065 | 0.065 | 0.063 | array_rail |
| phase_margin of the bias loop | ≥ 50° | 72.7° | 78.8° | 68.4° | opamp |
| loop_gain at −40 and 85 °C, 1.71 and 1.89 V | ≥ 60 dB | 74.7 to 79.1 | 76.5 to 80.0 | 71.8 to 77.8 | opamp |
| regulation (sense − iref) at the same ends | ±1 mV | 0.45 to 0.60 | 0.49 to 0.65 | 0.38 to 0.62 | opamp |
| carry_gap: compared share, calibration less conversion, at the same ends | ±0.1 LSB | −0.045 to −0.024 | −0.068 to −0.027 | −0.031 to −0.020 | carry |
| carry_share: the compared share in conversion, at the same ends | 240 to 260 µA | 249.0 to 249.3 | 249.1 to 249.3 | 249.0 to 249.2 | carry |
| startup: vgate within 1% after the ramp | ≤ 5 µs | 1.40 µs | 1.83 µs | 1.07 µs | startup |
| logic_bench: failed checks of 8,543 | 0 | 0 | | | logic (Icarus) |
| logic_reset: unknown outputs after reset | 0 | 0 | | | reset (Icarus) |
| logic_routed, logic_setup, logic_hold: slow and fast Liberty, 5% derate | 0; ≥ 0 ns; ≥ 0 ns | 0; 0.102 ns; 0.100 ns | | | flow |

The planted faults were caught in the same run: the Miller capacitor at a tenth (phase_margin), the swap
register left out of reset (logic_reset), the calibration DAC's bus routes crossed (sfdr, 38.5 to
42.5 dBc) and, in the array's configuration, the reference's sources left off the return (LVS). The
drawn array passed KLayout's and Magic's DRC, LVS and extraction with resistance. One figure outside CI
misses a stretch goal: the midcode glitch area at ss, 85 °C, 1.71 V with high passives (3.35 pV·s
against 3, settle testbench by `signoff sim` of the same commit), which is listed in signoff/pending.

CI wall time on a clean clone of commit 6ebaeff: 76 minutes (4,563 s) on 8 cores and 415.1 CPU minutes
(printed by .ci/run), with 2.05 million Newton iterations in all. That is over the 60 minutes, the 130
CPU minutes and the 1.5 million iterations that CI must stay under, and the three are listed in
signoff/pending. The machine ran at about half its speed of other days: the same testbenches took the
same Newton iterations within 1% as in the run of commit f1f0a5f (33 minutes, 190.7 CPU minutes), except
the linearity calibrations, which took fewer. The clean-clone run of commit 1430aa8, which changes only
documents and time-outs after commit 6ebaeff, gave the same whole-core figures to the last digit,
array_rail 0.069, 0.065 and 0.063 LSB and settle_array within 0.3 ps (the resistive netlist repeats
within about 0.02 LSB), in 81 minutes (4,875 s) and 445.1 CPU minutes. ngspice's own counts (`rusage all`) in the run of commit
6ebaeff, which do not move with the machine's load:

| Testbench | Runs | Newton iterations a run | Timepoints a run | CPU time a run |
|---|---|---|---|---|
| converter | 3 corners | 154,115 to 177,079 | 38,349 to 41,524 | 32 to 36 min |
| linearity: calibration | 9 samples | 81,823 to 99,432 | 19,243 to 21,951 | 15.6 to 18.5 min |
| linearity: DC sweeps | 9 samples | 35,143 to 42,525 | 4,879 steps | 179 to 214 s |
| linearity and model: the model's DC deck with its threshold transients | 18 | 2,544 to 4,657 DC, 3,976 to 4,646 transient | 1,287 to 1,348 | 75 to 93 s |
| model: step transient | 9 samples | 7,349 to 7,899 | 1,943 to 2,045 | 92 to 109 s |
| model: Icarus | 9 samples | | | 8 to 11 s |
| model under the planted fault | 9 samples | as the model | | about 3 min wall each |
| settle | 3 corners | 25,974 to 28,998 | 8,243 to 8,746 | 339 to 374 s |
| array_step (array configuration) | 3 corners | 7,856 to 8,336 | 2,415 to 2,469 | 361 to 395 s |
| array_rail (array configuration) | 3 corners | 2,309 to 2,601 | 639 to 654 | 136 to 160 s |
| startup | 3 corners | 3,220 to 3,280 | 1,515 to 1,517 | 12 to 13 s |
| opamp | 3 corners and 12 corner ends | 291 to 2,475 | AC | under 5 s |
| carry | 12 corner ends | 977 to 1,672 | DC | under 5.1 s |
| flow (OpenROAD, two threads) | 1 | | | 19.6 min (708 s wall) |
| logic, reset (Icarus) | 1 each | | | under 10 s |

doc/verification.rst gives the structure and history behind these costs.

## Using the converter

Supply vdda and vddd between 1.71 and 1.89 V, draw 50 µA out of iref, and load outp and outn with 50 Ω
each to vdda. Hold rst_n low for at least 5 µs after both supplies have reached 1.71 V, with clk_cal
running at 20 MHz. On the release the converter calibrates itself and raises cal_done 228 clk_cal cycles
later; clk_dac may run or be stopped meanwhile. Then feed code on the rising edges of clk_dac at up to
250 MHz: the outputs change on the falling edge 1.5 periods later, 4 mA on outp at code 1023. In
conversion clk_dac must not stay at one level for more than 20 ns. Pulse rst_n to calibrate again after
the die temperature has moved by more than 50 °C. cal_error high means that a table entry was clamped and
the linearity figures do not hold. doc/datasheet.rst gives every rule with the run behind it.

## Building and checking it

The project needs `signoff`, the sign-off tool installed on the project's machines, and ngspice 45 with
d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD with its flow scripts in `$FLOW_HOME`, OpenSTA and
the sky130A kit in `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is on the pending list (signoff/pending), which CI prints.

The test command is `make test`: it installs the Python packages, builds the logic and runs the pytest cases
of the measurement code. `.ci/run` does what CI does: it installs the packages, builds the logic and the
array's GDS, runs `make test`, prints signoff/pending, then runs `signoff run` on every configuration in
signoff/ and prints its wall and CPU time.

| Command | What it does |
|---|---|
| `make test` | the pytest cases of the measurements (INL, DNL, SFDR, settling, the model's parameter files) |
| `make signoff` | every check of signoff/ebecal.toml |
| `make converter` | the whole converter at typical, with a plot of its output (doc/converter_tt.png) |
| `make flow` | the logic through the stock OpenROAD flow, with its routing and slack figures |
| `make layout`, `make layout-picture` | the drawn unit array into build/gds, and its picture (doc/ebecal_array.png) |
| `make datasheet-plots RUN=...` | the datasheet's plots from the spec folder of a sign-off run |
| `make crossings` | the short testbenches at the crossings of the specification's ranges (doc/crossings.rst) |
| `make drift` | calibration at one temperature end and DC sweeps at the other |
| `make converter-clocked`, `make array-sigma` | the converter with clk_dac running through calibration, and the array's mismatch over 20 samples |
| `make tables`, `make code` | the gm/ID and delay tables in tables/, and the converter's stimulus (generated files) |

To work on one testbench at one corner, run for example
`signoff sim signoff/ebecal.toml model --corner tt`. The logic's testbenches run in Icarus:
`signoff sim signoff/ebecal.toml logic` and `signoff sim signoff/ebecal.toml reset`.

Every co-simulated deck links the logic's image into its run folder before its first analysis, because
ngspice lowercases the d_cosim model line and a path with a capital letter would not be found. The
testbenches fail when ngspice reports that the image could not be opened.

## Documents

| Document | What it holds |
|---|---|
| doc/datasheet.rst | the datasheet: pins, operating conditions, power-up and reset, calibration, every row at every corner, the model beside the transistors, the two calibration tables, crossings, limits on use, plots |
| doc/verification.rst | the structure of each testbench and the reasons for it, the figures by sample, the runs' history and cost |
| doc/design_review.rst | the failing cases found in the plan and the design, their fixes and what covers them |
| doc/failures.rst | design failures met while building, with cause and fix |
| doc/crossings.rst | the short testbenches and the linearity testbench at the crossings of the specification's ranges |
