# ==============================================================================
# corner_slack.tcl  worst routed slack at each corner
# ==============================================================================
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report [format "%-8s %12s %12s" corner setup_ns hold_ns]

foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    set row [list $corner]
    foreach side {max min} {
        set slack [sta::worst_slack_scene $scene $side]
        # An unconstrained corner reports an infinite slack: stop the flow there.
        if {abs($slack) > 1e-3} {
            close $report
            error "corner $corner has no constrained $side path"
        }
        lappend row [sta::time_sta_ui $slack]
    }
    puts $report [format "%-8s %12.4f %12.4f" {*}$row]
}

close $report
