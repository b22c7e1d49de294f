# ============================================================================
# memory.test : expected reads of the behavioural model
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas pattern.tcl]
source [file join $root meas memory.tcl]

# Expected word and score of one port's read at one edge
proc word {value} {
    if {$value eq ""} {
        return -
    }
    return [format %04X $value]
}

proc expected {name k port} {
    set expect [lindex [memory::expect [pattern::get $name]] $k]
    list [word [dict get $expect $port]] [dict get $expect scored_$port]
}

# Port A's expected reads of a pattern made for the test
proc custom {cycles args} {
    set pattern [dict merge [dict create cycles $cycles mode "" init {} idle ""] $args]
    pattern::check $pattern
    lmap expect [memory::expect $pattern] {
        list [word [dict get $expect a]] [dict get $expect scored_a]
    }
}

# ----------------------------------------------------------------------------
# March
# ----------------------------------------------------------------------------

test memory-1.1 {reads in reset give 0 and are not scored} {
    expected march 0 a
} {0000 0}

test memory-1.2 {the preload is scored from the first read out of reset} {
    list [expected march 1 a] [expected march 1 b] [expected march 16 a]
} {{5555 1} {5555 1} {5555 1}}

test memory-1.3 {without a preload a word never written is not scored} {
    list [expected power 2 a] [expected power 3 a]
} {{- 0} {5555 1}}

test memory-1.4 {port B reads the word written the cycle before} {
    list [expected march 2 b] [expected march 19 b] [expected march 33 b]
} {{AAAA 1} {5555 1} {5555 1}}

test memory-1.5 {a read of the word being written returns the old data} {
    list [expected march 1 a] [expected march 16 a] [expected march 18 a] [expected march 33 a]
} {{5555 1} {5555 1} {AAAA 1} {AAAA 1}}

test memory-1.6 {the first cycle of an element reads the element's last word} {
    list [expected march 1 b] [expected march 18 b]
} {{5555 1} {AAAA 1}}

test memory-1.7 {after each element port B reads the other value of the word it began on} {
    list [expected march 17 a] [expected march 17 b] [expected march 34 a] [expected march 34 b]
} {{AAAA 1} {AAAA 1} {5555 1} {5555 1}}

test memory-1.8 {the closing edge is not scored} {
    list [expected march 35 a] [expected march 35 b]
} {{5555 0} {5555 0}}

test memory-1.9 {march scores 68 reads} {
    set count 0
    foreach expect [memory::expect [pattern::get march]] {
        incr count [expr {[dict get $expect scored_a] + [dict get $expect scored_b]}]
    }
    set count
} 68

test memory-1.10 {each port reads both values} {
    set values [dict create a {} b {}]
    foreach expect [memory::expect [pattern::get march]] {
        foreach port {a b} {
            if {[dict get $expect scored_$port]} {
                dict lappend values $port [word [dict get $expect $port]]
            }
        }
    }
    list [lsort -unique [dict get $values a]] [lsort -unique [dict get $values b]]
} {{5555 AAAA} {5555 AAAA}}

# ----------------------------------------------------------------------------
# Standby
# ----------------------------------------------------------------------------

test memory-2.1 {preloaded words count as written, and the reset edge is not scored} {
    list [expected standby 0 a] [expected standby 0 b] [expected standby 4 a] \
         [expected standby 5 b]
} {{AAAA 1} {FFFF 1} {0000 0} {5555 1}}

test memory-2.2 {reads hold at the edge with fen latched low} {
    list [expected standby 1 a] [expected standby 1 b]
} {{AAAA 1} {FFFF 1}}

test memory-2.3 {the write with fen low does not land, the armed one does} {
    list [expected standby 2 b] [expected standby 3 a] [expected standby 3 b] \
         [expected standby 6 b] [expected standby 7 b]
} {{5555 1} {AAAA 0} {5555 0} {5555 1} {AAAA 1}}

test memory-2.4 {standby scores every read but those of the reset entry and the closing edge} {
    set count 0
    foreach expect [memory::expect [pattern::get standby]] {
        incr count [expr {[dict get $expect scored_a] + [dict get $expect scored_b]}]
    }
    set count
} 22

# ----------------------------------------------------------------------------
# Special cases
# ----------------------------------------------------------------------------

test memory-3.1 {fen falling after an edge still lets that edge write} {
    custom [list [pattern::cycle] [pattern::cycle wa 2 wd 0x1234 we 1 fen 0 fen_at 1.0] \
                 [pattern::cycle ra 2 fen 0] [pattern::cycle ra 2] [pattern::cycle ra 2 score 0]]
} {{- 0} {- 0} {- 0} {1234 1} {1234 0}}

test memory-3.2 {fen rising just after an edge leaves that edge's read held} {
    custom [list [pattern::cycle wa 2 wd 0x1234 we 1] [pattern::cycle ra 2 wa 3 wd 0x5678 we 1] \
                 [pattern::cycle ra 3 fen 0] [pattern::cycle ra 3 fen 1 fen_at 1.0] \
                 [pattern::cycle ra 3] [pattern::cycle ra 3 score 0]]
} {{- 0} {1234 1} {1234 1} {1234 1} {5678 1} {5678 0}}

test memory-3.3 {reset in the write phase leaves the word unknown} {
    custom [list [pattern::cycle wa 4 wd 0x00FF we 1] [pattern::cycle rst_n 0] \
                 [pattern::cycle ra 4] [pattern::cycle ra 4 score 0]]
} {{- 0} {0000 0} {- 0} {- 0}}

test memory-3.4 {reset clears a held output to 0} {
    custom [list [pattern::cycle wa 1 wd 0xFFFF we 1] [pattern::cycle ra 1] \
                 [pattern::cycle rst_n 0] [pattern::cycle fen 0] [pattern::cycle score 0]]
} {{- 0} {FFFF 1} {0000 0} {0000 1} {- 0}}

test memory-3.5 {a write with we low does nothing} {
    custom [list [pattern::cycle wa 1 wd 0xFFFF we 1] [pattern::cycle wa 1 wd 0x0001] \
                 [pattern::cycle ra 1] [pattern::cycle score 0]]
} {{- 0} {- 0} {FFFF 1} {- 0}}

cleanupTests
