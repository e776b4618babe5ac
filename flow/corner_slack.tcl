# PER-CORNER SLACK
# The final metrics give only the worst slack over both corners, so each
# corner's worst setup and hold slack is written out here, with the SPEF read.
set report [file join $::env(REPORTS_DIR) 6_finish_corners.rpt]
set channel [open $report w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    set slack [expr {[sta::worst_slack_scene $scene $side] * 1e9}]
    puts $channel [format "%s %s %.4f" $check $corner $slack]
  }
}
close $channel
