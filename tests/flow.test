# ============================================================================
# flow.test : router and timing report reading of the flow script
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. meas flow.tcl]

proc case {name} {
    textfile::read [file join $::cases $name]
}

proc run {args} {
    set code [catch {
        exec [info nameofexecutable] [file join $::here .. meas flow.tcl] {*}$args 2>@1
    } output]
    return [list $code [regsub {\nchild process exited abnormally$} $output ""]]
}

# ----------------------------------------------------------------------------
# Route log
# ----------------------------------------------------------------------------

test route-last {the count after the last iteration, not the first} -body {
    list [flow::route_violations [case flow_route_clean.txt]] \
        [flow::route_violations [case flow_route_dirty.txt]]
} -result {0 3}

test route-cut {a log that stops before routing completes fails} -body {
    flow::route_violations [case flow_route_cut.txt]
} -returnCodes error -result {the route log has no completion line}

test route-garbled {a count that is not a number fails} -body {
    flow::route_violations [case flow_route_garbled.txt]
} -returnCodes error -match glob -result {router violations is not a count*}

test route-empty {an empty log fails} -body {
    flow::route_violations [case empty.txt]
} -returnCodes error -result {the route log has no completion line}

test antenna-last {the last antenna check counts} -body {
    list [flow::antenna_violations [case flow_route_clean.txt]] \
        [flow::antenna_violations [case flow_route_dirty.txt]]
} -result {0 1}

test antenna-missing {a log without an antenna check fails} -body {
    flow::antenna_violations [case flow_route_cut.txt]
} -returnCodes error -result {the route log has no antenna check}

# ----------------------------------------------------------------------------
# DRC report
# ----------------------------------------------------------------------------

test drc-records {three records count three} -body {
    flow::drc_violations [case flow_drc_dirty.txt]
} -result 3

test drc-clean {the empty report of a clean route counts zero} -body {
    flow::drc_violations [case flow_drc_clean.txt]
} -result 0

test drc-garbage {text that is not a record fails} -body {
    flow::drc_violations [case garbage.txt]
} -returnCodes error -match glob -result {unread DRC report line*}

# ----------------------------------------------------------------------------
# Timing reports
# ----------------------------------------------------------------------------

test slack-kinds {setup and hold are read from their own lines} -body {
    set text [case flow_sta_slow.txt]
    list [flow::worst_slack $text max] [flow::worst_slack $text min]
} -result {-0.3851 0.4527}

test slack-unconstrained {an infinite slack fails} -body {
    flow::worst_slack [case flow_sta_unconstrained.txt] max
} -returnCodes error -match glob -result {worst max slack is not a number*}

test slack-cut {a report without its hold line fails} -body {
    flow::worst_slack [case flow_sta_cut.txt] min
} -returnCodes error -result {expected one worst min slack line, found 0}

test slack-twice {two reports in one file fail} -body {
    set text [case flow_sta_slow.txt]
    flow::worst_slack $text$text max
} -returnCodes error -result {expected one worst max slack line, found 2}

test slack-kind {an unknown kind fails} -body {
    flow::worst_slack [case flow_sta_slow.txt] setup
} -returnCodes error -result {unknown slack kind "setup"}

test worst-orders {the least slack in either order} -body {
    list [flow::worst {0.2 -0.1}] [flow::worst {-0.1 0.2}]
} -result {-0.1 -0.1}

test worst-empty {no slack fails} -body {
    flow::worst {}
} -returnCodes error -result {no slack to compare}

# ----------------------------------------------------------------------------
# Whole script
# ----------------------------------------------------------------------------
# The slow case holds the worse setup and the fast case the worse hold, so
# each worst figure comes from a different corner.

test script-figures {per-corner and worst figures, corners in both orders} -body {
    set route [file join $cases flow_route_clean.txt]
    set drc   [file join $cases flow_drc_clean.txt]
    set slow  [file join $cases flow_sta_slow.txt]
    set fast  [file join $cases flow_sta_fast.txt]
    list [run $route $drc slow $slow fast $fast] [run $route $drc fast $fast slow $slow]
} -result [list [list 0 [join {
    {route_violations = 0}
    {antenna_violations = 0}
    {setup_slack_slow_ns = -0.3851}
    {hold_slack_slow_ns = 0.4527}
    {setup_slack_fast_ns = 0.2000}
    {hold_slack_fast_ns = 0.1250}
    {setup_slack_ns = -0.3851}
    {hold_slack_ns = 0.1250}
} \n]] [list 0 [join {
    {route_violations = 0}
    {antenna_violations = 0}
    {setup_slack_fast_ns = 0.2000}
    {hold_slack_fast_ns = 0.1250}
    {setup_slack_slow_ns = -0.3851}
    {hold_slack_slow_ns = 0.4527}
    {setup_slack_ns = -0.3851}
    {hold_slack_ns = 0.1250}
} \n]]]

test script-mismatch {a log and a report that disagree fail} -body {
    run [file join $cases flow_route_clean.txt] [file join $cases flow_drc_dirty.txt] \
        slow [file join $cases flow_sta_slow.txt]
} -result {1 {flow: the route log counts 0 violations and its report 3}}

test script-missing {a missing timing report fails} -body {
    run [file join $cases flow_route_clean.txt] [file join $cases flow_drc_clean.txt] \
        slow [file join $cases no_such_report.txt]
} -returnCodes ok -match glob -result {1 {flow: *no_such_report.txt: no such file}}

test script-pairs {a corner without its report fails} -body {
    run [file join $cases flow_route_clean.txt] [file join $cases flow_drc_clean.txt] \
        slow [file join $cases flow_sta_slow.txt] fast
} -result {1 {flow: corners must be given as name and report pairs}}

cleanupTests
