# ------------------------------------------------------------------------------------------------------------
# corners.tcl  Worst paths of each corner after routing
# ------------------------------------------------------------------------------------------------------------
# The stock final report takes the worst over both corners. Each corner gets its own report here, in json,
# whose times are in seconds whatever the Liberty unit.
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 -format json \
      > $::env(REPORTS_DIR)/6_${corner}_${check}.json
  }
}
