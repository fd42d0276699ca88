# Sourced by the stock flow's final report step (POST_FINAL_REPORT_TCL), with the routed block,
# its parasitics and both library corners loaded: the worst setup and hold slack at each corner,
# and the nets of two or more pins that the router left without a wire.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup_slack_ns [worst_slack -max -corner $corner]"
  puts $report "$corner hold_slack_ns [worst_slack -min -corner $corner]"
}
close $report

set open 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  if {[$net getWire] eq "NULL"} { incr open }
}
set report [open $::env(REPORTS_DIR)/6_open_nets.rpt w]
puts $report "open_nets $open"
close $report
