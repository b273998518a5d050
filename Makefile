# ============================================================================
# Makefile               KEEL build targets
# ============================================================================

PYTHON     ?= python3
YOSYS      ?= yosys

LOGIC_DIR  := build/logic
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Parallel simulations are counted by memory, 2.5 GB each after 4 GB for the
# rest of the machine, because a whole-macro run takes 2.2 GB
MEMORY_GB  := $(shell awk '/MemTotal/ {print int($$2 / 1048576)}' /proc/meminfo)
JOBS       := $(shell n=$$(( ($(MEMORY_GB) - 4) * 2 / 5 )); c=$$(nproc); [ $$n -lt 1 ] && n=1; [ $$n -gt $$c ] && n=$$c; echo $$n)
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

.PHONY: all deps logic logic-bench benches wake test clean check-pdk

# ----------------------------------------------------------------------------
# Everything from source
# ----------------------------------------------------------------------------

all: deps logic benches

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

# ----------------------------------------------------------------------------
# Generated bench decks
# ----------------------------------------------------------------------------
# The decks are committed. This target rewrites them, and git diff shows any
# drift from their generator.

benches: deps
	$(PYTHON) benches/generate.py

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------

wake: deps
	rm -rf build/signoff/wake
	signoff sim signoff/keel.toml signature --corner tt_025C_1v80 --samples 2 --out build/signoff/wake
	$(PYTHON) -m keel.signature build/signoff/wake/spec/signature/*/signature.txt

test: all
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(LOGIC_LIB)" || { echo "missing Liberty $(LOGIC_LIB)" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Housekeeping
# ----------------------------------------------------------------------------

clean:
	rm -rf build/logic build/logic_bench build/signoff build/deps.stamp
