# ============================================================================
# config.mk    Stock OpenROAD flow settings for pll_control
# ============================================================================

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
FLOW_DIR     := $(PROJECT_ROOT)/flow

export DESIGN_NAME     = pll_control
export DESIGN_NICKNAME = pll_control
export PLATFORM        = ihp-sg13g2

# ----------------------------------------------------------------------------
# Sources and constraints
# ----------------------------------------------------------------------------

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/pll_control.sv \
                            $(PROJECT_ROOT)/rtl/divided_count.sv \
                            $(PROJECT_ROOT)/rtl/integral_path.sv
export SYNTH_HDL_FRONTEND = slang

# The platform maps OPENROAD_CLKGATE to sg13g2_lgcp_1 only with this define,
# and passes the clock straight through without it.
export VERILOG_DEFINES    = -D OPENROAD_CLKGATE
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the time the clock tree is built, so the post-CTS
# script finds the constraints under this name.
export OVESTA_SDC         = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The flow repairs slow and fast together. The typical corner is added for
# the power report and lies between the two.
export CORNERS           = slow fast typ
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# The Liberty fanout limit of 8 applies to the clock nets too. Left to
# itself the tree builder used sg13g2_buf_16 throughout, and the trees then
# drew 3.0 of the 7.3 mW at the typical corner.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export CTS_BUF_LIST           = sg13g2_buf_4 sg13g2_buf_8
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing and finish
# ----------------------------------------------------------------------------

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers only: the decap cells of the platform list are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export PRE_FINAL_REPORT_TCL = $(FLOW_DIR)/activity.tcl
