#!/usr/bin/env bash
# ============================================================================
# run_flow.sh            Stock OpenROAD flow on keel_logic, with its figures
# ============================================================================

set -u

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work="$(realpath -m "$SIGNOFF_DIR")/flow"
else
    work="$root/build/flow"
fi
cd "$root"

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Tools and kit
# ----------------------------------------------------------------------------

for tool in make flock yosys openroad python3 timeout; do
    command -v "$tool" >/dev/null 2>&1 || fail "missing tool: $tool"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] \
    || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"

rm -rf "$work"
mkdir -p "$work" || fail "cannot create $work"

# The logic bench and the flow can run side by side, so they take turns to
# rebuild the shared netlist.
mkdir -p build
flock "$root/build/.logic.lock" make --no-print-directory logic >"$work/make_logic.log" 2>&1 \
    || fail "make logic failed, see $work/make_logic.log"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

export KEEL_ROOT="$root"
timeout 900 make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    >"$work/flow.log" 2>&1 \
    || fail "the flow failed or timed out, see $work/flow.log"

# ----------------------------------------------------------------------------
# Slack, one corner at a time
# ----------------------------------------------------------------------------

results="$work/results/sky130hd/keel_logic/base"
export KEEL_REPORTS="$work/reports/sky130hd/keel_logic/base"
export KEEL_SDC="$root/flow/keel_logic.sdc"
libraries="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for pair in slow:ss_100C_1v60 fast:ff_n40C_1v95 cold:ss_n40C_1v60; do
    export KEEL_CORNER="${pair%%:*}" KEEL_LIB="$libraries/sky130_fd_sc_hd__${pair#*:}.lib"
    [ -f "$KEEL_LIB" ] || fail "missing Liberty $KEEL_LIB"
    rm -f "$KEEL_REPORTS/keel_setup_$KEEL_CORNER.rpt" "$KEEL_REPORTS/keel_hold_$KEEL_CORNER.rpt"
    (cd "$results" && timeout 300 openroad -no_init -exit "$root/flow/slack.tcl") \
        >"$work/slack_$KEEL_CORNER.log" 2>&1 \
        || fail "timing at the $KEEL_CORNER corner failed, see $work/slack_$KEEL_CORNER.log"
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

python3 -m keel.flow "$work" --design keel_logic --platform sky130hd --corners slow fast cold \
    || fail "no figures from the flow in $work"
