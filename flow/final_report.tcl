# ==============================================================================
# final_report.tcl  Slack of each corner and the decoder's output paths
# ==============================================================================

set corner_report  $::env(REPORTS_DIR)/6_corners.rpt
set decoder_report $::env(REPORTS_DIR)/6_decoder.rpt
set decoder_ports  [get_ports {A_BIT[*] A_SIGN B_BIT[*] B_SIGN}]

file delete -force $corner_report $decoder_report

# ------------------------------------------------------------------------------
# Worst slack by corner and clock
# ------------------------------------------------------------------------------
# The finish report gives one worst slack over both corners, so each corner
# is written here as well.
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set file [open $corner_report a]
    puts $file "corner $corner $check"
    close $file
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $corner_report
  }
}

# ------------------------------------------------------------------------------
# Decoder outputs
# ------------------------------------------------------------------------------
foreach corner $::env(CORNERS) {
  set file [open $decoder_report a]
  puts $file "corner $corner"
  close $file
  report_checks -path_delay max -scenes $corner -to $decoder_ports \
    -format full_clock_expanded -digits 4 >> $decoder_report
}
