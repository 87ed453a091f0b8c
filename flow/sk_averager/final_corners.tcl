# ----------------------------------------------------------------------------
# final_corners.tcl -- worst slack of each corner after extraction
# ----------------------------------------------------------------------------
# The finish stage records only the worst over all corners, so each corner's
# worst setup and hold slack is added to its metrics here, with its paths.

set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
file delete $corner_report

foreach corner $::env(CORNERS) {
    utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -corner $corner -max]
    utl::metric_float "timing__hold__ws__corner:$corner"  [worst_slack -corner $corner -min]
    report_checks -corner $corner -path_delay min_max -format full_clock_expanded >> $corner_report
}
