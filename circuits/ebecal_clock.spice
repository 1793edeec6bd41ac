* Driver clock gate and phases
.subckt ebecal_clock clk_in cal master_open master_hold slave_open slave_hold vdda vssa

* enable low while calibrating
Xinvert cal vssa vssa vdda vdda enable sky130_fd_sc_hd__inv_1 $ static, also feeds the master_open driver

* gate the root without glitches
* The enable is latched while clk_in is low, so cal can change at any time.
Xgate clk_in enable vssa vssa vdda vdda gated sky130_fd_sc_hd__dlclkp_4 $ drives the phase split, about 60 um of gates

* split the gated clock
* The pass gate delays gated by as much as the inverter does, so every phase line switches
* together and the latches pass ones and zeros equally fast.
XMB1 gated_b gated vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout 3 into the slave_hold and master_open drivers
XMB2 gated_b gated vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the pfet for mobility
XMB3 gated vdda gated_d vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the XMB1 inverter delay at tt
XMB4 gated vssa gated_d vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the XMB1 inverter delay at tt

* drive the slave phases
XMO1 slave_open gated_d vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 150 fF of pass gates and wire, close to inv_8 at fanout 8
XMO2 slave_open gated_d vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half the pfet for mobility
XMH1 slave_hold gated_b vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the slave_open driver, equal loads
XMH2 slave_hold gated_b vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half the pfet for mobility

* drive the master phases
* Cal also holds the master open, so with the clock stopped low both latches pass d.
XMM1 master_cal cal vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ series pair, twice the slave driver pfet
XMM2 master_hold gated_d master_cal vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ series pair, twice the slave driver pfet
XMM3 master_hold gated_d vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the slave driver nfet
XMM4 master_hold cal vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cal is static
XMM5 master_open gated_b vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the slave driver pfet
XMM6 master_open enable vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cal is static
XMM7 master_open gated_b master_enable vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ series pair, twice the slave driver nfet
XMM8 master_enable enable vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ series pair, twice the slave driver nfet

* load each phase line
Cwire_master_open master_open vssa 100f $ wiring estimate, 500 um along the drivers at 0.2 fF/um
Cwire_master_hold master_hold vssa 100f $ wiring estimate, 500 um along the drivers at 0.2 fF/um
Cwire_slave_open slave_open vssa 100f $ wiring estimate, 500 um along the drivers at 0.2 fF/um
Cwire_slave_hold slave_hold vssa 100f $ wiring estimate, 500 um along the drivers at 0.2 fF/um
.ends
