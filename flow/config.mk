LANE_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LANE_RTL := $(abspath $(LANE_FLOW)/../rtl)

# DESIGN
export DESIGN_NAME = lane_logic
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(LANE_RTL)/lane_pkg.sv $(filter-out $(LANE_RTL)/lane_pkg.sv,$(sort $(wildcard $(LANE_RTL)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LANE_FLOW)/lane_logic.sdc
export LANE_SDC = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 5000

# CORNERS
# Repair sees the slow and the fast library together; the platform alone repairs one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
# A site of padding on either side of every cell eases the router's pin access.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(LANE_FLOW)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves, and the root needs buffers along its run.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LANE_FLOW)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(LANE_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(LANE_FLOW)/final_corners.tcl
