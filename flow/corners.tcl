# worst setup and hold slack of each corner on the routed logic, with the flow's own extraction
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  puts $report [format "worst slack max %.4f" [sta::worst_slack -max -scene $corner]]
  puts $report [format "worst slack min %.4f" [sta::worst_slack -min -scene $corner]]
}
close $report

# the worst paths behind those figures
set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete $paths
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format full_clock >> $paths
  report_checks -path_delay min -scenes $corner -format full_clock >> $paths
}
