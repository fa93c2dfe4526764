# ==============================================================================
# config.mk  ORFS design settings of the search logic
# ==============================================================================

FLOW_SOURCE  := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_SOURCE)))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = trim_sar
export DESIGN_NICKNAME    = trim_sar
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/logic/trim_sar.sv
export SDC_FILE           = $(FLOW_SOURCE)/trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

export NUM_CORES          = 2

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The power rings take 16.5 um outside the core, and the TopMetal stripes
# repeat every 75.6 um from 13.6 um: a core 100 um square, 20 um inside the
# die, holds both.
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120
export PLACE_DENSITY      = 0.60

# The platform's tracks miss the cells' grid, which slows the router.
export MAKE_TRACKS        = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_SOURCE)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Fill
# ------------------------------------------------------------------------------

# Fillers without decap cells, with which the kit's DRC found no markers.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
