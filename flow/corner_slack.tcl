# Worst slack at each corner

set path [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set report [open $path w]
puts $report "corner setup_slack_ns hold_slack_ns"

# Write one row for each corner
# worst_slack gives 1e30 where no path is constrained, so stop there rather than report a pass.
foreach corner $::env(CORNERS) {
    set setup [worst_slack -corner $corner -max]
    set hold [worst_slack -corner $corner -min]
    if {$setup > 1e29 || $hold > 1e29} {
        close $report
        error "corner $corner has no constrained path"
    }
    puts $report [format "%s %.4f %.4f" $corner $setup $hold]
}

close $report
puts "Worst slack at each corner written to $path"
