# ============================================================================
# levels.test : instance checks on the hand-written SPICE levels
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas textfile.tcl]

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
# Continuation lines are joined, comments dropped and includes read in
# place, each relative to the file that names it.

proc statements {path} {
    set result {}
    foreach line [split [textfile::read $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                error "$path: continuation before any statement"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
        } elseif {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            lappend result {*}[statements [file join [file dirname $path] $name]]
        } else {
            lappend result $line
        }
    }
    return $result
}

# Subcircuit ports and instances, as {subckt name ports} and
# {parent instance nodes master}. A level read by several others counts once.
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
                    dict set instances $parent.[lindex $words 0] [list $parent [lindex $words 0] \
                        [lrange $words 1 end-1] [lindex $words end]]
                }
            }
        }
    }
    return [list $subckts [dict values $instances]]
}

# Capacitors that stand in a subcircuit itself, as name and the rest of
# the statement in lower case
proc wireLoads {path subckt} {
    set loads {}
    set parent ""
    foreach statement [statements $path] {
        set words [regexp -all -inline {\S+} [string tolower $statement]]
        switch -glob -- [lindex $words 0] {
            .subckt { set parent [lindex $words 1] }
            .ends   { set parent "" }
            c* {
                if {$parent eq $subckt} {
                    dict set loads [lindex $words 0] [lrange $words 1 end]
                }
            }
        }
    }
    if {![dict size $loads]} {
        error "$path: $subckt has no wire load"
    }
    return $loads
}

# Wire loads of one subcircuit that another lacks or writes otherwise
proc wireMismatches {path subckt otherPath other} {
    set theirs [wireLoads $otherPath $other]
    set found {}
    dict for {name load} [wireLoads $path $subckt] {
        if {![dict exists $theirs $name] || [dict get $theirs $name] ne $load} {
            lappend found $name
        }
    }
    return $found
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
} -returnCodes error -match glob -result {*no_such_level.spice: no such file}

test levels-3.1 {the one-column level carries the top level's wire loads} {
    wireMismatches [file join $here .. spice diereg.spice] diereg \
        [file join $here .. spice diereg_onecol.spice] diereg_onecol
} {}

test levels-3.2 {a wire load that differs or is missing is found} {
    set path [file join $here cases wire_levels.spice]
    wireMismatches $path top $path onecol
} {cwd1 cclk}

test levels-3.3 {a level without wire loads fails} -body {
    set path [file join $here cases wire_levels.spice]
    wireMismatches $path top $path bare
} -returnCodes error -match glob -result {*wire_levels.spice: bare has no wire load}

cleanupTests
