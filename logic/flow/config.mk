# Trim search on sky130hd

export DESIGN_NAME     = scoria_trim_search
export DESIGN_NICKNAME = scoria_trim_search
export PLATFORM        = sky130hd

LOGIC_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES      = $(LOGIC_DIR)/rtl/scoria_trim_search.sv
export SDC_FILE           = $(LOGIC_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# Leave adders to ABC, because a ripple of the kit's full adders misses 80 MHz at the slow corner.
export ADDER_MAP_FILE :=

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# time and repair at the slow and fast corners
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair once the constraints are read again on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOGIC_DIR)/flow/post_cts.tcl
export SCORIA_SDC_FILE        = $(LOGIC_DIR)/flow/constraint.sdc
