* Bipolar calibration DAC
.subckt ebecal_caldac outp outn bus_u bus_r cp0 cp1 cp2 cp3 cp4 cp5 cp6 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cal calb vgate vcas vdda vssa

* half-unit source
XM1 src vgate vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half a unit M1, 128 x LSB/4; its error is a gain error that the calibration cancels

* The legs on vcas are the source's cascode, so no separate M2 is needed and the
* legs keep the headroom a third device would take.

* bit 6, 64 steps
XL6_0 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 18 um2 at gm/ID 15 (tt) gives 1.3% share sigma, so mid-code DNL is 0.15 code rms
XL6_1 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_2 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_3 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_4 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_5 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_6 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_7 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_8 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_9 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_10 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_11 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_12 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_13 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_14 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_15 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_16 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_17 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_18 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_19 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_20 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_21 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_22 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_23 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_24 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_25 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_26 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_27 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_28 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_29 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_30 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_31 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_32 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_33 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_34 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_35 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_36 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_37 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_38 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_39 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_40 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_41 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_42 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_43 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_44 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_45 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_46 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_47 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_48 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_49 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_50 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_51 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_52 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_53 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_54 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_55 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_56 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_57 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_58 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_59 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_60 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_61 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_62 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL6_63 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XP6 p cp6 c6 vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 10 uA/um like the unit switch
XN6 n cn6 c6 vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as XP6

* bit 5, 32 steps
XL5_0 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 18 um2 at gm/ID 15 (tt) gives 1.3% share sigma, so mid-code DNL is 0.15 code rms
XL5_1 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_2 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_3 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_4 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_5 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_6 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_7 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_8 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_9 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_10 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_11 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_12 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_13 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_14 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_15 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_16 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_17 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_18 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_19 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_20 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_21 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_22 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_23 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_24 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_25 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_26 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_27 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_28 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_29 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_30 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL5_31 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XP5 p cp5 c5 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 10 uA/um like the unit switch
XN5 n cn5 c5 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as XP5

* bit 4, 16 steps
XL4_0 c4 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 18 um2 at gm/ID 15 (tt) gives 1.3% share sigma, so mid-code DNL is 0.15 code rms
XL4_1 c4 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL4_2 c4 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL4_3 c4 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL4_4 c4 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL4_5 c4 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL4_6 c4 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL4_7 c4 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL4_8 c4 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL4_9 c4 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL4_10 c4 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL4_11 c4 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL4_12 c4 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL4_13 c4 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL4_14 c4 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL4_15 c4 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XP4 p cp4 c4 vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 10 uA/um like the unit switch
XN4 n cn4 c4 vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as XP4

* bit 3, 8 steps
XL3_0 c3 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 18 um2 at gm/ID 15 (tt) gives 1.3% share sigma, so mid-code DNL is 0.15 code rms
XL3_1 c3 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL3_2 c3 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL3_3 c3 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL3_4 c3 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL3_5 c3 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL3_6 c3 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL3_7 c3 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XP3 p cp3 c3 vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ about 10 uA/um like the unit switch
XN3 n cn3 c3 vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ same as XP3

* bit 2, 4 steps
XL2_0 c2 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 18 um2 at gm/ID 15 (tt) gives 1.3% share sigma, so mid-code DNL is 0.15 code rms
XL2_1 c2 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL2_2 c2 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XL2_3 c2 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XP2 p cp2 c2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 10 uA/um like the unit switch
XN2 n cn2 c2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XP2

* bit 1, 2 steps
XL1_0 c1 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 18 um2 at gm/ID 15 (tt) gives 1.3% share sigma, so mid-code DNL is 0.15 code rms
XL1_1 c1 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg
XP1 p cp1 c1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 10 uA/um like the unit switch
XN1 n cn1 c1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XP1

* bit 0, 1 steps
XL0_0 c0 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 18 um2 at gm/ID 15 (tt) gives 1.3% share sigma, so mid-code DNL is 0.15 code rms
XP0 p cp0 c0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 10 uA/um like the unit switch
XN0 n cn0 c0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XP0

* dump step to the supply
XLD vdda vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg, completes 128 steps

* output and calibration routing
XOP outp calb p vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries up to 127 steps, 124 uA
XON outn calb n vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as XOP
XBU bus_u cal p vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as XOP
XBR bus_r cal n vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as XOP

* wiring estimates
CWP p vssa 20f
CWN n vssa 20f
CWS src vssa 20f
.ends ebecal_caldac
