# =============================================================================
# config.mk    self-test controller through the kit's OpenROAD flow
# =============================================================================
# Read from the run folder, where the flow script copies every file named here.

RUN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = alyra_bist
export DESIGN_NICKNAME = alyra_bist
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(RUN_DIR)/alyra_bist.sv
export SDC_FILE        = $(RUN_DIR)/alyra_bist.sdc
export BIST_SDC        = $(RUN_DIR)/alyra_bist.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
# The kit's power ring needs a core of about 100 um, 20 um inside the die.

export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.60
export MAKE_TRACKS   = $(RUN_DIR)/make_tracks.tcl

export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(RUN_DIR)/place_threads.tcl
export PRE_GLOBAL_PLACE_TCL         = $(RUN_DIR)/place_threads.tcl

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------
# The kit's fanout limit of 8 binds the tree as well.

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(RUN_DIR)/post_cts.tcl

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

export FASTROUTE_TCL = $(RUN_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED       = 1
