# Map the Ebecal logic onto sky130_fd_sc_hd at the typical corner
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(OUT)

yosys read_slang rtl/ebecal_pkg.sv rtl/ebecal_ctrl.sv rtl/ebecal_datapath.sv rtl/ebecal_logic.sv --top ebecal_logic
yosys synth -top ebecal_logic -flatten
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys opt_clean -purge
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys splitnets -ports
yosys stat -liberty $lib
yosys write_verilog -noattr -noexpr $out
