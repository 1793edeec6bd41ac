* Bias loop op-amp
.subckt ebecal_opamp inp inn out nbias vdda vssa

* input pair and tail
XM1 out1 inp tail vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 22 at 1.9 uA keeps the tail saturated with inputs near 1.0 V at ss_cold; 8 um2 gives 2 mV pair sigma (mismatch.csv), 0.3% of the sense drop
XM2 mir inn tail vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XM1
XM5 tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4 x the bias diode, 4 uA

* mirror load
XM3 mir mir vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.5 has a lower threshold than longer pfets (gmid_pfet_01v8.csv), so XM1 keeps 0.17 V across it at ss_cold
XM4 out1 mir vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM3

* second stage
XM6 out out1 vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 40 x XM4, so out1 sits near the mirror voltage; gm 1.1 mS puts the output pole near 30 MHz with the gate line
XM7 out nbias vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 x the tail, about 85 uA

* Miller compensation
XRZ out1 zero vssa sky130_fd_pr__res_high_po w=0.69 l=9.345 $ 4.9 kohm, well above 1/gm of XM6, so the zero lands near the output pole
XCC zero out sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF, crossover near 17 MHz with about 80 deg margin at every corner
.ends ebecal_opamp
