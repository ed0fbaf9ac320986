FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../../rtl)

export DESIGN_NAME     = clockgen
export DESIGN_NICKNAME = clockgen
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(RTL_DIR)/clockgen.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Repair and report at both corners, not at typical alone.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Sign-off derates cell delays by 5 %, which the flow does not.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# Floorplan: the platform's 17.5 um ring margin around a core that holds
# one TopMetal1/TopMetal2 stripe pair (75.6 um pitch, 13.6 um offset).
export DIE_AREA       = 0 0 105 105
export CORE_AREA      = 17.5 17.5 87.5 87.5
export PLACE_DENSITY  = 0.55

# Liberty's fanout limit of 8 binds the tree: leaves of 8, root buffered.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a lighter layer adjustment.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decaps.
export USE_FILL   = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
