# ============================================================================
# slack.tcl              Slack of the routed logic at one corner
# ============================================================================
# Run by run_flow.sh in the flow's results folder with one Liberty corner
# loaded. The flow times all its corners in one timing run, where the forwarded
# aclk takes its latency from another corner than the data, so its figures
# are taken here one corner at a time.

set platform $::env(FLOW_HOME)/platforms/sky130hd/lef
set reports  $::env(KEEL_REPORTS)
set corner   $::env(KEEL_CORNER)

read_lef $platform/sky130_fd_sc_hd.tlef
read_lef $platform/sky130_fd_sc_hd_merged.lef
read_liberty $::env(KEEL_LIB)
read_verilog 6_final.v
link_design keel_logic
read_sdc $::env(KEEL_SDC)
read_spef 6_final.spef
set_propagated_clock [all_clocks]

# Slack of every path group
report_checks -path_delay max -format slack_only -digits 3 > $reports/keel_setup_$corner.rpt
report_checks -path_delay min -format slack_only -digits 3 > $reports/keel_hold_$corner.rpt

# Worst paths, for the record
report_checks -path_delay max -group_path_count 4 -format full_clock_expanded -digits 3 > $reports/keel_paths_$corner.rpt
report_checks -path_delay min -group_path_count 4 -format full_clock_expanded -digits 3 >> $reports/keel_paths_$corner.rpt

# Input setup and hold at the clk pin
# With the host's delays set to zero, a setup slack s leaves a setup time of
# period - s, and a hold slack s a hold time of -s, uncertainty and derate
# included.
set period [get_property [get_clocks clk] period]
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -clock clk 0 $inputs
set table [open $reports/keel_inputs_$corner.rpt w]
puts $table [format "%-10s %10s %10s" port setup_ns hold_ns]
foreach port [lsort [lmap input $inputs {get_full_name $input}]] {
  # each search frees the paths of the one before
  set slacks {}
  foreach check {max min} {
    set found [find_timing_paths -from [get_ports $port] -path_delay $check]
    lappend slacks [expr {$found == "" ? "none" : [get_property [lindex $found 0] slack]}]
  }
  if {"none" in $slacks} {
    puts $table [format "%-10s %10s %10s" $port none none]
    continue
  }
  puts $table [format "%-10s %10.3f %10.3f" $port [expr {$period - [lindex $slacks 0]}] [expr {-[lindex $slacks 1]}]]
}
close $table
