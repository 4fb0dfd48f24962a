# Slack at each corner

set path $::env(REPORTS_DIR)/6_corner_slack.rpt
set file [open $path w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check side} {setup max hold min} {
        set slack [sta::format_time [sta::worst_slack_scene $scene $side] 4]
        puts $file "$corner $check: worst slack $side $slack"
    }
}
close $file
