export DESIGN_NAME     = kalmod_logic
export DESIGN_NICKNAME = kalmod_logic
export PLATFORM        = ihp-sg13g2

KALMOD_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KALMOD_ROOT := $(abspath $(KALMOD_FLOW)/..)

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1
export VERILOG_FILES = $(KALMOD_ROOT)/rtl/kalmod_cal.sv \
                       $(KALMOD_ROOT)/rtl/kalmod_ctrl.sv \
                       $(KALMOD_ROOT)/rtl/kalmod_logic.sv
export SDC_FILE      = $(KALMOD_FLOW)/constraint.sdc

# FLOORPLAN AND PLACEMENT
# A loose block: the detailed router took twice as long at 35 % and a density of 0.6.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# Tracks on the cells' own grid, which the platform's tracks miss.
export MAKE_TRACKS   = $(KALMOD_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(KALMOD_FLOW)/fastroute.tcl

# CORNERS
# The flow repairs both Liberty corners, not the typical one alone.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too. At 100 um between buffers the root drove
# all 16 leaf buffers itself.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# FILL
# The decap cells break M1.b of the kit's deck.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(KALMOD_FLOW)/fill.tcl
