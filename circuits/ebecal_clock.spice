* Driver clock gate and phases
.subckt ebecal_clock clk_in cal master_open master_hold slave_open slave_hold vdda vssa

* enable low while calibrating
Xinvert cal vssa vssa vdda vdda enable sky130_fd_sc_hd__inv_1 $ static, also feeds the split and the master_open driver

* gate the root without glitches
* The enable is latched while clk_in is low, so cal can change at any time.
Xgate clk_in enable vssa vssa vdda vdda gated sky130_fd_sc_hd__dlclkp_4 $ drives the phase split, about 60 um of gates

* split the gated clock
* The pass gate delays gated by as much as the inverter does, so every phase line switches
* together and the latches pass ones and zeros equally fast.
* Cal turns the pass gate off and forces gated_b high and gated_d low, which opens the slaves
* as well as the masters. The gate keeps its enable when clk_in stops high, so gated can stay
* high through a calibration.
XMB1 gated_b gated vdda vdda sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ fanout 3 into the slave_hold and master_open drivers
XMB2 gated_b gated gated_enable vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ with XMB5 as strong as a 4 um nfet; wider would load gated
XMB5 gated_enable enable vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cal is static
XMB6 gated_b enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cal is static
XMB3 gated enable gated_d vssa sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matches the XMB1 inverter delay at tt
XMB4 gated cal gated_d vdda sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ matches the XMB1 inverter delay at tt
XMB7 gated_d cal vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cal is static

* drive the slave phases
XMO1 slave_open gated_d vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 150 fF of pass gates and wire, close to inv_8 at fanout 8
XMO2 slave_open gated_d vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half the pfet for mobility
XMH1 slave_hold gated_b vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the slave_open driver, equal loads
XMH2 slave_hold gated_b vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half the pfet for mobility

* drive the master phases
* Cal also holds the master open, so both latches pass d during calibration.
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
