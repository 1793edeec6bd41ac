* Bias loop op-amp
.subckt ebecal_opamp inp inn out nbias vdda vssa

* input pair and tail
XM1 out1 inp tail vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 22 at 1.9 uA keeps the tail saturated with inputs near 1.0 V at ss_cold; 8 um2 gives 2 mV pair sigma (mismatch.csv), 0.3% of the sense drop
XM2 mir inn tail vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XM1
XM5 tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4 x the bias diode, 4 uA

* mirror load
XM3 mir mir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low threshold, so out1 sits 0.45 V or more above the tail where the inputs ride high (ss, -40 C, 1.71 V, low resistors); l=0.75 for 72 dB or more of loop gain
XM4 out1 mir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XM3

* second stage
XM6 out out1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=120 l=0.75 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ the mirror's length and density (40 x XM4), so out1 sits at the mirror voltage and the regulation error stays under 0.7 mV
XM7 out nbias vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 x the tail, about 85 uA

* Miller compensation
XRZ out1 zero vssa sky130_fd_pr__res_high_po w=0.69 l=9.345 $ 4.9 kohm, well above 1/gm of XM6, so the zero lands near the output pole
XCC zero out sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF, crossover near 10 to 23 MHz with 68 deg margin or more at every corner and crossing
.ends ebecal_opamp
