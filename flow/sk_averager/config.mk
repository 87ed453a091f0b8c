# ----------------------------------------------------------------------------
# config.mk -- OpenROAD flow settings of sk_averager
# ----------------------------------------------------------------------------

AVERAGER_DIR  := $(abspath $(dir $(DESIGN_CONFIG)))
AVERAGER_ROOT := $(abspath $(AVERAGER_DIR)/../..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME            = sk_averager
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(AVERAGER_ROOT)/rtl/sk_averager.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(AVERAGER_DIR)/sk_averager.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook after the
# tree finds the constraints under this name.
export AVERAGER_SDC           = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# SLOW_LIB_FILES and FAST_LIB_FILES are the platform's.

export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION       = 40
export PLACE_DENSITY          = 0.60

# Padding keeps Metal2 free for pin access. Without it the detailed router's
# first pass leaves over a thousand shorts and spacing errors, most of them on
# Metal2, and clearing them takes most of the flow's time.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The platform's tracks are off the cells' grid (0.48 by 0.42 um).
export MAKE_TRACKS            = $(AVERAGER_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the tree too, so leaves get clusters of
# at most 8 and the root gets buffers every 100 um.

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Timing is repaired in the hook instead, once the port delays have been
# measured from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(AVERAGER_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

export FASTROUTE_TCL          = $(AVERAGER_DIR)/fastroute.tcl

# Fill without decap cells, which break the rules once placed after routing.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Final report
# ----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL  = $(AVERAGER_DIR)/final_corners.tcl
