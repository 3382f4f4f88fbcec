export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export SEQUENCER_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(SEQUENCER_HOME)/../../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_HOME)/constraint.sdc
export SEQUENCER_SDC      = $(SEQUENCER_HOME)/constraint.sdc

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The ring and its TopMetal stripes need the 17.5 um margin and a core of over 54 um (PDN-0185), so the die is set by hand.
export DIE_AREA    = 0 0 100 100
export CORE_AREA   = 17.5 17.5 82.5 82.5
export MAKE_TRACKS = $(SEQUENCER_HOME)/make_tracks.tcl

# PLACEMENT
export PLACE_DENSITY = 0.5

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock buffers too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_HOME)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(SEQUENCER_HOME)/fastroute.tcl

# FILL
# Decap cells break rule M1.b, so fill with the plain fillers alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

export OR_SEED = 1
