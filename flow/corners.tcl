# each corner alone, since the stock metrics merge them
foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_corner_${corner}.rpt
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -fields {slew cap} > $report
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -fields {slew cap} >> $report

  # every bit of d, for the window at the retimer pins
  report_checks -path_delay min_max -scenes $corner -to [get_ports d*] \
    -group_path_count 8 -endpoint_path_count 1 -format full_clock_expanded >> $report
}
