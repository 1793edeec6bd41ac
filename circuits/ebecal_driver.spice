* Switch driver
.subckt ebecal_driver d frc master_open master_hold slave_open slave_hold swp swn vdda vssa

* master latch, open while clk or cal is high
* The latch nodes have no keepers. They are refreshed every 4 ns by the running clock, and
* both latches stay open while cal stops it.
XMM1 d master_open master vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes d within 60 ps of the clock edge
XMM2 d master_hold master vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the nfet, full swing both ways
XMM3 master_out master vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inv_4 strength, charges the slave node through the pass gate
XMM4 master_out master vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet for mobility

* slave latch, open while clk is low or cal is high
XMS1 master_out slave_open slave vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the master within 40 ps of the clock edge at tt
XMS2 master_out slave_hold slave vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the nfet, full swing both ways
XMS3 latched slave vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inv_4 strength, 44 to 59 ps into the 10 to 20 fF of the complement stage (inverter_delay.csv)
XMS4 latched slave vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet for mobility

* split into complements
* An always-on pass gate matches the inverter's delay, so swp and swn start together.
XMX1 drive_p latched vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 30 fF of output gates at fanout 5
XMX2 drive_p latched vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet for mobility
XMX3 latched vdda drive_n vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rising and falling codes within 4 ps of each other at tt
XMX4 latched vssa drive_n vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ rising and falling codes within 4 ps of each other at tt

* drive the switch gates
* Each output can fall only once the other has risen, which raises the crossing and keeps one switch on.
* An output whose drive has turned off floats high for that wait only, so it has no hold device.
XMF frc_p frc vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ shared by both outputs, only the rising one draws current
XMP2 swp drive_p frc_p vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ series pair, 0.6 ps of delay per fF of switch gate
XMP4 swp drive_p fall_p vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ crossing at 77 to 81% of vdda at every corner
XMP5 fall_p swn vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ crossing at 77 to 81% of vdda at every corner
XMP6 swp frc vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ force off, static during calibration
XMN2 swn drive_n frc_p vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ series pair, 0.6 ps of delay per fF of switch gate
XMN4 swn drive_n fall_n vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ crossing at 77 to 81% of vdda at every corner
XMN5 fall_n swp vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ crossing at 77 to 81% of vdda at every corner
XMN6 swn frc vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ force off, static during calibration

.ends
