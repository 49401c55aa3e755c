# Hook of the flow's final report step (POST_FINAL_REPORT_TCL). It runs in the same session
# after the stock report: routed design, extracted parasitics, propagated clock, the SDC's
# derate. It writes 6_finish_corners.rpt beside the stock 6_finish.rpt with
#   corner NAME setup|hold    followed by OpenSTA's slack table, one row a path group
#   unrouted nets N           signal nets of two or more pins that have no wire

set report $::env(REPORTS_DIR)/6_finish_corners.rpt
set stream [open $report w]
close $stream

proc corners_line { report text } {
  set stream [open $report a]
  puts $stream $text
  close $stream
}

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    corners_line $report "corner $corner $check"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
corners_line $report "unrouted nets $unrouted"
