export DESIGN_NAME = seq
export PLATFORM = ihp-sg13g2

here := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(here)/../rtl/seq.sv)
export SDC_FILE = $(here)/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs only its one corner unless both are named.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get its 0.48 by 0.42 pitch.
export MAKE_TRACKS = $(here)/tracks.tcl
export FASTROUTE_TCL = $(here)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Fillers only, placed before detailed routing so that the router sees them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(here)/fill.tcl
