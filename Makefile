# ============================================================================
# Makefile               KEEL build targets
# ============================================================================

PYTHON     ?= python3
YOSYS      ?= yosys

LOGIC_DIR  := build/logic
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

.PHONY: logic logic-bench clean check-pdk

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

check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(LOGIC_LIB)" || { echo "missing Liberty $(LOGIC_LIB)" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Housekeeping
# ----------------------------------------------------------------------------

clean:
	rm -rf build
