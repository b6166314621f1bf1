# rudbias_dec through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, used as installed): the design's
# settings. flow/run.sh passes this file as DESIGN_CONFIG and puts every output under build/flow.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = rudbias_dec
export DESIGN_NICKNAME = rudbias_dec
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/rudbias_dec.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Timed and repaired at the kit's slow and fast Liberty corners in one run (slow: 1.08 V, 125 C; fast:
# 1.32 V, -40 C; they bracket VDDD's 1.08 to 1.32 V and the -40 to 105 C of the specification).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repaired with 50 ps to spare, so that the finish step's extracted parasitics keep it positive.
export HOLD_SLACK_MARGIN = 0.05

# A small die: eleven to twenty cells in a core of about 20 x 20 um; CORE_MARGIN (the platform's 17.5 um)
# leaves room for the platform's TopMetal1/TopMetal2 supply ring around the core.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY    = 0.60

# Routing tracks on the cells' grid (0.48 um across, 0.42 um up) on Metal1 to Metal5, and a global
# routing layer adjustment of 0.3; the platform's own tracks miss the cells' grid.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Filler only (no decap cells), placed before detailed routing so that the router sees them.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_before_route.tcl

# The supply grid: the platform's, less its TopMetal stripes, which don't fit a core this small.
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
