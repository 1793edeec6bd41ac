* Binary splitter on the reference
.subckt ebecal_lsbs outp outn bus_r nref vsplit lp0 lp1 lp2 lp3 lp4 lp5 ln0 ln1 ln2 ln3 ln4 ln5 dp dn lc vdda vssa

* Every leg repeats the unit leg (w=5 l=4) with m set to its count, so the ratios hold at every
* corner and each leg stays in the unit leg's model bin. mult equals m, because the kit scales the
* one mismatch draw of a device by 1/sqrt(mult).

* The leg switches are low-threshold devices. With the standard device the switch sources sat
* 0.80 V up at ss, 85 C and 1.71 V, which left the reference's stack no saturation margin, and
* the compared share fell 0.28 LSB short between conversion and calibration. The low-threshold
* switch lifts the leg drains by about 90 mV.

* leg 5, 32 LSB
XL5 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=32 mult=32 $ 32 unit legs, 0.16% share sigma
XP5 outp lp5 d5 vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=32 mult=32 $ one switch finger per LSB, so every leg drain sits at the same voltage; mult scales the one mismatch draw to the finger count
XN5 outn ln5 d5 vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=32 mult=32 $ same as XP5
XC5 bus_r lc d5 vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=32 mult=32 $ same as XP5

* leg 4, 16 LSB
XL4 d4 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 mult=16 $ 16 unit legs, 0.23% share sigma
XP4 outp lp4 d4 vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=16 mult=16 $ one switch finger per LSB, so every leg drain sits at the same voltage; mult scales the one mismatch draw to the finger count
XN4 outn ln4 d4 vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=16 mult=16 $ same as XP4
XC4 bus_r lc d4 vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=16 mult=16 $ same as XP4

* leg 3, 8 LSB
XL3 d3 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8 $ 8 unit legs, 0.33% share sigma
XP3 outp lp3 d3 vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=8 mult=8 $ one switch finger per LSB, so every leg drain sits at the same voltage; mult scales the one mismatch draw to the finger count
XN3 outn ln3 d3 vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=8 mult=8 $ same as XP3
XC3 bus_r lc d3 vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=8 mult=8 $ same as XP3

* leg 2, 4 LSB
XL2 d2 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ 4 unit legs, 0.47% share sigma
XP2 outp lp2 d2 vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=4 mult=4 $ one switch finger per LSB, so every leg drain sits at the same voltage; mult scales the one mismatch draw to the finger count
XN2 outn ln2 d2 vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=4 mult=4 $ same as XP2
XC2 bus_r lc d2 vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=4 mult=4 $ same as XP2

* leg 1, 2 LSB
XL1 d1 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2 $ 2 unit legs, 0.66% share sigma
XP1 outp lp1 d1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=2 mult=2 $ one switch finger per LSB, so every leg drain sits at the same voltage; mult scales the one mismatch draw to the finger count
XN1 outn ln1 d1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=2 mult=2 $ same as XP1
XC1 bus_r lc d1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=2 mult=2 $ same as XP1

* leg 0, 1 LSB
XL0 d0 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit leg, 20 um2 at gm/ID 11 (tt) gives about 0.9% share sigma with the Avt of mismatch.csv, against the 1% target; W/L of 1.25 keeps its saturation voltage at 0.18 V at 85 C
XP0 outp lp0 d0 vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ one switch finger per LSB, so every leg drain sits at the same voltage; mult scales the one mismatch draw to the finger count
XN0 outn ln0 d0 vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as XP0
XC0 bus_r lc d0 vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as XP0

* dump leg, 1 LSB
XLD ddump vsplit nref vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit leg
XPD outp dp ddump vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as XP0
XND outn dn ddump vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as XP0
XCD bus_r lc ddump vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as XP0

* surplus leg, 512 LSB to the supply
* The series device repeats the leg switch finger, so the surplus drain sits with the other
* leg drains and the 512:64 split holds.
XSS vdda vdda dsur vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=512 mult=512 $ 512 switch fingers
XS0 dsur vsplit nref vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=64 mult=64 $ 64 unit legs; its share error is only a gain error
XS1 dsur vsplit nref vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=64 mult=64 $ 64 unit legs; its share error is only a gain error
XS2 dsur vsplit nref vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=64 mult=64 $ 64 unit legs; its share error is only a gain error
XS3 dsur vsplit nref vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=64 mult=64 $ 64 unit legs; its share error is only a gain error
XS4 dsur vsplit nref vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=64 mult=64 $ 64 unit legs; its share error is only a gain error
XS5 dsur vsplit nref vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=64 mult=64 $ 64 unit legs; its share error is only a gain error
XS6 dsur vsplit nref vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=64 mult=64 $ 64 unit legs; its share error is only a gain error
XS7 dsur vsplit nref vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=64 mult=64 $ 64 unit legs; its share error is only a gain error

* wiring estimates
CWN nref vssa 40f
CWS vsplit vssa 60f
.ends ebecal_lsbs
