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
# At 1.60 V the cells are slower cold than hot for some arcs, so the access
# outputs are checked at ss, -40 C as well.
export CORNERS        = slow fast cold
export SLOW_LIB_FILES = $(KEEL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KEEL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export COLD_LIB_FILES = $(KEEL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Timing-driven placement starts by removing every buffer, and with it the
# one that keeps clear apart from clamp, whose flops synthesis merges.
export GPL_TIMING_DRIVEN  = 0

# Only the inputs get port buffers, plain buf_2. The outputs drive the
# macro's own decode and timing next to the block, and a buffer there adds
# 0.27 ns to the register step (0.42 ns with the flow's default choice, the
# clkdlybuf4s15_1).
export BUFFER_PORTS_ARGS  = -inputs -buffer_cell sky130_fd_sc_hd__buf_2

# The aclk gate shares the access registers' clock leaf, and timing is
# repaired once that move is made.
export SKIP_CTS_REPAIR_TIMING = 1
export KEEL_SDC               = $(KEEL_ROOT)/flow/keel_logic.sdc
export POST_CTS_TCL           = $(KEEL_ROOT)/flow/leaf.tcl

# ----------------------------------------------------------------------------
# Figures of the routed logic
# ----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(KEEL_ROOT)/flow/figures.tcl
