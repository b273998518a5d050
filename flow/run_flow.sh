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
# Figures
# ----------------------------------------------------------------------------

python3 -m keel.flow "$work" --design keel_logic --platform sky130hd --corners slow fast \
    || fail "no figures from the flow in $work"
