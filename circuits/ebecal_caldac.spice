* Bipolar calibration DAC
.subckt ebecal_caldac outp outn bus_u bus_r cp0 cp1 cp2 cp3 cp4 cp5 cp6 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cal calb vgate vcas vdda vssa

* half-unit source
XM1 src vgate vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half a unit M1, 128 x LSB/4; its error is a gain error that the calibration cancels

* The legs on vcas are the source's cascode, so no separate M2 is needed and the
* legs keep the headroom a third device would take.

* Every bit repeats the unit leg (w=3 l=6) with m set to its count, so the ratios hold at every
* corner and each bit stays in the unit leg's model bin. mult equals m, because the kit scales the
* one mismatch draw of a device by 1/sqrt(mult).

* bit 6, 64 steps
XL6 c6 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=64 mult=64 $ 64 unit legs, 0.16% share sigma
XP6 p cp6 c6 vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 10 uA/um like the unit switch
XN6 n cn6 c6 vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as XP6

* bit 5, 32 steps
XL5 c5 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=32 mult=32 $ 32 unit legs, 0.23% share sigma
XP5 p cp5 c5 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 10 uA/um like the unit switch
XN5 n cn5 c5 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as XP5

* bit 4, 16 steps
XL4 c4 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16 $ 16 unit legs, 0.33% share sigma
XP4 p cp4 c4 vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 10 uA/um like the unit switch
XN4 n cn4 c4 vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as XP4

* bit 3, 8 steps
XL3 c3 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8 mult=8 $ 8 unit legs, 0.46% share sigma
XP3 p cp3 c3 vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ about 10 uA/um like the unit switch
XN3 n cn3 c3 vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ same as XP3

* bit 2, 4 steps
XL2 c2 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4 $ 4 unit legs, 0.65% share sigma
XP2 p cp2 c2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 10 uA/um like the unit switch
XN2 n cn2 c2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XP2

* bit 1, 2 steps
XL1 c1 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 $ 2 unit legs, 0.92% share sigma
XP1 p cp1 c1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 10 uA/um like the unit switch
XN1 n cn1 c1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XP1

* bit 0, 1 step
XL0 c0 vcas src vssa sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit leg, 18 um2 at gm/ID 15 (tt) gives 1.3% share sigma, so mid-code DNL is 0.15 code rms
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
