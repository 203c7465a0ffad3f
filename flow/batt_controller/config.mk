# ------------------------------------------------------------------------------
# config.mk    stock ORFS flow settings of batt_controller
# ------------------------------------------------------------------------------

# PROJECT_ROOT is set by scripts/flow.py.
export DESIGN_NAME        = batt_controller
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/batt_controller.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/batt_controller/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The flow repairs only the corners that it is given, so both are listed.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The SDC counts port delays from the clk pin, where the core takes its clock
# too, so the flow keeps its own repair after the clock tree.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# The platform's tracks miss the cell grid, so they are remade on its pitch.
export MAKE_TRACKS        = $(PROJECT_ROOT)/flow/batt_controller/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL      = $(PROJECT_ROOT)/flow/batt_controller/fastroute.tcl

# Decap cells placed before detailed routing leave router markers.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
