# ============================================================================
# leaf.tcl               aclk gate moved onto the access registers' leaf
# ============================================================================
# Sourced after the clock tree is built. The tree builder gives the aclk gate
# a branch of its own beside the registers' tree, so the analog window and
# the access registers would see different clock buffers. The gate's clock
# input is moved onto the clock net of the register behind row[0], and the
# gate's own branch, left without loads, is removed.

set block [ord::get_db_block]

proc keel_driver {net} {
  foreach iterm [$net getITerms] {
    if {[$iterm isOutputSignal]} {
      return $iterm
    }
  }
  return ""
}

proc keel_fail {message} {
  utl::error FLW 900 "leaf.tcl: $message"
}

# Register leaf
set row_port [$block findBTerm {row[0]}]
if {$row_port == "NULL"} { keel_fail "no port row\[0\]" }
set row_driver [keel_driver [$row_port getNet]]
if {$row_driver == ""} { keel_fail "row\[0\] has no driver" }
set register [$row_driver getInst]
set register_clock [$register findITerm CLK]
if {$register_clock == "NULL"} {
  keel_fail "row\[0\] is driven by [[$register getMaster] getName], not a register"
}
set leaf [$register_clock getNet]

# Gate behind aclk
# It must be the two-input AND of the clock and aclk_run, the flop that reset
# clears. Anything else (a buffer on aclk, a resynthesised gate) stops the
# flow, because moving its input could bypass the gate.
set aclk_port [$block findBTerm aclk]
if {$aclk_port == "NULL"} { keel_fail "no port aclk" }
set gate_output [keel_driver [$aclk_port getNet]]
if {$gate_output == ""} { keel_fail "aclk has no driver" }
set gate [$gate_output getInst]
set gate_master [[$gate getMaster] getName]
if {![string match "sky130_fd_sc_hd__and2_*" $gate_master]} {
  keel_fail "aclk is driven by $gate_master ([$gate getName]), not by the and2 gate"
}
set gate_clock ""
set gate_enable ""
foreach iterm [$gate getITerms] {
  if {![$iterm isInputSignal] || [$iterm getNet] == "NULL"} { continue }
  set source [keel_driver [$iterm getNet]]
  if {$source != "" && [[$source getMTerm] getName] == "Q"} {
    set gate_enable $iterm
  } else {
    set gate_clock $iterm
  }
}
if {$gate_enable == ""} { keel_fail "the aclk gate [$gate getName] has no flop on its enable" }
if {$gate_clock == ""} { keel_fail "the aclk gate [$gate getName] has no clock input" }
if {[[$gate_clock getNet] getSigType] != "CLOCK"} {
  keel_fail "the aclk gate's input [[$gate_clock getNet] getName] is not a clock net"
}

# Move the gate and drop its branch
set branch [$gate_clock getNet]
if {[$branch getName] == [$leaf getName]} {
  puts "leaf.tcl: [$gate getName] already on [$leaf getName]"
} else {
  $gate_clock disconnect
  $gate_clock connect $leaf
  puts "leaf.tcl: [$gate getName]/[[$gate_clock getMTerm] getName] moved from [$branch getName] to [$leaf getName]"
  while {$branch != "NULL" && [llength [$branch getITerms]] == 1 && [llength [$branch getBTerms]] == 0} {
    set buffer [[lindex [$branch getITerms] 0] getInst]
    set input_net [[$buffer findITerm A] getNet]
    puts "leaf.tcl: removed [$buffer getName] ([[$buffer getMaster] getName])"
    odb::dbInst_destroy $buffer
    odb::dbNet_destroy $branch
    set branch $input_net
    if {$branch != "NULL" && [$branch getBTerms] != "" } { break }
  }
}

# Timing repair against the forwarded clock
set ::clock_tree_built 1
source $::env(KEEL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
