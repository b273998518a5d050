# ============================================================================
# figures.tcl            Antennas, slack and derate of the routed logic
# ============================================================================
# Sourced at the end of the flow's final report, so that the parasitics and
# both corners are the ones the flow has just timed.

set reports $::env(REPORTS_DIR)

# Antennas
check_antennas -report_file $reports/keel_antennas.rpt

# Slack of every path group at each corner
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format slack_only -digits 3 > $reports/keel_setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -format slack_only -digits 3 > $reports/keel_hold_$corner.rpt
}

# Constraints as the timer holds them, derates included
write_sdc -no_timestamp $reports/keel_final.sdc
