* Current cells, bias loop and comparator
* The core instantiates this block first, so a deck of these cells alone draws the same mismatch.
.subckt ebecal_cells outp outn iref tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14 lp0 lp1 lp2 lp3 lp4 lp5 ln0 ln1 ln2 ln3 ln4 ln5 dp dn lc cp0 cp1 cp2 cp3 cp4 cp5 cp6 cn0 cn1 cn2 cn3 cn4 cn5 cn6 route routeb swap clk_cmp cmp vdda vssa

* current cells
Xarray outp outn bus_u nref tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14 vgate vcas vssa ebecal_array
Xlsbs outp outn bus_r nref vsplit lp0 lp1 lp2 lp3 lp4 lp5 ln0 ln1 ln2 ln3 ln4 ln5 dp dn lc vdda vssa ebecal_lsbs
Xcaldac outp outn bus_u bus_r cp0 cp1 cp2 cp3 cp4 cp5 cp6 cn0 cn1 cn2 cn3 cn4 cn5 cn6 route routeb vgate vcas vdda vssa ebecal_caldac

* wiring estimates of the array's nets between the blocks, which no layout holds yet
CWG vgate vssa 150f $ gate line from the bias generator to the array and the calibration DAC
CWC vcas vssa 150f $ cascode line, routed beside vgate
CWP outp vssa 80f $ output from the array to the splitter, the calibration DAC and the pad
CWN outn vssa 80f $ as CWP
CWU bus_u vssa 60f $ bus from the array and the calibration DAC to the comparator
CWR nref vssa 40f $ reference drain from the array to the splitter

* bias loop
Xbias iref sense vgate vcas vsplit vbn vdda vssa ebecal_bias
Xopamp sense iref vgate vbn vdda vssa ebecal_opamp

* comparator on the buses
Xcmp bus_u bus_r swap clk_cmp cmp vbn vdda vssa ebecal_comparator
.ends ebecal_cells
