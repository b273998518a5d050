# ============================================================================
# keel_logic.sdc         Constraints of the wake and access logic
# ============================================================================

current_design keel_logic

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

set period 10.0
create_clock -name clk -period $period [get_ports clk]

# aclk is the access registers' clock leaf, gated and forwarded to the analog
# timing chain. It is declared combinational so that its latency is traced
# through the gate's clock pin and never through the enable flop.
create_generated_clock -name aclk -combinational -source [get_ports clk] [get_ports aclk]

set_clock_uncertainty -setup 0.20 [get_clocks {clk aclk}]
set_clock_uncertainty -hold  0.05 [get_clocks {clk aclk}]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# The host is a register on the same clock, driving through a buf_2. Its own
# clock tree and clock to output make every input, rst_n included, change
# 1.0 to 2.0 ns after the rising edge at the clk pin. The testbenches drive
# them at 2.0 ns.

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay  -clock clk -max 2.0 $inputs
set_input_delay  -clock clk -min 1.0 $inputs

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

set_load 0.010 [all_outputs]

# aclk drives only the first inverter of keel_timing, about 3 fF with its
# wire. The 10 fF of the other outputs would delay aclk and flatter the
# register step.
set_load 0.003 [get_ports aclk]

# Access outputs against the analog budget
# The chain opens its window from aclk, so the registers must settle within
# the register step of the read budget after aclk. The outputs of one access
# must hold until the previous access's window has closed, at most
# window_end after aclk.
set access     [get_ports {rd wr row[*] col[*] dq[*]}]
set step       1.10
set window_end 5.0
set_output_delay -clock aclk -max [expr {$period - $step}] $access
set_output_delay -clock aclk -min [expr {$period - $window_end}] $access

# Sequencer outputs switch the header and clamps, which only need to settle
# within the cycle.
set sequencer [get_ports {soft_en main_en clamp clear ready mode}]
set_output_delay -clock clk -max 2.0 $sequencer
set_output_delay -clock clk -min 0.0 $sequencer

# ----------------------------------------------------------------------------
# On-chip variation
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
