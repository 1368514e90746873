# worst slack at each corner and the antenna check, on the routed database
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

# one read without -corner left the second corner annotated otherwise than the first (0.07 ns of
# setup slack on ss), so each corner reads the extraction itself
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

set report [open $::env(REPORTS_DIR)/7_corners.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report "$corner setup_slack_ns [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $report "$corner hold_slack_ns [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}
puts $report "antenna_nets [check_antennas]"
close $report
