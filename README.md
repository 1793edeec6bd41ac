# Ebecal

Ebecal is a self-calibrating 10-bit, 250 MS/s current-steering transmit DAC on SKY130, for the baseband
of wired and wireless transceivers. It drives 4 mA full scale into 50 Ω to the supply on each of two
outputs. The 15 unary MSB units are small (2% current sigma) and are trimmed at every power-up against a
reference by a 7-bit, quarter-LSB calibration DAC. The six binary LSBs are split from the reference
itself, so the MSB steps and the LSB segment share one scale.

This first cut is hand-written SPICE on sky130_fd_pr and synthesisable SystemVerilog on sky130_fd_sc_hd.
Nothing is drawn yet, so every figure below comes from the schematic.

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

Every figure comes from the schematic (no layout exists yet), from the testbench named beside it, run by
`signoff run signoff/ebecal.toml`. Rows that are not met, and parts not built yet, are listed in
signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Testbench |
|---|---|---|---|---|---|
| function_typical, function: worst sampled sine error | ≤ 1 LSB | not known yet | not known yet | not known yet | converter |
| cal_cycles | ≤ 256 | 228 (linearity calibration, sample 2) | not known yet | not known yet | converter, linearity |
| power (ngspice supply plus OpenSTA logic) | ≤ 25 mW | not known yet | | | converter |
| inl_after, dnl_after, trim_codes | ≤ 1.0, 0.5 LSB; ≤ 1 code | not known yet | not known yet | not known yet | linearity |
| settle: full-scale step to 0.5 LSB | ≤ 3 ns | 1.42 ns | 1.68 ns | 1.26 ns | settle |
| glitch (stretch): midcode glitch area | ≤ 3 pV·s | 2.71 | 2.54 | 2.83 | settle |
| phase_margin of the bias loop | ≥ 50° | 81.8° | 85.6° | 79.0° | opamp |
| startup: vgate within 1% after the ramp | ≤ 5 µs | 1.09 µs | 1.47 µs | 0.82 µs | startup |
| logic_reset: unknown outputs after reset | 0 | 0 | | | reset (Icarus) |

The settle and glitch figures come from runs of benches/settle.sp made while the driver was sized, and
the others from `signoff sim signoff/ebecal.toml BENCH --corner C` on the committed circuits. The
whole-converter run at tt did not finish within 100 minutes (about 95 CPU minutes), so the
converter rows and the linearity rows are still open; signoff/pending says why. The cal_cycles figure
above comes from the calibration transient of one linearity run at tt (mismatch sample 2), which also
reported unit errors within ±7 LSB/4 and table entries from 60 to 77.

## Using it

The project needs `signoff`, the sign-off tool installed on the project's machines, besides ngspice 45 with
d_cosim, Icarus Verilog, Yosys with read_slang, OpenSTA and the sky130A kit in `$PDK_ROOT`. Only a run
whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the
pending list.

Two commands do all the set-up on a new machine:

| Command | What it does |
|---|---|
| `make converter` | installs the Python packages, builds the logic, runs the whole converter at typical, prints its figures and plots the output to doc/converter_tt.png |
| `make test` | installs the Python packages, builds the logic and runs the tests of the measurement code (pytest) |

`make signoff` runs every check, and `.ci/run` does what CI does: it builds everything, runs `make test`,
then `signoff run` on every configuration in signoff/.

The gm/ID, current-density, ft, gds, Vdsat, mismatch and inverter-delay tables in tables/ are generated by
`make tables` (tools/gmid_tables.py), and benches/converter_code.inc by `make code` (measure/stimulus.py).

## Simulation cost

CPU times of one run of each testbench at tt on this machine, with seven other simulations running:

| Testbench | CPU time | Note |
|---|---|---|
| converter | more than 95 min | stopped by its 100-minute limit before the end of the sine |
| linearity | about 34 min of calibration transient, then more than 19 min of DC sweeps | one mismatch sample at tt; the first 1024-code sweep had not finished |
| settle | about 8 min | about 100 s of it loads the kit's models |
| startup | about 16 s | |
| opamp | about 6 s | |
| reset | under 1 s | Icarus |

The CI wall time has not been measured yet: no clean-clone run of .ci/run has finished. Because the
converter and linearity runs cannot finish yet, their testbenches are limited to 40 and 30 minutes in
signoff/ebecal.toml, which keeps CI at roughly an hour on 8 cores instead of the 30 minutes aimed at.
