# worst slack of each corner in ns, and unrouted nets
set report [open $::env(REPORTS_DIR)/6_figures.rpt w]
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    puts $report "$corner $check [sta::format_time [sta::worst_slack_scene $corner $check] 4]"
  }
}

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getITermCount] + [$net getBTermCount] < 2 } {
    continue
  }
  if { [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts $report "unrouted $unrouted"
close $report
