Crossings
=========

The three CI corners (tt; ss at -40 C and 1.71 V with high passives; ff at 85 C and 1.89 V with low
passives) leave out the crossings that the specification's ranges allow. The crossings below are
defined in crossings/ebecal_crossings.toml, which includes the sign-off configuration, and
`make crossings` runs the short testbenches at each of them and the linearity testbench at the
headroom corner and with the two supplies apart. Every figure comes from the schematic of the
blocks with the extracted unit array, and names its run.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 8 12 12

   * - Crossing
     - Process
     - Temperature
     - vdda
     - vddd
     - Passives
   * - ss_cold_hv
     - ss
     - -40 C
     - 1.89 V
     - 1.89 V
     - high
   * - ff_hot_lv
     - ff
     - 85 C
     - 1.71 V
     - 1.71 V
     - low
   * - ss_hot_rhigh
     - ss
     - 85 C
     - 1.71 V
     - 1.71 V
     - high
   * - ss_hot_rlow
     - ss
     - 85 C
     - 1.71 V
     - 1.71 V
     - low
   * - ss_cold_rlow
     - ss
     - -40 C
     - 1.71 V
     - 1.71 V
     - low
   * - ff_hot_rhigh
     - ff
     - 85 C
     - 1.89 V
     - 1.89 V
     - high
   * - vdda_high
     - tt
     - 27 C
     - 1.89 V
     - 1.71 V
     - typical
   * - vddd_high
     - tt
     - 27 C
     - 1.71 V
     - 1.89 V
     - typical

Every run below used the circuits of commit 464fefe (the drawn array's merge), on nominal devices
unless a sample is named, through `signoff sim crossings/ebecal_crossings.toml BENCH --corner C`
(the commands of `make crossings`).

Short testbenches
-----------------

The opamp, startup, comparator and settle testbenches ran once at each crossing. The carry
testbench's row sets the temperature and supply itself, so it ran at the temperature and supply
ends of each crossing's process and passives, and the table gives the run at the crossing's own
temperature and vdda (vdda_high and vddd_high, at 27 C, show the run at 85 C).

.. list-table::
   :header-rows: 1
   :widths: 14 10 9 9 9 9 10 10 10

   * - Crossing
     - carry gap (LSB)
     - loop gain (dB)
     - regulation (mV)
     - phase margin
     - start-up (us)
     - comparator step (mV) and delay (ns)
     - settle (ns)
     - glitch (pV s)
   * - ss_cold_hv
     - -0.027
     - 80.0
     - 0.52
     - 79.1
     - 1.66
     - 3.35, 0.47
     - 1.40
     - 2.43
   * - ff_hot_lv
     - -0.031
     - 71.8
     - 0.62
     - 68.3
     - 1.13
     - 2.67, 0.45
     - 1.29
     - 2.51
   * - ss_hot_rhigh
     - -0.068
     - 76.5
     - 0.62
     - 74.9
     - 1.90
     - 3.55, 0.63
     - 1.80
     - 3.47
   * - ss_hot_rlow
     - -0.040
     - 74.5
     - 0.59
     - 72.0
     - 1.08
     - 2.67, 0.62
     - 1.77
     - 2.83
   * - ss_cold_rlow
     - -0.023
     - 77.2
     - 0.60
     - 75.0
     - 1.07
     - 2.51, 0.62
     - 1.55
     - 2.05
   * - ff_hot_rhigh
     - -0.043
     - 74.2
     - 0.48
     - 72.2
     - 1.82
     - 3.56, 0.39
     - 1.42
     - 2.84
   * - vdda_high
     - -0.029
     - 77.4
     - 0.46
     - 73.1
     - 1.35
     - 3.03, 0.42
     - 1.23
     - 2.53
   * - vddd_high
     - -0.045
     - 76.7
     - 0.58
     - 72.4
     - 1.46
     - 3.03, 0.51
     - 1.40
     - 2.51

The limits are those of the CI rows: carry gap within 0.1 LSB, loop gain at least 60 dB, regulation
error within 1 mV, phase margin at least 50 degrees, start-up within 5 us, settle within 3 ns, and the
glitch stretch goal of 3 pV s. Every comparator run resolved its decisions one code apart, and its
buses stayed at 1.01 V or more. The splitter's gate line (vsplit) settled within 1% in 2.3 to 2.9 us
after the ramp, inside the 5 us that reset must wait.

One figure misses: the midcode glitch area at ss_hot_rhigh is 3.47 pV s against the stretch goal of
3 pV s, which gates nothing. It is listed in signoff/pending. With the source return of the array
redrawn (commit 6ebaeff), the settle testbench at ss_hot_rhigh gave 1.75 ns and 3.35 pV s (signoff sim
of crossings/ebecal_crossings.toml, array extracted with capacitance only). No other figure of this note
was run again on the redrawn array.

Linearity at the headroom corner and with the supplies apart
------------------------------------------------------------

The linearity testbench calibrated each locked mismatch sample on transistors and swept its current
cells at DC, at ss, 85 C and 1.71 V with high and with low passives, and with vdda at 1.89 V and
vddd at 1.71 V.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 12

   * - Crossing, sample
     - INL before (LSB)
     - INL after (LSB)
     - DNL after (LSB)
     - trim error (codes)
     - mean unit error (LSB)
     - table distance (codes)
     - calibration iterations
   * - ss_hot_rhigh 1
     - 1.743
     - 0.181
     - 0.215
     - 0.325
     - -0.200
     - 6.5
     - 227,103
   * - ss_hot_rhigh 2
     - 2.749
     - 0.317
     - 0.188
     - 0.368
     - 0.667
     - 23.5
     - 92,158
   * - ss_hot_rhigh 3
     - 2.969
     - 0.593
     - 0.272
     - 0.484
     - 0.183
     - 9.5
     - 138,898
   * - ss_hot_rlow 1
     - 1.772
     - 0.419
     - 0.145
     - 0.290
     - -0.267
     - 8.5
     - 230,789
   * - ss_hot_rlow 2
     - 2.788
     - 0.388
     - 0.183
     - 0.423
     - 0.650
     - 23.5
     - 92,205
   * - ss_hot_rlow 3
     - 3.019
     - 0.431
     - 0.234
     - 0.421
     - 0.150
     - 10.5
     - 162,533
   * - vdda_high 1
     - 2.050
     - 0.397
     - 0.141
     - 0.325
     - -0.383
     - 11.5
     - 289,783
   * - vdda_high 2
     - 3.179
     - 0.432
     - 0.207
     - 0.423
     - 0.650
     - 23.5
     - 97,728

Every run calibrated in 228.76 cycles without cal_error, the DC sweeps fell back to gmin stepping
nowhere, and the same-draw check read 3.3 to 6.9 ppm. Every figure meets its row (INL 1.0 LSB,
DNL 0.5 LSB, trim error 1 code). Before the repairs of the reference stack, the locked samples at
ss_hot_rhigh gave DNL after calibration of 0.395, 0.523 and 0.443 LSB on the schematic array; those
draws are not comparable one for one with the extracted array's, whose fingers each draw their own
mismatch.

The headroom runs used the configuration of commit 659135e and the supply runs that of commit
d60bfab, with the same circuits. The smaller drivers and kit buffers merged after them do not touch
the current cells, the bias loop or the comparator, and these runs were not repeated with them.

The calibration of sample 1 costs 2.5 to 3 times the Newton iterations of sample 2 at every
crossing. A run of the power-up alone showed the extra iterations between 2.5 and 3.5 us, while the
bias loop settles after the supply ramp: with the extracted array sample 1 took 15,536 iterations
to 3.5 us, against 1,169 with the schematic array; with abstol at 1e-10 and vntol at 1e-5 it took
2,590.
