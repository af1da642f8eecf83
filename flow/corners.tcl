# ============================================================================
# corners.tcl    worst slack and power of each corner, routed
# ============================================================================
# Runs in the flow's final report, after extraction.
# OpenSTA gives a latch that borrows zero setup slack, and a negative one
# only when the borrow overruns. The strobe-enable latch borrows by design,
# so a latch end counts only when negative.
proc worst_slack {corner min_max} {
  set worst 1e30
  set ends [find_timing_paths -path_delay $min_max -scenes $corner \
              -group_path_count 10000 -endpoint_path_count 1]
  foreach end $ends {
    set slack [sta::time_sta_ui [$end slack]]
    if {$min_max eq "max" && [$end is_latch_check] && $slack >= 0} {
      continue
    }
    if {$slack < $worst} {
      set worst $slack
    }
  }
  if {$worst >= 1e29} {
    error "no timing path at corner $corner"
  }
  return $worst
}

set path $::env(REPORTS_DIR)/6_corners.rpt
set report [open $path w]
foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  puts $report [format "setup_slack_ns %.4f" [worst_slack $corner max]]
  puts $report [format "hold_slack_ns %.4f" [worst_slack $corner min]]
}
close $report

# ----------------------------------------------------------------- detail
foreach corner $::env(CORNERS) {
  set report [open $path a]
  puts $report "power $corner"
  close $report
  report_power -scene $corner >> $path
  report_checks -scenes $corner -path_delay min_max -group_path_count 3 \
    -format full_clock_expanded >> $path
}
