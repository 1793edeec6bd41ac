* Calibration comparator
.subckt ebecal_comparator bus_u bus_r swap clk cmp vbn vdda vssa

* bus loads
XRA vdda loada vssa sky130_fd_pr__res_high_po w=5.73 l=26.11 $ 1.55 kohm, 3.0 mV a code at tt and 3.3 mV at ss_cold; 150 um2, 0.17% sigma in the kit model
XRB vdda loadb vssa sky130_fd_pr__res_high_po w=5.73 l=26.11 $ matched to XRA

* swap crossbar
* Make the crossbar break only after the other pair has closed, so that the buses never float.
XSI swap vssa vssa vdda vdda swapb sky130_fd_sc_hd__inv_2
XSN1 swapb off_b vssa vssa vdda vdda off_a_n sky130_fd_sc_hd__nor2_1
XSN2 swap off_a vssa vssa vdda vdda off_b_n sky130_fd_sc_hd__nor2_1
XSB1 off_a_n vssa vssa vdda vdda off_a sky130_fd_sc_hd__buf_4
XSB2 off_b_n vssa vssa vdda vdda off_b sky130_fd_sc_hd__buf_4
XS1 bus_u off_a loada loada sky130_fd_pr__pfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.6 ps=600.6 $ well tied to the load node; 70 mV drop at 375 uA at ss_cold, and no wider, because it slows the bus settling
XS2 bus_r off_a loadb loadb sky130_fd_pr__pfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.6 ps=600.6 $ as XS1
XS3 bus_u off_b loadb loadb sky130_fd_pr__pfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.6 ps=600.6 $ as XS1
XS4 bus_r off_b loada loada sky130_fd_pr__pfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.6 ps=600.6 $ as XS1

* preamplifier
XP1 prea loada ptail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um2 for 2.3 mV pair sigma (mismatch.csv), gain about 6
XP2 preb loadb ptail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XP1
XP0 ptail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 x the bias diode, 20 uA at tt
XR1 vdda prea vssa sky130_fd_pr__res_high_po w=0.69 l=86.815 $ 41 kohm, 0.4 V drop keeps the latch inputs near vdda - 0.4 V
XR2 vdda preb vssa sky130_fd_pr__res_high_po w=0.69 l=86.815 $ matched to XR1

* clock
XCI clk vssa vssa vdda vdda clkb sky130_fd_sc_hd__inv_2

* latch, evaluates while clk is low
* Note that cmp is high when load A carries more current, which is bus_u while swap is low.
XL0 ltail clkb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ decides within 0.7 ns at ss_cold
XL1 xa prea ltail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 um2, its 5 mV pair sigma is divided by the preamplifier gain
XL2 xb preb ltail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XL1
XL3 la lb xa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerative pair, minimum length for speed
XL4 lb la xb vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerative pair, minimum length for speed
XL5 la lb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerative pair, minimum length for speed
XL6 lb la vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerative pair, minimum length for speed
XL7 la clkb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset while clk is high, small to load the latch little
XL8 lb clkb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset while clk is high, small to load the latch little
XL9 xa clkb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset while clk is high, small to load the latch little
XL10 xb clkb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset while clk is high, small to load the latch little

* hold until the next falling edge
* Buffer both latch outputs with equal inverters, because the SR latch loads them unequally by its state.
XI1 la vssa vssa vdda vdda seta sky130_fd_sc_hd__inv_1
XI2 lb vssa vssa vdda vdda setb sky130_fd_sc_hd__inv_1
XH1 setb hold_b vssa vssa vdda vdda hold sky130_fd_sc_hd__nor2_1
XH2 seta hold vssa vssa vdda vdda hold_b sky130_fd_sc_hd__nor2_1
XH3 hold vssa vssa vdda vdda cmp sky130_fd_sc_hd__buf_2
.ends ebecal_comparator
