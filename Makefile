# ============================================================================
# Makefile               KEEL build targets
# ============================================================================

PYTHON     ?= python3
YOSYS      ?= yosys

LOGIC_DIR  := build/logic
ROUTED_DIR := build/routed
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Parallel simulations are counted by memory: the largest run (the read bench
# on the drawn column) holds about 2.7 GB, so 2.75 GB each after 4 GB for the
# rest of the machine
MEMORY_GB  := $(shell awk '/MemTotal/ {print int($$2 / 1048576)}' /proc/meminfo)
JOBS       := $(shell n=$$(( ($(MEMORY_GB) - 4) * 4 / 11 )); c=$$(nproc); [ $$n -lt 1 ] && n=1; [ $$n -gt $$c ] && n=$$c; echo $$n)
LOGIC_RTL  := rtl/keel_sequencer.sv rtl/keel_access.sv rtl/keel_logic.sv
LOGIC_LIB   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Synthesis script
# insbuf is limited to output ports so that clear, which shares the clamp
# flop after merging, gets its own buffer and internal aliases get none.
LOGIC_YOSYS = \
	read_slang $(LOGIC_RTL) --top keel_logic; \
	read_liberty -lib $(LOGIC_LIB); \
	synth -top keel_logic -flatten; \
	dfflibmap -liberty $(LOGIC_LIB); \
	abc -liberty $(LOGIC_LIB); \
	opt_clean -purge; \
	hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	insbuf -buf sky130_fd_sc_hd__buf_2 A X o:*; \
	rename -enumerate; \
	hierarchy -top keel_logic -purge_lib; \
	check -assert; \
	tee -o $(LOGIC_DIR)/stat.txt stat -liberty $(LOGIC_LIB); \
	write_json $(LOGIC_DIR)/keel_logic.json; \
	write_verilog -noattr -noexpr $(LOGIC_DIR)/keel_logic.v

.PHONY: all deps logic logic-bench flow routed benches layout layout-png wake plots test crossings clean check-pdk

# ----------------------------------------------------------------------------
# Everything from source
# ----------------------------------------------------------------------------

all: deps logic routed benches layout

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

logic: $(LOGIC_DIR)/keel_logic.spice

$(LOGIC_DIR)/keel_logic.json $(LOGIC_DIR)/keel_logic.v &: $(LOGIC_RTL) | check-pdk
	mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_DIR)/yosys.log -p '$(LOGIC_YOSYS)'

$(LOGIC_DIR)/keel_logic.spice: $(LOGIC_DIR)/keel_logic.json keel/gatenetlist.py
	$(PYTHON) keel/gatenetlist.py $< -o $@

logic-bench:
	bash benches/logic_bench.sh

# Stock OpenROAD flow on the logic, under build/flow
flow:
	bash flow/run_flow.sh

# Routed netlist with its wire capacitance, in the port order of make logic
FLOW_RESULTS ?= build/flow/results/sky130hd/keel_logic/base

routed: $(ROUTED_DIR)/keel_logic.spice

$(ROUTED_DIR)/keel_logic.spice: $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef \
		$(LOGIC_DIR)/keel_logic.spice keel/routed.py keel/gatenetlist.py | check-pdk
	$(PYTHON) -m keel.routed $(FLOW_RESULTS) --ports $(LOGIC_DIR)/keel_logic.spice -o $@

# The flow's final netlist and parasitics, from make logic's netlist
FLOW_INPUTS := $(LOGIC_DIR)/keel_logic.v flow/config.mk flow/keel_logic.sdc flow/leaf.tcl \
	flow/slack.tcl flow/figures.tcl flow/run_flow.sh

$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef &: $(FLOW_INPUTS)
	bash flow/run_flow.sh

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------
# PYTHON_EXE is a Python with the klayout module.

PYTHON_EXE ?= python3
LAYOUT_DIR := build/layout

layout: $(LAYOUT_DIR)/keel_column.gds $(LAYOUT_DIR)/keel_rwslice.gds

$(LAYOUT_DIR)/keel_column.gds $(LAYOUT_DIR)/keel_rwslice.gds &: layout/keel_layout.py \
		spice/keel_column.spice spice/keel_bitcell.spice spice/keel_precharge.spice \
		spice/keel_muxleg.spice spice/keel_rwslice.spice spice/keel_writedriver.spice \
		spice/keel_sense.spice
	$(PYTHON_EXE) layout/keel_layout.py --out $(LAYOUT_DIR)

# The picture is committed, this target redraws it from the column's GDS.
layout-png: $(LAYOUT_DIR)/keel_column.gds
	$(PYTHON_EXE) layout/keel_png.py $< doc/keel_column.png

# ----------------------------------------------------------------------------
# Generated bench decks
# ----------------------------------------------------------------------------
# The decks are committed. This target rewrites them, and git diff shows any
# drift from their generator.

benches: deps
	$(PYTHON) benches/generate.py

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# The plots are committed, this target redraws them from the folders of a
# whole sign-off run (RUNS holds keel/spec).

RUNS       ?= build/signoff
MATPLOTLIB := matplotlib==3.11.2

plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check $(MATPLOTLIB)
	$(PYTHON) doc/plots.py $(RUNS)

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------

wake: deps layout
	rm -rf build/signoff/wake
	signoff sim signoff/keel.toml signature --corner tt_025C_1v80 --samples 2 --out build/signoff/wake
	$(PYTHON) -m keel.signature build/signoff/wake/spec/signature/*/signature.txt

test: all
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# ----------------------------------------------------------------------------
# Crossings of the specification's ranges, outside CI
# ----------------------------------------------------------------------------
# Each block's shortest bench at ss, -40 C, 1.62 V and at ff, 105 C, 1.62 V,
# and the whole macro's writes and reads at the cold point.
# The results go under build/signoff/crossing_*, and doc/crossings.rst
# records them.

COLD := --corner ss_105C_1v62 --at temp=-40
HOT  := --corner ff_n40C_1v98 --at temp=105 --at vdd=1.62

crossings: all
	status=0; \
	for point in cold hot; do \
		if [ $$point = cold ]; then where="$(COLD)"; else where="$(HOT)"; fi; \
		signoff sim -j $(JOBS) signoff/keel_core.toml column $$where --samples 2 --out build/signoff/crossing_column_$$point || status=1; \
		for bench in standby read; do \
			signoff sim -j $(JOBS) signoff/keel.toml $$bench $$where --out build/signoff/crossing_$${bench}_$$point || status=1; \
		done; \
		signoff sim -j $(JOBS) signoff/keel.toml signature $$where --samples 2 --out build/signoff/crossing_signature_$$point || status=1; \
		signoff sim -j $(JOBS) signoff/keel.toml sense $$where --samples 20 --out build/signoff/crossing_sense_$$point || status=1; \
	done; \
	signoff sim -j $(JOBS) signoff/keel.toml macro $(COLD) --samples 2 --out build/signoff/crossing_macro_cold || status=1; \
	exit $$status

check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(LOGIC_LIB)" || { echo "missing Liberty $(LOGIC_LIB)" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Housekeeping
# ----------------------------------------------------------------------------

clean:
	rm -rf build/logic build/logic_bench build/flow build/routed build/layout build/signoff build/deps.stamp
