# ============================================================================
# march.tcl : bit errors and clock to output of a pattern run
# ============================================================================

namespace eval march {
    variable here  [file dirname [file normalize [info script]]]
    variable usage "usage: tclsh meas/march.tcl PATTERN WAVEFILE ?-figure NAME?"
    variable shown 20
}

source [file join $march::here readout.tcl]

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

proc march::measure {name path} {
    variable shown
    set run    [readout::load $name $path]
    set reads  [readout::reads $run]
    set errors 0
    set misses {}

    foreach read $reads {
        set expected   [dict get $read expected]
        set captured   [dict get $read captured]
        set unresolved [dict get $read unresolved]
        set wrong [readout::bitCount [expr {($expected ^ $captured) | $unresolved}]]
        if {$wrong} {
            incr errors $wrong
            set miss [format "edge %d port %s: expected %04X, captured %04X" \
                          [dict get $read edge] [string toupper [dict get $read port]] \
                          $expected $captured]
            if {$unresolved} {
                append miss [format ", no valid level on bits %04X" $unresolved]
            }
            lappend misses $miss
        }
    }

    if {[llength $reads] == 0} {
        error "[dict get $run path]: the [dict get $run name] pattern scores no read"
    }
    set tcq [readout::slowest $reads]
    if {$tcq eq ""} {
        error "[dict get $run path]: no output settles in any scored read"
    }
    return [dict create errors $errors tcq $tcq scored [llength $reads] idle [readout::idle $run] \
                misses [lrange $misses 0 [expr {$shown - 1}]] missed [llength $misses]]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc march::main {arguments} {
    variable usage
    set figure bit_errors
    set positional {}
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set argument [lindex $arguments $i]
        if {$argument eq "-figure"} {
            set figure [lindex $arguments [incr i]]
            if {![regexp {^[a-z][a-z0-9_]*$} $figure]} {
                puts stderr "march: \"$figure\" is not a figure name\n$usage"
                return 1
            }
        } else {
            lappend positional $argument
        }
    }
    if {[llength $positional] != 2} {
        puts stderr $usage
        return 1
    }

    if {[catch {measure {*}$positional} result]} {
        puts stderr "march: $result"
        return 1
    }
    foreach miss [dict get $result misses] {
        puts stderr "march: $miss"
    }
    if {[dict get $result missed] > [llength [dict get $result misses]]} {
        puts stderr "march: [dict get $result missed] reads wrong in all"
    }
    puts "$figure = [dict get $result errors]"
    puts [format "tcq_max_ns = %.4f" [dict get $result tcq]]
    puts "reads_scored = [dict get $result scored]"

    # Standby current of each entry, and the largest
    set idle [dict get $result idle]
    if {$idle ne ""} {
        set largest ""
        set settledLargest ""
        foreach {name figures} $idle {
            set current [dict get $figures at]
            set settled [dict get $figures settled]
            puts [format "idd_%s_na = %.3f" $name $current]
            puts [format "idd_%s_settled_na = %.3f" $name $settled]
            puts [format "idd_%s_drift_pct = %.3f" $name [dict get $figures drift]]
            if {$largest eq "" || $current > $largest} {
                set largest $current
            }
            if {$settledLargest eq "" || $settled > $settledLargest} {
                set settledLargest $settled
            }
        }
        puts [format "idd_na = %.3f" $largest]
        puts [format "idd_settled_na = %.3f" $settledLargest]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [march::main $::argv]
}
