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
    set run     [readout::load $name $path]
    set expects [dict get $run expect]
    set tcq     ""
    set hold    ""

    # Clock to output over both edges
    set k 0
    foreach expect $expects {
        foreach port {a b} {
            if {![dict get $expect scored_$port]} {
                continue
            }
            set expected [dict get $expect $port]
            lassign [readout::captured $run $k $port] captured unresolved
            if {$unresolved} {
                error [format "%s: edge %d port %s has no valid level on bits %04X" \
                           [dict get $run path] $k [string toupper $port] $unresolved]
            }
            if {$captured != $expected} {
                error [format "%s: edge %d port %s read %04X, expected %04X" \
                           [dict get $run path] $k [string toupper $port] $captured $expected]
            }
            for {set bit 0} {$bit < 16} {incr bit} {
                set level [expr {($expected >> $bit) & 1}]
                set delay [readout::settle $run $k $port $bit $level]
                if {$delay eq ""} {
                    continue
                }
                set seen($port$bit,$level) 1
                if {$tcq eq "" || $delay > $tcq} {
                    set tcq $delay
                }
            }
        }
        incr k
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

    # Output hold after each edge that follows a scored read
    for {set k 1} {$k < [llength $expects]} {incr k} {
        set previous [lindex $expects [expr {$k - 1}]]
        foreach port {a b} {
            if {![dict get $previous scored_$port]} {
                continue
            }
            set word [dict get $previous $port]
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
