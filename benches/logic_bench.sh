#!/usr/bin/env bash
# ============================================================================
# logic_bench.sh         RTL model bench and gate-level reset test
# ============================================================================

set -u

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work="$(realpath -m "$SIGNOFF_DIR")/logic"
else
    work="$root/build/logic_bench"
fi
cd "$root"

fail() {
    echo "logic_bench: $*" >&2
    exit 1
}

# read_figure LOG NAME prints the value of 'logic_xx_tb: NAME = N'
read_figure() {
    sed -n "s/^logic[a-z_]*: $2 = \([0-9-][0-9]*\)\$/\1/p" "$1" | tail -n 1
}

# ----------------------------------------------------------------------------
# Tools and sources
# ----------------------------------------------------------------------------

for tool in make flock yosys python3 iverilog vvp timeout; do
    command -v "$tool" >/dev/null 2>&1 || fail "missing tool: $tool"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
cell_models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
for model in primitives.v sky130_fd_sc_hd.v; do
    [ -f "$cell_models/$model" ] || fail "missing kit Verilog model $cell_models/$model"
done

rm -rf "$work"
mkdir -p "$work" || fail "cannot create $work"

# The logic bench and the flow can run side by side, so they take turns to
# rebuild the shared netlist.
mkdir -p build
flock "$root/build/.logic.lock" make --no-print-directory logic >"$work/make.log" 2>&1 \
    || fail "make logic failed, see $work/make.log"
[ -f build/logic/keel_logic.v ] || fail "make logic left no build/logic/keel_logic.v"

# ----------------------------------------------------------------------------
# RTL against the cycle model
# ----------------------------------------------------------------------------

iverilog -g2012 -o "$work/rtl_tb.vvp" \
    benches/logic/keel_logic_tb.sv rtl/keel_sequencer.sv rtl/keel_access.sv rtl/keel_logic.sv \
    >"$work/rtl_compile.log" 2>&1 \
    || fail "RTL bench compile failed, see $work/rtl_compile.log"

timeout 600 vvp -n "$work/rtl_tb.vvp" >"$work/rtl_tb.log" 2>&1 \
    || fail "RTL bench did not finish, see $work/rtl_tb.log"
grep -q '^logic_tb: done$' "$work/rtl_tb.log" \
    || fail "RTL bench did not finish, see $work/rtl_tb.log"

failures="$(read_figure "$work/rtl_tb.log" failures)"
checks="$(read_figure "$work/rtl_tb.log" checks)"
[ -n "$failures" ] || fail "no failure count in $work/rtl_tb.log"
[ -n "$checks" ] && [ "$checks" -gt 0 ] || fail "RTL bench ran no checks, see $work/rtl_tb.log"

# ----------------------------------------------------------------------------
# Gate-level reset and wake
# ----------------------------------------------------------------------------
# Both the netlist of make logic and the flow's routed netlist, which the
# transistor benches simulate, with its clock tree and the aclk gate moved
# onto the registers' leaf.

routed=build/flow/results/sky130hd/keel_logic/base/6_final.v
[ -f "$routed" ] || fail "no routed netlist $routed, run make routed first"

unknown=0
for pair in synthesised:build/logic/keel_logic.v routed:$routed; do
    name="${pair%%:*}" netlist="${pair#*:}"
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/gl_$name.vvp" \
        benches/logic/keel_logic_gl_tb.sv "$netlist" \
        "$cell_models/primitives.v" "$cell_models/sky130_fd_sc_hd.v" \
        >"$work/gl_${name}_compile.log" 2>&1 \
        || fail "gate-level bench compile of the $name netlist failed, see $work/gl_${name}_compile.log"

    log="$work/gl_$name.log"
    timeout 600 vvp -n "$work/gl_$name.vvp" >"$log" 2>&1 \
        || fail "gate-level bench of the $name netlist did not finish, see $log"
    grep -q '^logic_gl_tb: done$' "$log" \
        || fail "gate-level bench of the $name netlist did not finish, see $log"

    found="$(read_figure "$log" unknown_outputs)"
    ready_edges="$(read_figure "$log" ready_edges)"
    mode_cycles="$(read_figure "$log" mode_cycles)"
    [ -n "$found" ] || fail "no unknown output count in $log"
    unknown=$((unknown + found))

    # The wake half of the test only counts if the netlist reached READY and mode.
    # A wake of the wrong length is a failure of the netlist, counted with the rest.
    [ -n "$ready_edges" ] && [ "$ready_edges" -ge 0 ] \
        || fail "gate-level wake of the $name netlist never raised ready, see $log"
    [ -n "$mode_cycles" ] && [ "$mode_cycles" -gt 0 ] \
        || fail "gate-level wake of the $name netlist never set mode, see $log"
    if [ "$ready_edges" != "3" ]; then
        echo "logic_bench: gate-level wake of the $name netlist gave ready $ready_edges edges after wake, expected 3" >&2
        failures=$((failures + 1))
    fi
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"
exit 0
