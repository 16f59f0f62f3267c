# Decoder figures after routing

# Write each corner's worst slack, derated, and the antenna count, for the run script.
set report [file join $::env(REPORTS_DIR) 6_decoder_figures.rpt]
set stream [open $report w]
foreach corner $::env(CORNERS) {
  # Take the worst setup and hold slack of the corner, in ns
  set setup [sta::format_time [sta::worst_slack_scene $corner max] 4]
  set hold [sta::format_time [sta::worst_slack_scene $corner min] 4]
  puts $stream "corner $corner setup_slack_ns $setup"
  puts $stream "corner $corner hold_slack_ns $hold"
}
# Count the nets that break the antenna rules
puts $stream "antenna_nets [check_antennas]"
close $stream
puts "figures: wrote $report"
