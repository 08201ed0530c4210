flow_dir := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = medboost_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)../rtl/medboost_ctrl.sv
export SDC_FILE = $(flow_dir)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's SLOW_LIB_FILES and FAST_LIB_FILES, timed and repaired together at every step. The
# flow otherwise repairs the typical corner alone.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 45
export CORE_MARGIN = 3
export PLACE_DENSITY = 0.6
export PDN_TCL = $(flow_dir)pdn.tcl

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(flow_dir)tracks.tcl
export FASTROUTE_TCL = $(flow_dir)fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decap cells: placed before detailed routing they break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack of each corner
export POST_FINAL_REPORT_TCL = $(flow_dir)corners.tcl

export OR_SEED = 1
