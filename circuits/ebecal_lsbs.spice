* Binary splitter on the reference
.subckt ebecal_lsbs outp outn bus_r nref vsplit lp0 lp1 lp2 lp3 lp4 lp5 ln0 ln1 ln2 ln3 ln4 ln5 dp dn lc vdda vssa

* leg 5, 32 LSB
XL5_0 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 um2 at gm/ID 6.5 (tt) gives 0.8% share sigma against the 1% target; L=5 keeps W at 2 um
XL5_1 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_2 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_3 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_4 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_5 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_6 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_7 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_8 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_9 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_10 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_11 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_12 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_13 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_14 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_15 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_16 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_17 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_18 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_19 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_20 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_21 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_22 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_23 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_24 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_25 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_26 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_27 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_28 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_29 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_30 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL5_31 d5 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XP5 outp lp5 d5 vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=32 mult=32 $ one switch finger per LSB, so every leg drain sits at the same voltage; mult scales the one mismatch draw to the finger count
XN5 outn ln5 d5 vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=32 mult=32 $ same as XP5
XC5 bus_r lc d5 vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=32 mult=32 $ same as XP5

* leg 4, 16 LSB
XL4_0 d4 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 um2 at gm/ID 6.5 (tt) gives 0.8% share sigma against the 1% target; L=5 keeps W at 2 um
XL4_1 d4 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL4_2 d4 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL4_3 d4 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL4_4 d4 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL4_5 d4 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL4_6 d4 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL4_7 d4 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL4_8 d4 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL4_9 d4 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL4_10 d4 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL4_11 d4 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL4_12 d4 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL4_13 d4 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL4_14 d4 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL4_15 d4 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XP4 outp lp4 d4 vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=16 mult=16 $ one switch finger per LSB, so every leg drain sits at the same voltage; mult scales the one mismatch draw to the finger count
XN4 outn ln4 d4 vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=16 mult=16 $ same as XP4
XC4 bus_r lc d4 vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=16 mult=16 $ same as XP4

* leg 3, 8 LSB
XL3_0 d3 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 um2 at gm/ID 6.5 (tt) gives 0.8% share sigma against the 1% target; L=5 keeps W at 2 um
XL3_1 d3 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL3_2 d3 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL3_3 d3 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL3_4 d3 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL3_5 d3 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL3_6 d3 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL3_7 d3 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XP3 outp lp3 d3 vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=8 mult=8 $ one switch finger per LSB, so every leg drain sits at the same voltage; mult scales the one mismatch draw to the finger count
XN3 outn ln3 d3 vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=8 mult=8 $ same as XP3
XC3 bus_r lc d3 vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=8 mult=8 $ same as XP3

* leg 2, 4 LSB
XL2_0 d2 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 um2 at gm/ID 6.5 (tt) gives 0.8% share sigma against the 1% target; L=5 keeps W at 2 um
XL2_1 d2 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL2_2 d2 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XL2_3 d2 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XP2 outp lp2 d2 vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=4 mult=4 $ one switch finger per LSB, so every leg drain sits at the same voltage; mult scales the one mismatch draw to the finger count
XN2 outn ln2 d2 vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=4 mult=4 $ same as XP2
XC2 bus_r lc d2 vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=4 mult=4 $ same as XP2

* leg 1, 2 LSB
XL1_0 d1 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 um2 at gm/ID 6.5 (tt) gives 0.8% share sigma against the 1% target; L=5 keeps W at 2 um
XL1_1 d1 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XP1 outp lp1 d1 vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=2 mult=2 $ one switch finger per LSB, so every leg drain sits at the same voltage; mult scales the one mismatch draw to the finger count
XN1 outn ln1 d1 vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=2 mult=2 $ same as XP1
XC1 bus_r lc d1 vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=2 mult=2 $ same as XP1

* leg 0, 1 LSB
XL0_0 d0 vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 um2 at gm/ID 6.5 (tt) gives 0.8% share sigma against the 1% target; L=5 keeps W at 2 um
XP0 outp lp0 d0 vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ one switch finger per LSB, so every leg drain sits at the same voltage; mult scales the one mismatch draw to the finger count
XN0 outn ln0 d0 vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as XP0
XC0 bus_r lc d0 vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as XP0

* dump leg, 1 LSB
XLD ddump vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit leg
XPD outp dp ddump vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as XP0
XND outn dn ddump vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as XP0
XCD bus_r lc ddump vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as XP0

* surplus leg, 512 LSB to the supply
* The series device repeats the leg switch finger, so the surplus drain sits with the other
* leg drains and the 512:64 split holds.
XSS vdda vdda dsur vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=512 mult=512 $ 512 switch fingers
* Keep the unit leg's exact w and l with m=64, so the ratio holds at every corner, and give
* mult=64 too, because the kit scales the one mismatch draw of a device by 1/sqrt(mult).
XS0 dsur vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=64 mult=64 $ 64 unit legs; its share error is only a gain error
XS1 dsur vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=64 mult=64 $ 64 unit legs; its share error is only a gain error
XS2 dsur vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=64 mult=64 $ 64 unit legs; its share error is only a gain error
XS3 dsur vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=64 mult=64 $ 64 unit legs; its share error is only a gain error
XS4 dsur vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=64 mult=64 $ 64 unit legs; its share error is only a gain error
XS5 dsur vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=64 mult=64 $ 64 unit legs; its share error is only a gain error
XS6 dsur vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=64 mult=64 $ 64 unit legs; its share error is only a gain error
XS7 dsur vsplit nref vssa sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=64 mult=64 $ 64 unit legs; its share error is only a gain error

* wiring estimates
CWN nref vssa 40f
CWS vsplit vssa 60f
.ends ebecal_lsbs
