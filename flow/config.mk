# Ebecal logic on sky130hd
export DESIGN_NAME = ebecal_logic
export DESIGN_NICKNAME = ebecal
export PLATFORM = sky130hd

EBECAL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(addprefix $(EBECAL_ROOT)/rtl/,ebecal_pkg.sv ebecal_ctrl.sv ebecal_datapath.sv ebecal_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(EBECAL_ROOT)/flow/ebecal.sdc

# Leave adders to ABC, because the kit's full adders take 0.9 ns a carry at the slow corner.
export ADDER_MAP_FILE :=

# Repair at both Liberty corners
CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Port delays count from the built tree, so the SDC is read again before the repair after CTS.
# The flow clears SDC_FILE by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(EBECAL_ROOT)/flow/post_cts.tcl
export EBECAL_SDC = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

export NUM_CORES ?= 2
