# ============================================================================
# slack.tcl              Slack of the routed logic at one corner
# ============================================================================
# Run by run_flow.sh in the flow's results folder with one Liberty corner
# loaded. The flow times all its corners in one session, where the forwarded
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
