export DESIGN_NAME = lk_trim
export DESIGN_NICKNAME = lk_trim
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/lk_trim.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The stock power grid needs room for its TopMetal stripes and ring: a 55 um
# core stopped pdngen (PDN-0185), so the core is about 105 um for 80 cells.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 17.52 17.64 122.4 122.22
export PLACE_DENSITY = 0.3

# TRACKS AND ROUTING
# tracks on the cell site's grid (0.48 by 3.78 um); the platform's own miss it
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
