Ebecal datasheet
================

Ebecal is a self-calibrating 10-bit, 250 MS/s current-steering transmit DAC on SKY130, for the baseband of
wired and wireless transceivers. It drives 4 mA full scale into 50 Ω to the analog supply on each of two
outputs. Its 15 unary MSB units are small (2% current sigma) and are trimmed at every power-up against a
reference by a 7-bit, quarter-LSB calibration DAC, which holds endpoint INL within one LSB. The six binary
LSBs are split from the reference itself, so the MSB steps and the LSB segment share one scale.

Every figure in this datasheet names the run that made it and whether it comes from the real-number model,
from the schematic or from the extracted layout. The unit array is drawn and extracted. Every other analog
block is a schematic with estimated wire loads, and the logic is RTL or, for its timing, the routed block.
Unless a line names another run, the figures come from the clean-clone CI run of commit 6ebaeff, and
the whole-core figures simulate the array extracted with capacitance only.

Block diagram
-------------

.. code-block:: text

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

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - vdda, vssa
     - supply
     - analog supply and ground
   * - vddd, vssd
     - supply
     - logic supply and ground
   * - outp, outn
     - output
     - current outputs, each into 50 Ω to vdda; 4.000 mA full scale on outp at code 1023
   * - iref
     - input
     - reference current, 50 µA drawn out of the pin
   * - code[9:0]
     - input
     - straight binary sample, taken on the rising edge of clk_dac
   * - clk_dac
     - input
     - update clock; the output changes on its falling edge, 1.5 periods after the code is taken
   * - clk_cal
     - input
     - 20 MHz calibration clock
   * - rst_n
     - input
     - active-low reset; calibration starts when it is released
   * - cal_done
     - output
     - high once the calibration table is valid
   * - cal_error
     - output
     - high if a table entry was clamped to the calibration DAC's range

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Note
   * - vdda, vddd
     - 1.71 to 1.89 V
     - each supply anywhere in the range, independently of the other
   * - Junction temperature
     - −40 to 85 °C
     - calibrate again after a change of more than 50 °C (see Limits on use)
   * - iref
     - 50 µA
     - drawn out of the pin
   * - Output load
     - 50 Ω to vdda and up to 1 pF, each output
     - the next stage's input and its wiring
   * - clk_dac
     - 250 MHz
     - may be stopped during calibration; see Limits on use for the lowest frequency in conversion
   * - clk_cal
     - 20 MHz
     - runs during calibration; it may keep running afterwards

Power-up and reset
------------------

Hold rst_n low for at least 5 µs after vdda and vddd have both reached 1.71 V, so that the bias generator
has settled before the first unit is measured. The gate line of the current sources settles within 1% in
1.07 to 1.83 µs after the supply ramp (startup testbench). clk_cal must run while rst_n is released.

When rst_n is released, the converter calibrates itself and raises cal_done 228 clk_cal cycles later
(11.4 µs at 20 MHz, against the specification's 256 cycles). Until cal_done is high the outputs carry no
samples. Whenever rst_n is asserted, cal_done falls at once, the table returns to its mid code, and a new
calibration starts on the release.

In conversion, code is taken on the rising edge of clk_dac and the outputs change on the falling edge 1.5
periods later. cal_done passes two registers into the clk_dac domain before the table is applied, so the
first two samples after cal_done rises take the mid code.

Calibration
-----------

After reset the controller measures each MSB unit against the reference, in the switching order. The unit
is diverted to bus_u, the reference's compared share (64 LSB) to bus_r, and the calibration DAC adds
P(k) to bus_u and N(k) to bus_r, with P − N = (2k − 127)·LSB/4. A 7-bit SAR finds the code k just below
the balance, once directly and once with the comparator's loads and inputs swapped. The unit's centred
error is d = 126 − (k₀ + k₁) in LSB/4, in which the comparator's offset and the load mismatch cancel to
first order. The table entry for thermometer code m is

   K_m = 64 + ⌊D₁₅/2⌋ − D_m, clamped to 0..127,

where D_m sums d over the first m units in the switching order. The datapath reads K_m on every sample and
steers the calibration DAC's cells between outp and outn, so every MSB step is trimmed to the reference.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Phase
     - clk_cal cycles
     - Note
   * - reset synchroniser and start
     - 2
     -
   * - 15 units × 2 orientations × 7 trials
     - 210
     - a trial a cycle; the comparator decides 25 ns after the code is set
   * - table writing
     - 16
     - one entry a cycle
   * - in all
     - 228
     - 11.4 µs at 20 MHz

The specification describes a table of the cumulative MSB error less its endpoint line. Ebecal builds the
table above instead, which makes every MSB step equal to the reference rather than to the mean MSB unit,
because the mean unit differs from 64 LSB by 0.33 LSB rms and that difference would land on all 15 major
carries. Endpoint INL is still the figure that is measured and specified. The model builds both tables from
the same unit errors (Calibration tables, below).

Characteristics
---------------

The figures below come from the clean-clone CI run of commit 6ebaeff (``signoff run`` of
signoff/ebecal.toml and signoff/ebecal_array.toml). Analog figures come from the schematic blocks with the
unit array extracted with capacitance only, except settle_array and array_rail, which simulate the array
alone extracted with its wire resistance too. They are given at the three corners: tt (1.80 V, 27 °C),
ss_cold (ss, 1.71 V, −40 °C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 °C, resistors and
capacitors low). Rows with mismatch
give the worst of three fixed samples. The sfdr rows come from the model.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Testbench
   * - function_typical, function: worst sampled error of a full-scale 10 MHz sine after calibration
     - ≤ 1 LSB
     - 0.106
     - 0.100
     - 0.111
     - converter
   * - full scale (printed)
     - 4 mA
     - 3.992 mA
     - 3.991 mA
     - 3.993 mA
     - converter
   * - cal_cycles: clk_cal cycles from release to cal_done
     - ≤ 256
     - 228.8
     - 228.8
     - 228.8
     - converter
   * - power at 250 MS/s (ngspice supplies and OpenSTA for the logic)
     - ≤ 25 mW
     - 14.21 mW
     - 13.45 mW (printed)
     - 15.09 mW (printed)
     - converter
   * - inl_after: peak endpoint INL after calibration, 1024-code DC sweep
     - ≤ 1.0 LSB
     - 0.360
     - 0.399
     - 0.415
     - linearity
   * - inl_before (stretch, printed beside it)
     -
     - 3.433
     - 3.852
     - 3.312
     - linearity
   * - dnl_after
     - ≤ 0.5 LSB
     - 0.223
     - 0.256
     - 0.243
     - linearity
   * - trim_codes: averaged trim code against the exhaustive DC searches
     - ≤ 1 code
     - 0.428
     - 0.452
     - 0.483
     - linearity
   * - model_agreement: peak INL after calibration, model against transistors
     - ≤ 0.2 LSB
     - 0.154
     - 0.129
     - 0.019
     - linearity
   * - sfdr: coherent 9.949 MHz full-scale tone at 250 MS/s, 4096 samples, after calibration
     - ≥ 60 dBc
     - 62.94 dBc
     - 68.45 dBc
     - 61.69 dBc
     - model
   * - sfdr_goal (stretch)
     - ≥ 66 dBc
     - missed on samples 1 and 3 (62.94, 64.32)
     - met (68.45 at worst)
     - missed on all three (61.69 to 64.39)
     - model
   * - settle: full-scale step to 0.5 LSB
     - ≤ 3 ns
     - 1.26 ns
     - 1.53 ns
     - 1.14 ns
     - settle
   * - glitch (stretch): midcode glitch area
     - ≤ 3 pV·s
     - 2.43
     - 2.38
     - 2.41
     - settle
   * - settle_array: the drawn array alone with its drivers and bias, with its wire resistance
     - ≤ 3 ns
     - 1.598 ns
     - 1.947 ns
     - 1.382 ns
     - array_step
   * - array_rail: largest difference between two units' currents from the drawn wiring, nominal devices
     - ≤ 0.25 LSB
     - 0.065
     - 0.065
     - 0.063
     - array_rail
   * - phase_margin of the bias loop with the gate-line load
     - ≥ 50°
     - 72.7°
     - 78.8°
     - 68.4°
     - opamp
   * - loop_gain at −40 and 85 °C and 1.71 and 1.89 V
     - ≥ 60 dB
     - 74.7 to 79.1
     - 76.5 to 80.0
     - 71.8 to 77.8
     - opamp
   * - regulation error (sense − iref) at the same ends
     - ±1 mV
     - 0.45 to 0.60
     - 0.49 to 0.65
     - 0.38 to 0.62
     - opamp
   * - carry_gap: reference's compared share, calibration less conversion, at the same ends
     - ±0.1 LSB
     - −0.045 to −0.024
     - −0.068 to −0.027
     - −0.031 to −0.020
     - carry
   * - carry_share: the compared share in conversion, at the same ends
     - 240 to 260 µA
     - 249.0 to 249.3
     - 249.1 to 249.3
     - 249.0 to 249.2
     - carry
   * - startup: vgate within 1% of its final value after the supply ramp
     - ≤ 5 µs
     - 1.40 µs
     - 1.83 µs
     - 1.07 µs
     - startup
   * - logic_bench: failed checks of the logic around the model (RTL)
     - 0
     - 0 of 8,543
     -
     -
     - logic
   * - logic_reset: unknown outputs after reset (RTL)
     - 0
     - 0
     -
     -
     - reset
   * - logic_routed, logic_setup, logic_hold: routed block, slow and fast Liberty, 5% derate
     - 0; ≥ 0; ≥ 0
     - 0; 0.102 ns; 0.100 ns
     -
     -
     - flow

The array's own configuration passed KLayout's and Magic's DRC (no violation), LVS (95 devices and 52
ports) and extraction with resistance (1,503 fF and 12,431 resistors of wiring), and its area is
16,215 µm².

Model and transistors
---------------------

The model (model/ebecal_model.sv) is a real-number SystemVerilog model around the project's own RTL, so it
calibrates itself as the circuit does. Its parameters come from block simulations of the same corner and
mismatch sample (schematic blocks with the extracted array): every unit, leg and calibration DAC cell's
current on the outputs and on the buses, the comparator's DC offset and the dynamic part of its decision
threshold, and the settling of each class of cell from a step transient of the drivers and the array. The
linearity testbench runs the same model on the same draw, so the two INL figures after calibration below
compare the model with the transistors sample by sample (model_agreement, at most 0.2 LSB).

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - INL before, transistors
     - INL before, model
     - INL after, transistors
     - INL after, model (same draw)
     - difference
     - DNL after, transistors
     - DNL after, model
     - SFDR (dBc), model
     - largest spur (MHz)
   * - tt 1
     - 2.033
     - 2.034
     - 0.229
     - 0.383
     - 0.154
     - 0.171
     - 0.118
     - 62.94
     - 19.9
   * - tt 2
     - 3.159
     - 3.160
     - 0.334
     - 0.339
     - 0.005
     - 0.172
     - 0.166
     - 69.90
     - 19.9
   * - tt 3
     - 3.433
     - 3.433
     - 0.360
     - 0.356
     - 0.004
     - 0.223
     - 0.228
     - 64.32
     - 19.9
   * - ss_cold 1
     - 2.292
     - 2.294
     - 0.384
     - 0.256
     - 0.129
     - 0.166
     - 0.154
     - 70.43
     - 69.6
   * - ss_cold 2
     - 3.546
     - 3.546
     - 0.328
     - 0.330
     - 0.002
     - 0.203
     - 0.151
     - 68.45
     - 19.9
   * - ss_cold 3
     - 3.852
     - 3.849
     - 0.399
     - 0.374
     - 0.025
     - 0.256
     - 0.191
     - 70.24
     - 29.8
   * - ff_hot 1
     - 1.956
     - 1.957
     - 0.368
     - 0.372
     - 0.003
     - 0.143
     - 0.149
     - 61.69
     - 19.9
   * - ff_hot 2
     - 3.040
     - 3.041
     - 0.330
     - 0.330
     - 0.000
     - 0.201
     - 0.200
     - 63.21
     - 19.9
   * - ff_hot 3
     - 3.312
     - 3.310
     - 0.415
     - 0.434
     - 0.019
     - 0.243
     - 0.236
     - 64.39
     - 39.8

INL and DNL are endpoint figures in LSB of each sweep's own full scale. The model's SFDR comes from the
mean of outp − outn over each clk_dac period of the tone, so settling and glitch are included. Its
largest spur is the second harmonic at 19.9 MHz on six of the nine samples, which the model takes from
the different settling of cells that switch on and off. The sfdr row (60 dBc) is met on every sample, and
the sfdr_goal stretch row (66 dBc) is missed on five of the nine.

Where the model departs from the transistors: it sees the bus currents at their DC levels when the
comparator decides, and it carries settling as an area per class of cell rather than each cell's own
waveform. A unit whose crossing lies close to a whole code can still be trimmed one LSB/4 apart: one to
three of the 15 units on tt samples 1 and 3, the three ss_cold samples and ff_hot sample 3, and none on
the other three.

Calibration tables
------------------

Ebecal trims every MSB unit to the reference. The specification describes a table of the
cumulative MSB error less its endpoint line, which makes each MSB step equal to the mean unit instead.
The model builds both tables from the same stored unit errors and sweeps the converter with each:

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - INL after, built table
     - DNL after, built table
     - INL after, specification's table
     - DNL after, specification's table
     - largest entry distance from 63.5 (codes)
   * - tt 1
     - 0.383
     - 0.118
     - 0.712
     - 0.596
     - 11.5
   * - tt 2
     - 0.339
     - 0.166
     - 0.581
     - 0.823
     - 23.5
   * - tt 3
     - 0.356
     - 0.228
     - 0.536
     - 0.478
     - 14.5
   * - ss_cold 1
     - 0.256
     - 0.154
     - 0.607
     - 0.570
     - 12.5
   * - ss_cold 2
     - 0.330
     - 0.151
     - 0.749
     - 0.823
     - 26.5
   * - ss_cold 3
     - 0.374
     - 0.191
     - 0.570
     - 0.325
     - 14.5
   * - ff_hot 1
     - 0.372
     - 0.149
     - 0.683
     - 0.620
     - 11.5
   * - ff_hot 2
     - 0.330
     - 0.200
     - 0.751
     - 0.825
     - 23.5
   * - ff_hot 3
     - 0.434
     - 0.236
     - 0.512
     - 0.411
     - 12.5

With the specification's table DNL after calibration reaches 0.82 LSB, over the 0.5 LSB limit, because
the mean unit's distance from 64 LSB lands on every major carry. With the built table, INL and DNL stay
within 0.44 and 0.24 LSB in the model.

Crossings
---------

Outside CI, the short testbenches and the linearity testbench were run at the crossings of the
specification's ranges that the three corners leave out: slow and cold at the high supply, fast and hot at
the low supply, slow and hot at the low supply with high and with low passives, slow and cold with low
passives, fast and hot with high passives, and the two supplies 0.18 V apart in both directions
(schematic blocks with the extracted array, commit 464fefe and later, before the model and the logic's
timing change, which leave the analog blocks alone, and before the array's source return was redrawn).
On the redrawn array (commit 6ebaeff) only the settle testbench at ss, 85 °C, 1.71 V with high passives
was run again: 1.75 ns and 3.35 pV·s.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Worst of the eight crossings
     - Limit
   * - carry gap (carry testbench)
     - −0.068 LSB at ss, 85 °C, 1.71 V, high passives
     - ±0.1 LSB
   * - bias loop gain, regulation error (opamp)
     - 71.8 dB; 0.62 mV
     - ≥ 60 dB; ±1 mV
   * - phase margin (opamp)
     - 68.3°
     - ≥ 50°
   * - start-up (startup)
     - 1.90 µs
     - ≤ 5 µs
   * - settling of a full-scale step (settle)
     - 1.80 ns
     - ≤ 3 ns
   * - midcode glitch area (settle)
     - 3.47 pV·s at ss, 85 °C, 1.71 V, high passives
     - stretch goal 3 pV·s, missed
   * - INL, DNL after calibration (linearity, three samples each), slow and hot at 1.71 V
     - 0.593, 0.272 LSB (high passives); 0.431, 0.234 LSB (low passives)
     - ≤ 1.0, 0.5 LSB
   * - INL, DNL after calibration, vdda 1.89 V with vddd 1.71 V (two samples)
     - 0.432, 0.207 LSB
     - ≤ 1.0, 0.5 LSB

The comparator resolved one code at every crossing. Every figure, with its run, is in the crossings note
of the project (doc/crossings.rst).

Limits on use
-------------

**Lowest clk_dac frequency.** The drivers' retiming latches have no keepers, so a driver loses a state that
its input has left once clk_dac stays at one level for too long. The hold testbench (benches/hold.sp) stops
clk_dac low or high with each driver holding a one or a zero against its input (schematic, commit
7493bb2, `signoff sim signoff/ebecal.toml hold`):

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Conditions
     - Shortest hold
     - Case
   * - tt, 27 °C, and ss, −40 °C, both supplies at their corner
     - over 60 µs
     - none lost within the 60 µs stop
   * - tt, 85 °C, vdda and vddd 1.71 V
     - 4.3 µs
     - stopped high, holding a one
   * - ff, 85 °C, vdda and vddd 1.89 V
     - 0.77 µs
     - stopped high, holding a one
   * - ff, 85 °C, vdda and vddd 1.71 V
     - 0.89 µs
     - stopped high, holding a one
   * - tt, 85 °C, vdda 1.71 V, vddd 1.89 V
     - 0.14 µs
     - stopped low, holding a zero
   * - ff, 85 °C, vdda 1.71 V, vddd 1.89 V
     - 34 ns
     - stopped low, holding a zero

With vddd above vdda, the data input of a driver rises above the gate of its closed master pass gate's
PMOS device, which then leaks. In conversion, clk_dac must therefore not stay low or high for more than
20 ns, which makes its lowest frequency 25 MHz at a 50% duty cycle. clk_dac may be stopped during
calibration, when the drivers pass their inputs straight through.

**Temperature change.** The table holds the unit errors at the temperature of the last calibration. Over
the full 125 °C the DNL after calibration reached 0.505 LSB (``make drift``, tt samples 1 and 2, schematic
blocks with the extracted array, commit e676ade). Assert rst_n, and so calibrate again, once the die
temperature has moved by more than 50 °C since the last calibration, which keeps DNL within about 0.4 LSB
and INL within about 0.75 LSB.

**vssa connection.** The array's figures take vssa at one point, the centre of the met4 plane's
bottom edge, where the pin is labelled. Join the plane to the supply there or along that edge; a feed at
one end of the array lengthens the return of the far stacks, which no testbench has simulated.

**cal_error.** cal_error is raised when a table entry had to be clamped to 0 or 127, because the sum of the
unit errors overran the calibration DAC's range (±15.9 LSB single-ended). The converter still converts, but
the clamped thermometer codes are corrected only in part, so INL is not guaranteed. In the CI runs no sample
raised cal_error, and the largest distance of an entry from the mid-range 63.5 was 25.5 codes (ss_cold sample 2), against the 63.5 that the range allows.
Treat a die that raises cal_error as outside its linearity figures.

Plots
-----

.. figure:: linearity_worst.png

   Endpoint INL and DNL before and after calibration of the sample with the largest INL after calibration,
   from the DC sweeps of the linearity testbench (schematic blocks with the array extracted with
   capacitance only, CI run of commit 6ebaeff).

.. figure:: model_spectrum.png

   Output spectrum of the real-number model for the sample with the lowest SFDR, 4096 samples of a
   9.949 MHz full-scale tone at 250 MS/s (model, with parameters from block simulations of the schematic
   blocks and the array extracted with capacitance only, CI run of commit 6ebaeff).

.. figure:: step_extracted.png

   Full-scale step at the corner with the slowest settling, outn − outp across the loads and its distance
   from the final level (array extracted with capacitance only, schematic drivers, settle testbench, CI
   run of commit 6ebaeff).

.. figure:: ebecal_array.png

   The drawn unit array, 326.8 by 49.6 µm (16,215 µm²), with its stack map: the nine reference stacks
   spread about the centre and the units in mirrored pairs of the switching order (layout; the met3 band
   and tracks are shown, the met4 plane over the whole array is not).

Layout
------

The unit array is one row of 27 stacks (the 15 units, the nine reference stacks and three dummies) between
rows of dummy sources and four p-tap rows, 326.8 by 49.6 µm. It passes KLayout's and Magic's DRC and LVS
against the schematic. Its own configuration extracts it with wire resistance, and on that netlist the
settling row holds (1.382 to 1.947 ns, array_step testbench) and the units differ by at most 0.065 LSB
with nominal devices (array_rail testbench, each unit alone on outp, biased by the bias generator).

Every source drops through its own via stack onto a met3 band under the source row, and via3 at every
column tie the band to a met4 plane over the whole array. The plane's bottom edge is the vssa pin. The
tap rows join the plane at the pin only, so they carry none of the return current. The table gives each
wire that carries DC current against the kit's average-current limits at 90 °C.

.. list-table::
   :header-rows: 1
   :widths: 24 30 14 18 14

   * - Wire
     - Drawn as
     - Current
     - Density or current a cut (limit)
     - Drop
   * - vssa, per stack
     - 10 via1, a met2 pad, 19 via2, 19 via3
     - 250 µA
     - 25 µA a via1 (290 µA), 13 µA a via2 or via3 (480 µA)
     - 0.16 mV
   * - vssa, along the array
     - met3 band 18.4 µm tall and met4 plane 49.6 µm tall, in parallel
     - 3.0 mA each side of the pin
     - at most 0.16 and 0.06 mA/µm (6.8 mA/µm)
     - source contacts 0.11 to 0.20 mV above the pin
   * - outp, outn
     - met3, 2 µm; each switch drain through one via1 and one via2
     - up to 3.75 mA
     - 1.9 mA/µm (6.8); 125 µA a cut (290 and 480 µA)
     - 14 mV to the far unit
   * - nref
     - met3, 2.5 µm; each cascode drain through one via1 and one via2
     - 2.25 mA
     - 0.9 mA/µm (6.8); 63 µA a cut
     - 7 mV to the far stack
   * - unit source to cascode, cascode to switches
     - met1 0.29 and 0.3 µm; two via1 at each end of the riser; the cascode's source strips on 0.5 µm
       of met2
     - 250 µA
     - 0.86 mA/µm (2.8 mA/µm); 190 µA in the cascode's middle via1, 125 µA at the riser (290 µA)
     -

The source contacts' rise comes from the array_rail testbench at tt (layout extracted with resistance). The other drops
are worked from the kit's sheet resistance with every unit on one output. The extraction also places
12 Ω of source diffusion between each source's terminal and its contacts, a further 2.9 mV that is the
same in every stack. With it the 15 units give 3.642 mA at tt against 3.747 mA on the capacitance-only
netlist (array_step, ``signoff sim`` at tt), 2.8% less. The bias generator's replica is a schematic
without that resistance, and the whole-core testbenches simulate the array with capacitance only, so the
full-scale figures in Characteristics do not carry it.

The logic is placed and routed by the kit's stock OpenROAD flow for sky130hd (no routing violation, worst setup slack 0.102 ns and hold slack 0.100 ns at the slow and fast Liberty corners with a 5% derate, 1,936 cells in 212.5 by 209.4 µm).
