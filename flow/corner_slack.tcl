# Timing of the routed block at one Liberty corner

# Inputs
foreach name {RESULTS_DIR CORNER_LIB_FILES SDC_FILE CORNER_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}

# Routed design
# The flow's own sessions hold both corners at once; one Liberty corner a session keeps clock
# latencies from mixing corners.
foreach lib $::env(CORNER_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Every path constrained
set report $::env(CORNER_REPORT)
# check_setup returns 0 even when it warns, so its report must be empty.
check_setup -verbose > $report.check_setup
if {[file size $report.check_setup] != 0} {
  error "check_setup found unconstrained or unclocked paths, see $report.check_setup"
}

# Report
report_parasitic_annotation > $report
report_checks -path_delay max -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $report
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
