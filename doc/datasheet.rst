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
@@RUN@@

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
@@STARTUP@@ after the supply ramp (startup testbench). clk_cal must run while rst_n is released.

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

@@CHARACTERISTICS@@

Model and transistors
---------------------

@@MODEL@@

Calibration tables
------------------

@@TABLES@@

Crossings
---------

Outside CI, the short testbenches and the linearity testbench were run at the crossings of the
specification's ranges that the three corners leave out: slow and cold at the high supply, fast and hot at
the low supply, slow and hot at the low supply with high and with low passives, slow and cold with low
passives, fast and hot with high passives, and the two supplies 0.18 V apart in both directions
(schematic blocks with the extracted array, commit 464fefe and later, before the model and the logic's
timing change, which leave the analog blocks alone).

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
@@HOLDCOMMIT@@, `signoff sim signoff/ebecal.toml hold`):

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

**cal_error.** cal_error is raised when a table entry had to be clamped to 0 or 127, because the sum of the
unit errors overran the calibration DAC's range (±15.9 LSB single-ended). The converter still converts, but
the clamped thermometer codes are corrected only in part, so INL is not guaranteed. In the CI runs no sample
raised cal_error, and the largest distance of an entry from 63.5 was @@TABLEDISTANCE@@ codes against 63.5.
Treat a die that raises cal_error as outside its linearity figures.

Plots
-----

.. figure:: linearity_worst.png

   Endpoint INL and DNL before and after calibration of the sample with the largest INL after calibration,
   from the DC sweeps of the linearity testbench (schematic blocks with the extracted array, @@PLOTRUN@@).

.. figure:: model_spectrum.png

   Output spectrum of the real-number model for the sample with the lowest SFDR, 4096 samples of a
   9.949 MHz full-scale tone at 250 MS/s (model, with parameters from block simulations of the schematic
   blocks and the extracted array, @@PLOTRUN@@).

.. figure:: step_extracted.png

   Full-scale step at the corner with the slowest settling, outn − outp across the loads and its distance
   from the final level (extracted array with schematic drivers, settle testbench, @@PLOTRUN@@).

.. figure:: ebecal_array.png

   The drawn unit array, 326.8 by 49.6 µm (16,215 µm²), with its stack map: the nine reference stacks
   spread about the centre and the units in mirrored pairs of the switching order (layout).

Layout
------

The unit array is one row of 27 stacks (the 15 units, the nine reference stacks and three dummies) between
rows of dummy sources and four p-tap rows, 326.8 by 49.6 µm. It passes KLayout's and Magic's DRC, LVS
against the schematic, and extraction, and the settling row holds on the extracted array alone
(@@ARRAY@@). The logic is placed and routed by the kit's stock OpenROAD flow for sky130hd (@@FLOW@@).
