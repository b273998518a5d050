# ============================================================================
# keel_logic.sdc         Constraints of the wake and access logic
# ============================================================================

current_design keel_logic

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# The host launches every input, rst_n included, on the rising edge and
# drives it through a buf_2. The outputs feed the macro's own decode, timing
# and header, which the transistor benches time, so here they only have to
# settle with 2 ns of the cycle left for those blocks.

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay  -clock clk -max 2.0 $inputs
set_input_delay  -clock clk -min 0.1 $inputs

set_load 0.010 [all_outputs]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ----------------------------------------------------------------------------
# On-chip variation
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
