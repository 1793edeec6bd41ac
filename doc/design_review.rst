Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification and
working concrete cases through it. Each finding below names the case that fails, how bad it is,
what was changed, and the testbench row or run that covers it. A second review of the plan added
cases 8 to 11.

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
     - The centred error d = 126 - s is used. The exhaustive DC searches interpolate each
       orientation's crossing, so they expose such a bias rather than repeat it. A finer calibration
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
