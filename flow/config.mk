# =============================================================================
# config.mk  ORFS configuration of the LNA mode decoder
# =============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME     = lna_ctrl
export DESIGN_NICKNAME = lna_ctrl
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(FLOW_DIR)/../rtl/lna_ctrl.sv
export SDC_FILE        = $(FLOW_DIR)/lna_ctrl.sdc

# ---------------------------------------------------------------------------
# Timing corners
# ---------------------------------------------------------------------------
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# The platform's power ring needs a core of about 100 um, 20 um inside the die.
export DIE_AREA   = 0 0 140 140
export CORE_AREA  = 20 20 120 120
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The delay cell and the drivers are kept from the first buffer removal on.
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl

# ---------------------------------------------------------------------------
# Place and route
# ---------------------------------------------------------------------------
# Port buffers would stand between the analog loads and the sized drivers.
export DONT_BUFFER_PORTS = 1
export PLACE_DENSITY     = 0.30
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export OR_SEED           = 11
