* MSB current unit
.subckt ebecal_unit outp outn bus_u swp swn swc vgate vcas vssa

* source and cascode
XM1 src vgate vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 um2 at gm/ID 6.7 (tt) gives 1.8 to 2.0% current sigma with the short-channel Avt of mismatch.csv
XM2 casc vcas src vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8 $ 64 um in the eight 8 um fingers drawn; gm/ID 13 at ss_cold, Vdsat 0.13 V; L=1 holds M1 drain within 4 mV of the reference M1 whose cascode sits 0.4 V lower

* steering switches
XSP outp swp casc vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3 $ 24 um in three drawn fingers, wide to lift the common source to 0.77 V at ss_cold, body effect sets the rest
XSN outn swn casc vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3 $ same as XSP
XSC bus_u swc casc vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3 $ same as XSP, so the unit keeps its headroom on the bus
.ends ebecal_unit
