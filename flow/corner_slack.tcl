# POST_FINAL_REPORT_TCL (flow/config.mk): the final report's worst setup and hold slack at each
# corner, written beside 6_finish.rpt from the same session (routed, extracted, clocks
# propagated), since the stock report gives only the worst over all corners. Read by flow/run.py.
set out [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
puts $out "# worst slack at each corner of the final report (flow/corner_slack.tcl)"
puts $out "time_unit_s [sta::unit_scale time]"
foreach name [sta::get_scenes] {
  set scene [sta::find_scene $name]
  set setup [sta::format_time [sta::worst_slack_scene $scene max] 4]
  set hold [sta::format_time [sta::worst_slack_scene $scene min] 4]
  puts $out "$name setup $setup hold $hold"
}
close $out
