# ============================================================================
# flow.tcl : router violations and slack of the routed control logic
# ============================================================================

namespace eval flow {
    namespace export route_violations drc_violations antenna_violations \
        worst_slack worst report
}

source [file join [file dirname [file normalize [info script]]] textfile.tcl]

proc flow::count {name value} {
    if {![string is digit -strict $value]} {
        error "$name is not a count: \"$value\""
    }
    return [scan $value %d]
}

# ----------------------------------------------------------------------------
# Detailed route log
# ----------------------------------------------------------------------------
# The router prints a count after every iteration, so the last one before its
# completion line is the routed result.

proc flow::route_violations {text} {
    set done [string first {Complete detail routing} $text]
    if {$done < 0} {
        error "the route log has no completion line"
    }
    set pattern {Number of violations = (\S+?)\.?\s*$}
    set last {}
    foreach line [split [string range $text 0 $done] \n] {
        if {[regexp $pattern $line -> value]} {
            set last $value
        } elseif {[string match {*Number of violations*} $line]} {
            error "unread violation line: \"[string trim $line]\""
        }
    }
    if {$last eq {}} {
        error "the route log has no violation count"
    }
    return [count "router violations" $last]
}

# The last antenna check after routing, nets with a violation
proc flow::antenna_violations {text} {
    set found [regexp -all -inline -line {ANT-0002\]\s+Found (\S+) net violations} $text]
    if {$found eq {}} {
        error "the route log has no antenna check"
    }
    return [count "antenna violations" [lindex $found end]]
}

# ----------------------------------------------------------------------------
# Router's DRC report
# ----------------------------------------------------------------------------
# Each record opens with its type line, and its other lines are not read.
# Text ahead of the first record is not a report.

proc flow::drc_violations {text} {
    set total 0
    foreach line [split $text \n] {
        if {[regexp {^\s*violation type:} $line]} {
            incr total
        } elseif {$total == 0 && [string trim $line] ne {}} {
            error "unread DRC report line: \"[string trim $line]\""
        }
    }
    return $total
}

# ----------------------------------------------------------------------------
# Timing report of one corner
# ----------------------------------------------------------------------------
# kind is max (setup) or min (hold). Exactly one line of each must be there.

proc flow::worst_slack {text kind} {
    if {$kind ni {max min}} {
        error "unknown slack kind \"$kind\""
    }
    set found [regexp -all -inline -line "^worst slack $kind (.*)\$" $text]
    if {[llength $found] != 2} {
        error "expected one worst $kind slack line, found [expr {[llength $found] / 2}]"
    }
    set value [string trim [lindex $found 1]]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "worst $kind slack is not a number: \"$value\""
    }
    return [expr {double($value)}]
}

proc flow::worst {values} {
    if {[llength $values] == 0} {
        error "no slack to compare"
    }
    set least [lindex $values 0]
    foreach value $values {
        if {$value < $least} {
            set least $value
        }
    }
    return $least
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# A count in the log that differs from the report's means that one of them
# is not the routed result, so it stops the run.

proc flow::report {route_log drc_report corners} {
    if {[llength $corners] == 0 || [llength $corners] % 2} {
        error "corners must be given as name and report pairs"
    }
    set log [textfile::read $route_log]
    set routed [route_violations $log]
    set listed [drc_violations [textfile::read $drc_report]]
    if {$routed != $listed} {
        error "the route log counts $routed violations and its report $listed"
    }

    set lines [list [list route_violations $routed]]
    lappend lines [list antenna_violations [antenna_violations $log]]
    set setups {}
    set holds {}
    foreach {corner path} $corners {
        set text [textfile::read $path]
        set setup [worst_slack $text max]
        set hold [worst_slack $text min]
        lappend setups $setup
        lappend holds $hold
        lappend lines [list setup_slack_${corner}_ns $setup]
        lappend lines [list hold_slack_${corner}_ns $hold]
    }
    lappend lines [list setup_slack_ns [worst $setups]]
    lappend lines [list hold_slack_ns [worst $holds]]
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 4} {
        puts stderr "usage: tclsh meas/flow.tcl ROUTE_LOG DRC_REPORT CORNER STA_LOG ..."
        exit 2
    }
    if {[catch {flow::report {*}[lrange $::argv 0 1] [lrange $::argv 2 end]} lines]} {
        puts stderr "flow: $lines"
        exit 1
    }
    foreach line $lines {
        lassign $line name value
        if {[string match *_ns $name]} {
            puts [format "%s = %.4f" $name $value]
        } else {
            puts "$name = $value"
        }
    }
}
