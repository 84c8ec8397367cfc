# SLACK AT EACH CORNER
# The stock final report gives the worst slack over both corners at once, so each corner's
# worst setup and hold path is written here on the same extracted, derated design.
set report [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
    foreach {side check} {max setup min hold} {
        set path [lindex [find_timing_paths -scenes $corner -path_delay $side -sort_by_slack] 0]
        if {$path eq ""} {
            error "no $check path at the $corner corner"
        }
        puts $report "$corner $check [sta::format_time [$path slack] 4]"
    }
}
close $report
