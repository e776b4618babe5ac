#!/usr/bin/env tclsh

set run build/flow
set reports $run/reports/ihp-sg13g2/sar_logic/base
set logs $run/logs/ihp-sg13g2/sar_logic/base
set results $run/results/ihp-sg13g2/sar_logic/base

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "$path is missing; run make flow first" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc metric {text key path} {
    set pattern "\"$key\"\\s*:\\s*(\[-+0-9.eE\]+)"
    if {![regexp $pattern $text -> value] || ![string is double -strict $value]} {
        fail "no $key in $path"
    }
    return $value
}

# DERATE
# The final SDC is what the flow's last timing read, so it must still carry the derate.
set sdc_path $results/6_final.sdc
set sdc [read_text $sdc_path]
foreach {side factor} {early 0.95 late 1.05} {
    if {![regexp -line "^set_timing_derate -$side (\\S+)\\s*$" $sdc -> value] || $value != $factor} {
        fail "$sdc_path sets no $side derate of $factor"
    }
}

# ROUTING
set route_path $logs/5_2_route.json
set route_violations [metric [read_text $route_path] detailedroute__route__drc_errors $route_path]
if {![string is integer -strict $route_violations]} { fail "route violations '$route_violations' is not a count" }

# SLACK AT EACH CORNER
set corner_path $reports/6_finish_corners.rpt
foreach line [split [string trim [read_text $corner_path]] \n] {
    if {![regexp {^(setup|hold) (\S+) (\S+)$} $line -> check corner value] || ![string is double -strict $value]} {
        fail "unreadable line '$line' in $corner_path"
    }
    set slack($check,$corner) $value
}
foreach corner {slow fast} {
    foreach check {setup hold} {
        if {![info exists slack($check,$corner)]} { fail "no $check slack for corner $corner in $corner_path" }
    }
}

# The per-corner report comes from a hook in the final report; its worst
# slack must be the one in the same run's metrics.
set metrics_path $logs/6_report.json
set metrics [read_text $metrics_path]
foreach check {setup hold} {
    set worst [metric $metrics finish__timing__${check}__ws $metrics_path]
    set lower [expr {min($slack($check,slow), $slack($check,fast))}]
    if {abs($worst - $lower) > 0.001} {
        fail "$check slack $lower in $corner_path differs from $worst in $metrics_path"
    }
}

puts "route_violations = $route_violations"
foreach corner {slow fast} {
    foreach check {setup hold} {
        puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack($check,$corner)]
    }
}
