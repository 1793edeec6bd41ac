* Unit array with reference and dummies
.subckt ebecal_array outp outn bus_u nref tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14 vgate vcas vssa

* units
XU0 outp outn bus_u tp0 tn0 tc0 vgate vcas vssa ebecal_unit
XU1 outp outn bus_u tp1 tn1 tc1 vgate vcas vssa ebecal_unit
XU2 outp outn bus_u tp2 tn2 tc2 vgate vcas vssa ebecal_unit
XU3 outp outn bus_u tp3 tn3 tc3 vgate vcas vssa ebecal_unit
XU4 outp outn bus_u tp4 tn4 tc4 vgate vcas vssa ebecal_unit
XU5 outp outn bus_u tp5 tn5 tc5 vgate vcas vssa ebecal_unit
XU6 outp outn bus_u tp6 tn6 tc6 vgate vcas vssa ebecal_unit
XU7 outp outn bus_u tp7 tn7 tc7 vgate vcas vssa ebecal_unit
XU8 outp outn bus_u tp8 tn8 tc8 vgate vcas vssa ebecal_unit
XU9 outp outn bus_u tp9 tn9 tc9 vgate vcas vssa ebecal_unit
XU10 outp outn bus_u tp10 tn10 tc10 vgate vcas vssa ebecal_unit
XU11 outp outn bus_u tp11 tn11 tc11 vgate vcas vssa ebecal_unit
XU12 outp outn bus_u tp12 tn12 tc12 vgate vcas vssa ebecal_unit
XU13 outp outn bus_u tp13 tn13 tc13 vgate vcas vssa ebecal_unit
XU14 outp outn bus_u tp14 tn14 tc14 vgate vcas vssa ebecal_unit

* reference, nine unit stacks
XR1_0 rs0 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit M1, so the reference is 9 x 64 LSB
XR2_0 nref vcas rs0 vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8 $ unit M2 as drawn, so XR1_0 sees a unit M1's drain voltage
XR1_1 rs1 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit M1, so the reference is 9 x 64 LSB
XR2_1 nref vcas rs1 vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8 $ unit M2 as drawn, so XR1_1 sees a unit M1's drain voltage
XR1_2 rs2 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit M1, so the reference is 9 x 64 LSB
XR2_2 nref vcas rs2 vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8 $ unit M2 as drawn, so XR1_2 sees a unit M1's drain voltage
XR1_3 rs3 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit M1, so the reference is 9 x 64 LSB
XR2_3 nref vcas rs3 vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8 $ unit M2 as drawn, so XR1_3 sees a unit M1's drain voltage
XR1_4 rs4 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit M1, so the reference is 9 x 64 LSB
XR2_4 nref vcas rs4 vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8 $ unit M2 as drawn, so XR1_4 sees a unit M1's drain voltage
XR1_5 rs5 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit M1, so the reference is 9 x 64 LSB
XR2_5 nref vcas rs5 vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8 $ unit M2 as drawn, so XR1_5 sees a unit M1's drain voltage
XR1_6 rs6 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit M1, so the reference is 9 x 64 LSB
XR2_6 nref vcas rs6 vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8 $ unit M2 as drawn, so XR1_6 sees a unit M1's drain voltage
XR1_7 rs7 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit M1, so the reference is 9 x 64 LSB
XR2_7 nref vcas rs7 vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8 $ unit M2 as drawn, so XR1_7 sees a unit M1's drain voltage
XR1_8 rs8 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit M1, so the reference is 9 x 64 LSB
XR2_8 nref vcas rs8 vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8 $ unit M2 as drawn, so XR1_8 sees a unit M1's drain voltage

* dummy ring: a source outline above and below every stack, and three stacks of source and cascode
XD1 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=57 $ unit M1 outline, 27 above, 27 below and one in each dummy stack
XD2 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=24 $ unit M2 outline, eight fingers in each of the three dummy stacks
.ends ebecal_array
