# ----------------------------------------------------------------------------
# flow/config.mk   sar_trim on the stock OpenROAD flow
# ----------------------------------------------------------------------------
export DESIGN_NAME     = sar_trim
export DESIGN_NICKNAME = sar_trim
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# SystemVerilog through yosys' built-in slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_DIR)../rtl/sar_trim.sv
export SDC_FILE           = $(FLOW_DIR)constraint.sdc

# Both corners repaired
export CORNERS          = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan: power ring wants a 100 um core
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.30

# Clock tree: liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing grid on the cells' pitch
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
