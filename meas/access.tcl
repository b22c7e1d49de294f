# ============================================================================
# access.tcl : clock to output and output hold of the access run
# ============================================================================

namespace eval access {
    variable here  [file dirname [file normalize [info script]]]
    variable usage "usage: tclsh meas/access.tcl PATTERN WAVEFILE"
}

source [file join $access::here readout.tcl]

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
# A wrong read has no access time, so any captured word that differs from
# the model fails the run.

proc access::measure {name path} {
    set run   [readout::load $name $path]
    set reads [readout::reads $run]
    set hold  ""

    # Clock to output over both edges
    foreach read $reads {
        set k          [dict get $read edge]
        set port       [dict get $read port]
        set expected   [dict get $read expected]
        set captured   [dict get $read captured]
        set unresolved [dict get $read unresolved]
        if {$unresolved} {
            error [format "%s: edge %d port %s has no valid level on bits %04X" \
                       [dict get $run path] $k [string toupper $port] $unresolved]
        }
        if {$captured != $expected} {
            error [format "%s: edge %d port %s read %04X, expected %04X" \
                       [dict get $run path] $k [string toupper $port] $captured $expected]
        }
        set bit 0
        foreach delay [dict get $read delays] {
            if {$delay ne ""} {
                set seen($port$bit,[expr {($expected >> $bit) & 1}]) 1
            }
            incr bit
        }
    }
    foreach port {a b} {
        for {set bit 0} {$bit < 16} {incr bit} {
            foreach level {1 0} edge {rising falling} {
                if {![info exists seen($port$bit,$level)]} {
                    error "[dict get $run path]: q$port$bit has no $edge output edge in a scored read"
                }
            }
        }
    }
    set tcq [readout::slowest $reads]

    # Output hold after the edge that follows each scored read
    foreach read $reads {
        set k    [expr {[dict get $read edge] + 1}]
        set port [dict get $read port]
        set word [dict get $read expected]
        for {set bit 0} {$bit < 16} {incr bit} {
            if {!(($word >> $bit) & 1)} {
                continue
            }
            set delay [readout::release $run $k $port $bit]
            if {$delay ne "" && ($hold eq "" || $delay < $hold)} {
                set hold $delay
            }
        }
    }
    if {$hold eq ""} {
        error "[dict get $run path]: no output that held 1 moves after the next edge"
    }

    return [dict create tcq $tcq hold $hold]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc access::main {arguments} {
    variable usage
    if {[llength $arguments] != 2} {
        puts stderr $usage
        return 1
    }
    if {[catch {measure {*}$arguments} result]} {
        puts stderr "access: $result"
        return 1
    }
    puts [format "tcq_ns = %.4f"  [dict get $result tcq]]
    puts [format "hold_ns = %.4f" [dict get $result hold]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [access::main $::argv]
}
