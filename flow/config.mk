export DESIGN_NAME     = rebeq_sequencer
export DESIGN_NICKNAME = rebeq_sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(REBEQ_ROOT)/rtl/rebeq_sequencer.sv
export SDC_FILE      = $(REBEQ_ROOT)/flow/constraint.sdc

# TIMING CORNERS
export CORNERS        = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core leaves room for the platform's TopMetal ring and one stripe pair.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.35

# CLOCK TREE
# The liberty fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid. These follow it, and the
# global router's layer adjustment is 0.3.
export MAKE_TRACKS   = $(REBEQ_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(REBEQ_ROOT)/flow/fastroute.tcl

# CLOCK WAVEFORM AFTER GLOBAL ROUTING
export POST_GLOBAL_ROUTE_TCL = $(REBEQ_ROOT)/flow/clock_waveform.tcl

# FILL
# Fillers only, without the decap cells of the platform's list
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
