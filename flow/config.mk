FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = alacrity_ctrl
export DESIGN_NICKNAME = alacrity_ctrl
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/alacrity_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# PAIRS
# The pairs that the one controller serves; the flow bench runs 1 and 4.
NPAIRS ?= 1
export VERILOG_TOP_PARAMS = NPAIRS $(NPAIRS)

# CORNERS AND REPAIR MARGINS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# TRACKS AND GLOBAL ROUTING
# The platform's tracks miss the cells' grid.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock nets too. Sinks go in clusters of 8, and a buffer
# every 50 um gives the tree enough levels that the single-pair controller's root drives 4
# buffers; at 100 um it drove 16.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# FILL
# Filler goes in after detailed routing, and a decap cell's Metal1 would meet the routes.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
