# The routed design's figures, in the flow's final session (parasitics extracted, both library
# corners, the constraints as the flow carried them): the worst path of each group for setup and
# hold at each corner, and the constraints in force, derates included, as OpenSTA writes them.
set figures [file join $::env(REPORTS_DIR) 6_figures.rpt]
set applied [file join $::env(REPORTS_DIR) 6_figures.sdc]
check_setup -verbose > $figures
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -corner $corner -format full -digits 4 >> $figures
  }
}
write_sdc -no_timestamp $applied
