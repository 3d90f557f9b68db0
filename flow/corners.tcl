set corner_report $::env(REPORTS_DIR)/6_corners.rpt
set report [open $corner_report w]
set samplers [get_cells {sampled*}]
if { [llength $samplers] != 7 } {
  error "[llength $samplers] sampling flip-flops found, expected 7"
}
foreach corner $::env(CORNERS) {
  # The samplers' own slack is the time left for a metastable sample to resolve.
  # It is read before the other queries, which free the path it comes from.
  set sampler_paths [find_timing_paths -from $samplers -path_delay max -sort_by_slack -corner $corner]
  if { [llength $sampler_paths] == 0 } {
    error "no timed path from the samplers at corner $corner"
  }
  set sampler_slack [get_property [lindex $sampler_paths 0] slack]
  puts $report "corner $corner"
  puts $report "worst slack max [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts $report "worst slack min [format %.4f [sta::worst_slack -min -corner $corner]]"
  puts $report "sampler slack max [format %.4f $sampler_slack]"
  close $report
  report_power -corner $corner -digits 4 >> $corner_report
  set report [open $corner_report a]
}
close $report
