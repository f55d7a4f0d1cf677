# ---------------------------------------------------------------------------
# config.mk    controller design for the stock ihp-sg13g2 flow
# ---------------------------------------------------------------------------
CONTROLLER_FLOW := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
CONTROLLER_ROOT := $(realpath $(CONTROLLER_FLOW)/..)
CELL_LIBERTY    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME        = ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(CONTROLLER_ROOT)/rtl/ctrl.sv
export SDC_FILE           = $(CONTROLLER_FLOW)/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CELL_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(CELL_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(CELL_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(CONTROLLER_FLOW)/tracks.tcl

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------
# Liberty limits every output to a fanout of 8, clock buffers included.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---------------------------------------------------------------------------
# Routing and fill
# ---------------------------------------------------------------------------
export FASTROUTE_TCL      = $(CONTROLLER_FLOW)/fastroute.tcl
# The platform's decap cells are left out of the fill list.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
