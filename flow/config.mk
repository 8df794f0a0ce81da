# Controller on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = ctrl
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(PROJECT_DIR)/logic/ctrl.sv
export SDC_FILE = $(FLOW_DIR)/ctrl.sdc

# Read the RTL with the Yosys frontend. The slang frontend turns sel, a
# register written only under reset, into x, and the netlist then ties it low.
export SYNTH_HDL_FRONTEND =

# The flow takes the SDC's period in picoseconds, so give ABC its own
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Corners, the kit's slow and fast Liberty
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Map against the slow corner in synthesis. The platform sets LIB_FILES to
# its typical view after this file is read, hence the override.
override export LIB_FILES = $(SLOW_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Timing repair after the tree. The flow unsets SDC_FILE by then, so the
# hook reads the SDC under its own name.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CTRL_SDC = $(SDC_FILE)

# Tie cell padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/pad_ties.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pad_ties.tcl

# Machine share and seeds
export NUM_CORES = 2
export OR_SEED = 1
