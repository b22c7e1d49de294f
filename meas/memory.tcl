# ============================================================================
# memory.tcl : behavioural model of the register file reads
# ============================================================================

namespace eval memory {}

# ----------------------------------------------------------------------------
# Expected reads
# ----------------------------------------------------------------------------
# One dict a cycle: a and b hold the word that the read launched at the
# cycle's edge leaves on qa and qb, or "" where it is unknown, and scored_a
# and scored_b tell whether that read is scored.

proc memory::expect {pattern} {
    set cycles [dict get $pattern cycles]
    set levels [pattern::fenLevels $pattern]

    set words [dict get $pattern init]
    if {$words eq ""} {
        set words [lrepeat 16 ""]
    }

    set output [dict create a "" b ""]
    set result {}
    for {set k 0} {$k < [llength $cycles]} {incr k} {
        set cycle [lindex $cycles $k]
        set fen   [lindex $levels $k]

        # Reset clears the outputs and every control register
        if {![dict get $cycle rst_n]} {
            set output [dict create a 0 b 0]
            lappend result [dict create a 0 b 0 scored_a 0 scored_b 0]
            continue
        }

        # Reads return the old data, and hold while fen is latched low
        if {$fen} {
            dict set output a [lindex $words [dict get $cycle ra]]
            dict set output b [lindex $words [dict get $cycle rb]]
        }
        set scored [pattern::score $cycle]
        lappend result [dict create \
            a        [dict get $output a] \
            b        [dict get $output b] \
            scored_a [expr {$scored && [dict get $output a] ne ""}] \
            scored_b [expr {$scored && [dict get $output b] ne ""}]]

        # A reset that arrives with the write phase leaves the word unknown
        if {$fen && [dict get $cycle we]} {
            set next [lindex $cycles [expr {$k + 1}]]
            set address [dict get $cycle wa]
            if {$next ne "" && ![dict get $next rst_n]} {
                lset words $address ""
            } else {
                lset words $address [dict get $cycle wd]
            }
        }
    }
    return $result
}
