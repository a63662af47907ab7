# Controller flow configuration

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = ihp-sg13g2

CONTROLLER_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CONTROLLER_ROOT := $(abspath $(CONTROLLER_FLOW_DIR)/..)

# Sources
export VERILOG_FILES = $(CONTROLLER_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE = $(CONTROLLER_FLOW_DIR)/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Liberty corners
# Every view comes from the kit, so that the cell footprints agree between
# synthesis and the resizer.
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(CONTROLLER_FLOW_DIR)/make_tracks.tcl

# Timing repair
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree
# The stock repair after the tree is skipped. The hook reads the SDC again
# with the tree built, so that the clocks are propagated and the comparator
# clock takes its real latency, then repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONTROLLER_FLOW_DIR)/post_cts.tcl
# The flow unsets SDC_FILE before the hook runs, so the path goes under a
# name of its own.
export CONTROLLER_SDC = $(SDC_FILE)

# Routing
export FASTROUTE_TCL = $(CONTROLLER_FLOW_DIR)/fastroute.tcl

# Fill
# The platform's list also holds decap cells, which are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
