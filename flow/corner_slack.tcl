# Worst slack at each corner
source [file join $::env(SAR_CAL_FLOW_DIR) comparator_gate.tcl]

set header "corner setup_slack_ns hold_slack_ns"

# Collect the worst slack of each corner
# worst_slack gives 1e30 where no path is constrained, so stop there rather than report a pass.
set corner_rows {}
foreach corner $::env(CORNERS) {
    set setup [worst_slack -corner $corner -max]
    set hold [worst_slack -corner $corner -min]
    if {$setup > 1e29 || $hold > 1e29} {
        error "corner $corner has no constrained path"
    }
    lappend corner_rows [format "%s %.4f %.4f" $corner $setup $hold]
}

# Collect the slack of the comparator clock gate at each corner
# Both ends must be the data checks of the constraints, so a lost check stops here.
lassign [comparator_gate::find] gate_clock gate_enable
set gating_rows {}
foreach corner $::env(CORNERS) {
    set slacks {}
    foreach delay {max min} {
        set ends [find_timing_paths -to $gate_enable -corner $corner -path_delay $delay]
        if {[llength $ends] != 1 || ![[lindex $ends 0] is_data_check]} {
            error "corner $corner has no $delay data check at [get_full_name $gate_enable]"
        }
        lappend slacks [get_property [lindex $ends 0] slack]
    }
    lappend gating_rows [format "%s %.4f %.4f" $corner {*}$slacks]
}

# Write both reports
foreach {name rows} [list 6_corner_slack.rpt $corner_rows 6_gating_slack.rpt $gating_rows] {
    set path [file join $::env(REPORTS_DIR) $name]
    set report [open $path w]
    puts $report $header
    puts $report [join $rows "\n"]
    close $report
    puts "Slack at each corner written to $path"
}
