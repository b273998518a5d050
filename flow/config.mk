# ============================================================================
# config.mk              ORFS settings of keel_logic on sky130hd
# ============================================================================

export DESIGN_NAME     = keel_logic
export DESIGN_NICKNAME = keel_logic
export PLATFORM        = sky130hd

# ----------------------------------------------------------------------------
# Netlist and constraints
# ----------------------------------------------------------------------------
# The flow places the netlist of make logic, which the gate-level reset test
# and the macro bench simulate, in place of synthesising its own.

export SYNTH_NETLIST_FILES = $(KEEL_ROOT)/build/logic/keel_logic.v
export SDC_FILE            = $(KEEL_ROOT)/flow/keel_logic.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

KEEL_LIB_DIR          = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KEEL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KEEL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Figures of the routed logic
# ----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(KEEL_ROOT)/flow/figures.tcl
