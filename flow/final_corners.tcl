# Per-corner worst slacks and the constraints in force, after the final extraction
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack -corner $corner $min_max]
    puts $report [format "worst_slack %s %s %.4f" $corner $check $slack]
  }
}
foreach clock [all_clocks] {
  puts $report [format "clock %s %.4f" [get_name $clock] [get_property $clock period]]
}
close $report

write_sdc -no_timestamp $::env(REPORTS_DIR)/6_applied.sdc
