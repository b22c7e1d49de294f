# ============================================================================
# levels.test : instance checks on the hand-written SPICE levels
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
# Continuation lines are joined and comments dropped.

proc statements {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                error "$path: continuation before any statement"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Subcircuit ports and instances, as {subckt name ports} and
# {parent instance nodes master}
proc structure {paths} {
    set subckts {}
    set instances {}
    foreach path $paths {
        set parent ""
        foreach statement [statements $path] {
            set words [regexp -all -inline {\S+} $statement]
            switch -regexp -- [string tolower [lindex $words 0]] {
                {^\.subckt$} {
                    set parent [lindex $words 1]
                    dict set subckts $parent [lrange $words 2 end]
                }
                {^\.ends$} {
                    set parent ""
                }
                {^x} {
                    set words [lsearch -all -inline -not -glob $words *=*]
                    lappend instances [list $parent [lindex $words 0] \
                                           [lrange $words 1 end-1] [lindex $words end]]
                }
            }
        }
    }
    return [list $subckts $instances]
}

# ngspice renames a node that matches a parameter name (vdd) once it stands
# past the 99th node of an instance.
proc lateSupplies {paths} {
    lassign [structure $paths] subckts instances
    set found {}
    foreach instance $instances {
        lassign $instance parent name nodes master
        set position [lsearch -exact $nodes vdd]
        if {$position >= 99} {
            lappend found "$parent.$name"
        }
    }
    foreach {subckt ports} $subckts {
        if {[lsearch -exact $ports vdd] >= 99} {
            lappend found $subckt
        }
    }
    return $found
}

proc portMismatches {paths} {
    lassign [structure $paths] subckts instances
    set found {}
    foreach instance $instances {
        lassign $instance parent name nodes master
        if {[dict exists $subckts $master]
            && [llength $nodes] != [llength [dict get $subckts $master]]} {
            lappend found "$parent.$name"
        }
    }
    return $found
}

set levels [lsort [glob [file join $here .. spice *.spice]]]

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

test levels-1.1 {every level is read} {
    expr {[llength $levels] >= 6 && [llength [lindex [structure $levels] 1]] > 16}
} 1

test levels-1.2 {no supply past the 99th node} {
    lateSupplies $levels
} {}

test levels-1.3 {every instance of a level matches its ports} {
    portMismatches $levels
} {}

test levels-2.1 {a late supply is found} {
    lateSupplies [list [file join $here cases late_vdd.spice]]
} {top.xwide wide top}

test levels-2.2 {a short instance is found} {
    portMismatches [list [file join $here cases late_vdd.spice]]
} {top.xshort}

test levels-2.3 {a missing file fails} -body {
    lateSupplies [list [file join $here cases no_such_level.spice]]
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
