# ============================================================================
# figures.tcl            Antennas and derate of the routed logic
# ============================================================================
# Sourced at the end of the flow's final report. Slack is taken by slack.tcl,
# one corner at a time.

set reports $::env(REPORTS_DIR)

# Antennas
check_antennas -report_file $reports/keel_antennas.rpt

# Constraints as the timer holds them, derates included
write_sdc -no_timestamp $reports/keel_final.sdc
