# Worst slack at each corner

# The finish metrics keep only the worst slack over both corners, so this
# writes each corner's own, with its worst paths, from the routed and
# extracted design.
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
file delete $report

foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    if {$scene eq "NULL" || $scene eq ""} {
        error "no timing corner named $corner"
    }

    # Write the worst setup and hold slack
    # A corner with no constrained path gives the timer's infinity (1e30 s).
    set handle [open $report a]
    puts $handle "\n=========================================================================="
    puts $handle "corner $corner"
    puts $handle "--------------------------------------------------------------------------"
    foreach side {max min} {
        set slack [sta::worst_slack_scene $scene $side]
        if {abs($slack) > 1e-3} {
            puts $handle "worst slack $side unconstrained"
        } else {
            puts $handle [format "worst slack %s %.4f" $side [sta::time_sta_ui $slack]]
        }
    }
    close $handle

    # Append the worst paths
    report_checks -scenes $corner -path_delay min_max -format full_clock_expanded \
        -fields {slew cap net fanout} >> $report
}
