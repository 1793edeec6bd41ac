* Bias generator
.subckt ebecal_bias iref sense vgate vcas vsplit vbn vdda vssa

* reference string, carries iref
XRA1 vdda ra1 vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ 3.0 kohm segment, 72 um2 for 0.24% sigma in the kit model; four give a 0.6 V drop at 50 uA
XRA2 ra1 ra2 vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRA3 ra2 ra3 vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRA4 ra3 iref vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1

* Build the replica load from five copies of the reference string, so every segment carries
* 50 uA at the same voltage. XRT across one segment trims the ratio from 5 to 5.004, which
* makes the unit 250.2 uA (64 LSB of 3.910 uA) from 50 uA.
XRB1 vdda rb1 vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRB2 rb1 rb2 vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRB3 rb2 rb3 vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRB4 rb3 sense vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRC1 vdda rc1 vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRC2 rc1 rc2 vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRC3 rc2 rc3 vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRC4 rc3 sense vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRD1 vdda rd1 vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRD2 rd1 rd2 vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRD3 rd2 rd3 vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRD4 rd3 sense vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRE1 vdda re1 vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRE2 re1 re2 vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRE3 re2 re3 vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRE4 re3 sense vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRF1 vdda rf1 vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRF2 rf1 rf2 vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRF3 rf2 rf3 vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRF4 rf3 sense vssa sky130_fd_pr__res_high_po w=2.85 l=25.445 $ as XRA1
XRT vdda rf1 vssa sky130_fd_pr__res_high_po w=0.35 l=190 $ 190 kohm across XRF1 gives a ratio of 5.0040 (5.0038 to 5.0041 over the corners)

* replica unit
XM1 src vgate vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the unit's M1
XM2 sense vcas src vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8 $ the unit's M2, in its eight drawn fingers

* tail bias
XRB vdda vbn vssa sky130_fd_pr__res_high_po w=0.35 l=110 $ 110 kohm, 10 uA at tt, 8 uA at ss_cold
XMB vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ l=1 so the tails mirror it within a few percent

* cascode and splitter bias currents
XMN1 pbias vbn vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of XMB, 10 uA
XMP0 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for a 0.13 V saturation voltage, so XMP2 stays saturated 0.3 V below vdda
XMP1 vcas pbias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMP0, 10 uA
XMP2 vsplit pbias vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 20 uA, so the splitter gate line settles within 3.0 us of the ramp at ss_cold

* place M1's drain by a follower of the source gate
* A follower at about a hundredth of M1's current density sits about a threshold below vgate, so cas_src
* and the units' M1 drain follow M1's saturation voltage over process and temperature. The
* resistor that placed them before ran M1 into triode at ss, 85 C and 1.71 V.
XMC vcas vcas cas_src vssa sky130_fd_pr__nfet_01v8 w=2.56 l=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ the unit's M2 density at 10 uA, source at M1's drain level for the same body effect
XMF vdda vgate cas_src vssa sky130_fd_pr__nfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ M1's length, so the threshold tracks; 10 uA at 0.25 uA/um keeps M1 67 to 111 mV out of triode (operating points at the corner ends and crossings)
XMK cas_src vbn vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 x the bias diode, 40 uA: the two chains' 30 uA and the follower's 10 uA

* splitter gate, stacked on the cascode chain so that nref follows M1's drain
XML vsplit vsplit split_src vssa sky130_fd_pr__nfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ the splitter legs' density, 0.78 uA/um at l=4
XRY split_src cas_src vssa sky130_fd_pr__res_high_po w=0.35 l=14.5 $ 15 kohm; its drop follows vdda, where the legs' drains also rise, and holds nref 0.25 to 0.30 V above M1's drain

* gate line decoupling
XCD vgate vssa sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, seven times the 0.55 pF gate line, takes the switching kickback; the loop is compensated with it
.ends ebecal_bias
