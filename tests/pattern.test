# ============================================================================
# pattern.test : cycle patterns and their timing
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas pattern.tcl]
source [file join $root meas memory.tcl]
source [file join $root tests cases march43.tcl]

proc field {name key} {
    lmap cycle [dict get [pattern::get $name] cycles] {dict get $cycle $key}
}

proc hex {values} {
    lmap value $values {format %04X $value}
}

# Each port and word that a pattern never reads as 5555 or as AAAA in a
# scored cycle, through a memory that follows its writes
proc unread {pattern} {
    set seen [dict create]
    foreach cycle [dict get $pattern cycles] expect [memory::expect $pattern] \
            fen [pattern::fenLevels $pattern] {
        foreach port {a b} {
            if {$fen && [dict get $expect scored_$port]} {
                dict lappend seen "$port [dict get $cycle r$port]" [format %04X [dict get $expect $port]]
            }
        }
    }
    set misses {}
    foreach port {a b} {
        for {set word 0} {$word < 16} {incr word} {
            set values [expr {[dict exists $seen "$port $word"] ? [dict get $seen "$port $word"] : {}}]
            foreach value {5555 AAAA} {
                if {$value ni $values} {
                    lappend misses "port [string toupper $port] word $word $value"
                }
            }
        }
    }
    return $misses
}

# Each edge out of reset at which both ports read one word
proc sameWord {pattern} {
    set misses {}
    set k 0
    foreach cycle [dict get $pattern cycles] {
        if {[dict get $cycle rst_n] && [dict get $cycle ra] == [dict get $cycle rb]} {
            lappend misses "edge $k word [dict get $cycle ra]"
        }
        incr k
    }
    return $misses
}

# ----------------------------------------------------------------------------
# March
# ----------------------------------------------------------------------------

test pattern-1.1 {march has a reset cycle, 34 march cycles and a closing edge} {
    list [llength [field march rst_n]] [lrange [field march rst_n] 0 2] \
         [llength [lsearch -all [field march we] 1]]
} {36 {0 1 1} 32}

test pattern-1.2 {march starts from 0 everywhere, then writes 1 up and 0 down} {
    list [lsort -unique [hex [dict get [pattern::get march] init]]] \
         [llength [dict get [pattern::get march] init]] \
         [lrange [field march wa] 1 16] [lrange [field march wa] 18 33] \
         [lsort -unique [hex [lrange [field march wd] 1 16]]] \
         [lsort -unique [hex [lrange [field march wd] 18 33]]] \
         [lsearch -all [field march we] 0]
} {5555 16 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0} AAAA 5555 {0 17 34 35}}

test pattern-1.3 {port A reads the word being written} {
    list [expr {[lrange [field march ra] 1 16] eq [lrange [field march wa] 1 16]}] \
         [expr {[lrange [field march ra] 18 33] eq [lrange [field march wa] 18 33]}]
} {1 1}

test pattern-1.4 {port B reads the word written before, or the element's last} {
    list [lrange [field march rb] 1 4] [lrange [field march rb] 18 20] [lindex [field march rb] 33]
} {{15 0 1 2} {0 15 14} 1}

test pattern-1.5 {after each element port B reads the word that its first cycle read} {
    list [lindex [field march ra] 17] [lindex [field march rb] 17] \
         [lindex [field march ra] 34] [lindex [field march rb] 34] \
         [lindex [field march ra] 35] [lindex [field march rb] 35]
} {0 15 15 0 1 14}

test pattern-1.6 {only the closing edge goes unscored} {
    lmap cycle [dict get [pattern::get march] cycles] {pattern::score $cycle}
} [concat [lrepeat 35 1] 0]

test pattern-1.7 {out of reset the ports read different words at every edge} {
    list [sameWord [pattern::get march]] [lindex [field march ra] 1] [lindex [field march rb] 1]
} {{} 0 15}

test pattern-1.8 {every word is written to both values} {
    set values {}
    for {set word 0} {$word < 16} {incr word} {
        set written {}
        foreach cycle [dict get [pattern::get march] cycles] {
            if {[dict get $cycle we] && [dict get $cycle wa] == $word} {
                lappend written [format %04X [dict get $cycle wd]]
            }
        }
        lappend values $written
    }
    lsort -unique $values
} {{AAAA 5555}}

test pattern-1.9 {every word is read at both values on each port} {
    unread [pattern::get march]
} {}

test pattern-1.10 {the 43-cycle march leaves 32 port B stacks read at one value} {
    list [unread [march43]] [sameWord [march43]]
} {{{port B word 0 5555} {port B word 15 AAAA}} {{edge 42 word 0}}}

test pattern-1.11 {the check sees a port that never reads a word} {
    set march [pattern::get march]
    set cycles [lmap cycle [dict get $march cycles] {
        expr {[dict get $cycle ra] == 7 ? [dict set cycle ra 6] : $cycle}
    }]
    unread [dict replace $march cycles $cycles]
} {{port A word 7 5555} {port A word 7 AAAA}}

# ----------------------------------------------------------------------------
# Other patterns
# ----------------------------------------------------------------------------

test pattern-2.1 {access preloads 0000, FFFF and alternating words} {
    hex [dict get [pattern::get access] init]
} {0000 5555 AAAA 5555 AAAA 5555 AAAA 5555 AAAA 5555 AAAA 5555 AAAA 5555 AAAA FFFF}

test pattern-2.2 {access reads the extremes alternately without writing} {
    list [field access ra] [field access rb] [field access we] [dict get [pattern::get access] mode]
} {{0 0 15 0 15 0} {0 15 0 15 0 0} {0 0 0 0 0 0} plain}

test pattern-2.3 {power writes alternating data and reads the two words before} {
    list [lrange [field power wa] 2 5] [hex [lrange [field power wd] 2 5]] \
         [lrange [field power ra] 2 4] [lrange [field power rb] 2 4]
} {{0 1 2 3} {5555 AAAA 5555 AAAA} {15 0 1} {14 15 0}}

test pattern-2.4 {standby writes word 5 at edge 2 and tries word 3 with fen low at edge 1} {
    list [lsearch -all [field standby we] 1] [lindex [field standby wa] 1] \
         [lindex [field standby wa] 2] [hex [lindex [field standby wd] 1]] \
         [hex [lindex [field standby wd] 2]] [lrange [pattern::fenLevels [pattern::get standby]] 0 2]
} {{1 2} 3 5 FFFF AAAA {1 0 1}}

test pattern-2.5 {standby reads every word after the last wake} {
    list [lrange [field standby ra] 5 12] [lrange [field standby rb] 5 12] \
         [lrange [field standby ra] 0 3] [lrange [field standby rb] 0 3]
} {{0 2 4 6 8 10 12 14} {1 3 5 7 9 11 13 15} {14 0 4 5} {15 3 5 3}}

test pattern-2.5.1 {standby starts under reset and resets at the reset entry, with fen low there} {
    set standby [pattern::get standby]
    list [lsearch -all [field standby rst_n] 0] [dict get $standby start] \
         [lrange [pattern::resetEvents $standby] 0 1] \
         [lsearch -all [pattern::fenLevels $standby] 0]
} {4 {rst_n 0 fen 1} {3.0 1} {1 4}}

test pattern-2.5.1.1 {standby gaps end the read, write and reset entries} {
    set standby [pattern::get standby]
    list [dict get $standby idle] \
         [lmap cycle [dict get $standby cycles] {expr {[dict exists $cycle gap] ? [dict get $cycle gap] : 0}}]
} {{read 1 write 3 reset 5} {0 10000.0 0 10000.0 0 10000.0 0 0 0 0 0 0 0 0}}

test pattern-2.5.1.2 {standby scores every read but those of the reset entry and the closing edge} {
    list [lmap cycle [dict get [pattern::get standby] cycles] {pattern::score $cycle}] \
         [dict get [pattern::get standby] mode]
} {{1 1 1 0 1 1 1 1 1 1 1 1 1 0} plain}

test pattern-2.5.6 {power-up contents alternate AAAA and 5555 from word 0} {
    list [llength [pattern::powerup]] [hex [lrange [pattern::powerup] 0 3]] \
         [lsort -unique [hex [lrange [pattern::powerup] 0 end]]]
} {16 {AAAA 5555 AAAA 5555} {5555 AAAA}}

test pattern-2.5.2 {a run starts from the preload, or else from the power-up contents} {
    list [hex [lrange [pattern::cells [pattern::get access]] 14 15]] \
         [hex [lrange [pattern::cells [pattern::get march]] 14 15]] \
         [hex [lrange [pattern::cells [pattern::get power]] 14 15]] \
         [dict get [pattern::get power] init]
} {{AAAA FFFF} {5555 5555} {AAAA 5555} {}}

test pattern-2.5.3 {wake: the first edge reads words 15 and 14 on the one-column level} {
    set wake [pattern::get wake]
    list [field wake ra] [field wake rb] [field wake rst_n] [field wake fen] \
         [dict get $wake layout] [dict get $wake wake] [dict get $wake start]
} {{15 15} {14 14} {1 1} {1 1} column 0 {rst_n 0 fen 0}}

test pattern-2.5.4 {wake: standby under reset until 1 ns, fen rises one setup before the edge} {
    set wake [pattern::get wake]
    list [pattern::resetEvents $wake] [pattern::fenEvents $wake] \
         [pattern::initial $wake rst_n [pattern::resetEvents $wake]] \
         [pattern::initial $wake fen [pattern::fenEvents $wake]] \
         [pattern::fenLevels $wake] [pattern::edges $wake]
} {{1.0 1 10.0 1} {3.65 1 13.65 1} 0 0 {1 1} {5.0 15.0}}

test pattern-2.5.4.1 {wake: port A reads word 15 and port B word 14 of the preload} {
    hex [pattern::wakeRead [pattern::get wake]]
} {FFFF AAAA}

test pattern-2.5.4.2 {wake: the words follow each port's own address, in both orders} {
    set init [lreplace [pattern::contents] 2 3 0x1234 0xFEDC]
    set words {}
    foreach {a b} {2 3 3 2} {
        set pattern [dict create name custom cycles [list [pattern::cycle ra $a rb $b] \
                        [pattern::cycle score 0]] mode plain init $init idle "" \
                        wake 0 start {fen 0}]
        pattern::check $pattern
        lappend words [hex [pattern::wakeRead $pattern]]
    }
    set words
} {{1234 FEDC} {FEDC 1234}}

test pattern-2.5.4.3 {a pattern without a wake cycle has no wake read} -body {
    pattern::wakeRead [pattern::get march]
} -returnCodes error -result {pattern march has no wake cycle}

test pattern-2.5.5 {without a start level a pin starts at its first change} {
    set march [pattern::get march]
    list [pattern::initial $march rst_n [pattern::resetEvents $march]] \
         [pattern::initial $march fen [pattern::fenEvents $march]]
} {0 1}

test pattern-2.6 {an unknown pattern fails} -body {
    pattern::get nokit
} -returnCodes error -match glob -result {unknown pattern "nokit"*}

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

test pattern-3.1 {edges every 10 ns from 5 ns} {
    lrange [pattern::edges [pattern::get march]] 0 3
} {5.0 15.0 25.0 35.0}

test pattern-3.2 {a gap delays its own edge and every later one} {
    lrange [pattern::edges [pattern::get standby]] 0 7
} {5.0 10015.0 10025.0 20035.0 20045.0 30055.0 30065.0 30075.0}

test pattern-3.3 {the run stops 6 ns after the last edge} {
    list [pattern::stop [pattern::get march]] [pattern::stop [pattern::get standby]]
} {361.0 30141.0}

test pattern-3.4 {fen falls after the entry edges, rises after the standby edge and before each wake} {
    lrange [pattern::fenEvents [pattern::get standby]] 0 13
} {6.0 0 10017.0 1 10026.0 0 20015.0 1 20043.65 0 30035.0 1 30063.65 1}

test pattern-3.5 {fen is low at the standby edge and at the reset entry} {
    pattern::fenLevels [pattern::get standby]
} {1 0 1 1 0 1 1 1 1 1 1 1 1 1}

test pattern-3.6 {a setup time moves fen only where fen_at is not given} {
    set events [pattern::fenEvents [pattern::get standby] 2.5]
    list [lrange $events 0 5] [lrange $events 8 11]
} {{6.0 0 10017.0 1 10026.0 0} {20042.5 0 30035.0 1}}

test pattern-3.7 {rst_n changes in the middle of the low phase} {
    lrange [pattern::resetEvents [pattern::get march]] 0 3
} {0.0 0 10.0 1}

test pattern-3.8 {each gap states its current 1 us after its first edge and settles at its end} {
    pattern::idle [pattern::get standby]
} {read {at {955.0 1055.0} earlier {8865.0 8965.0} settled {9865.0 9965.0}} write {at {10975.0 11075.0} earlier {18885.0 18985.0} settled {19885.0 19985.0}} reset {at {20995.0 21095.0} earlier {28905.0 29005.0} settled {29905.0 30005.0}}}

test pattern-3.8.1 {windows follow the gap of their own cycle} {
    pattern::idle [dict create idle {quiet 1 still 2} cycles [list [pattern::cycle] \
        [pattern::cycle gap 3000] [pattern::cycle gap 2500] [pattern::cycle score 0]]]
} {quiet {at {955.0 1055.0} earlier {1865.0 1965.0} settled {2865.0 2965.0}} still {at {3965.0 4065.0} earlier {4375.0 4475.0} settled {5375.0 5475.0}}}

test pattern-3.8.3 {step marks grow by half from 10 ns after the entry edge and stop at the guard} {
    set marks [pattern::marks [pattern::get standby]]
    list [llength $marks] [lrange $marks 0 5] [lrange $marks 16 19] [lindex $marks end]
} {54 {15.0 20.0 28.0 39.0 56.0 81.0} {6573.0 9858.0 10035.0 10040.0} 29898.0}

test pattern-3.8.4 {a short gap gets marks only before its guard} {
    pattern::marks [dict create idle {quiet 1} cycles [list [pattern::cycle] \
        [pattern::cycle gap 100] [pattern::cycle score 0]]]
} {15.0 20.0 28.0 39.0 56.0}

test pattern-3.8.5 {patterns without an idle window get no marks} {
    pattern::marks [pattern::get march]
} {}

test pattern-3.9 {patterns without an idle window give none} {
    pattern::idle [pattern::get march]
} {}

# ----------------------------------------------------------------------------
# Validation
# ----------------------------------------------------------------------------

proc custom {cycles args} {
    pattern::check [dict merge [dict create cycles $cycles mode "" init {} idle ""] $args]
}

test pattern-4.1 {a cycle without a field fails} -body {
    custom [list [dict remove [pattern::cycle] we] [pattern::cycle score 0]]
} -returnCodes error -result {cycle 0 has no we}

test pattern-4.2 {an unknown key fails} -body {
    custom [list [pattern::cycle] [pattern::cycle score 0 wait 1]]
} -returnCodes error -result {cycle 1 has an unknown key wait}

test pattern-4.3 {an address beyond 15 fails} -body {
    custom [list [pattern::cycle ra 16] [pattern::cycle score 0]]
} -returnCodes error -result {cycle 0: ra 16 is not a word address}

test pattern-4.4 {data wider than 16 bits fails} -body {
    custom [list [pattern::cycle wd 0x10000] [pattern::cycle score 0]]
} -returnCodes error -result {cycle 0: wd 65536 is not a 16-bit word}

test pattern-4.5 {a scored last cycle fails} -body {
    custom [list [pattern::cycle] [pattern::cycle]]
} -returnCodes error -result {the last cycle is scored, but no edge captures its read}

test pattern-4.6 {fen changes out of order fail} -body {
    custom [list [pattern::cycle fen_at 9.5] [pattern::cycle fen 0 score 0]]
} -returnCodes error -match glob -result {fen changes out of order*}

test pattern-4.7 {initial contents of the wrong size fail} -body {
    custom [list [pattern::cycle] [pattern::cycle score 0]] init {1 2 3}
} -returnCodes error -result {initial contents hold 3 words, not 16}

test pattern-4.8 {an idle cycle without a gap fails} -body {
    custom [list [pattern::cycle] [pattern::cycle score 0]] idle {quiet 1}
} -returnCodes error -result {idle cycle 1 has no gap}

test pattern-4.8.1 {an idle window without a name fails} -body {
    custom [list [pattern::cycle] [pattern::cycle gap 100 score 0]] idle 1
} -returnCodes error -result {idle windows "1" are not pairs of name and cycle}

test pattern-4.8.2 {an idle window given twice fails} -body {
    custom [list [pattern::cycle] [pattern::cycle gap 100] [pattern::cycle gap 100 score 0]] \
        idle {quiet 1 quiet 2}
} -returnCodes error -result {idle window quiet is given twice}

test pattern-4.8.3 {an idle window named other than by a word fails} -body {
    custom [list [pattern::cycle] [pattern::cycle gap 100 score 0]] idle {Quiet-1 1}
} -returnCodes error -result {idle window name "Quiet-1" is not a lower-case word}

test pattern-4.8.4 {an idle cycle past the pattern fails} -body {
    custom [list [pattern::cycle] [pattern::cycle gap 100 score 0]] idle {quiet 2}
} -returnCodes error -result {idle cycle 2 is not a cycle of the pattern}

test pattern-4.8.5.1 {a gap too short for its windows fails} -body {
    custom [list [pattern::cycle] [pattern::cycle gap 2100] [pattern::cycle score 0]] idle {quiet 1}
} -returnCodes error -result {idle cycle 1: a gap of 2100.0 ns is too short for its windows}

test pattern-4.8.6 {an unknown layout fails} -body {
    custom [list [pattern::cycle] [pattern::cycle score 0]] layout slice
} -returnCodes error -result {layout "slice" is neither array nor column}

test pattern-4.8.6.1 {an op flag other than 0 or 1 fails} -body {
    custom [list [pattern::cycle] [pattern::cycle score 0]] op yes
} -returnCodes error -result {op "yes" is neither 0 nor 1}

test pattern-4.8.6.2 {wake finds an operating point, the others start from the cells} {
    lmap name [pattern::names] {dict get [pattern::get $name] op}
} {0 0 0 0 1 0}

test pattern-4.8.7 {a start level of another pin fails} -body {
    custom [list [pattern::cycle] [pattern::cycle score 0]] start {we 0}
} -returnCodes error -result {start level we 0 is not a level of rst_n or fen}

test pattern-4.8.8 {a wake cycle where fen does not rise fails} -body {
    custom [list [pattern::cycle] [pattern::cycle] [pattern::cycle score 0]] wake 1
} -returnCodes error -result {fen does not rise at wake cycle 1}

test pattern-4.8.9 {a wake cycle past the pattern fails} -body {
    custom [list [pattern::cycle fen 0] [pattern::cycle score 0]] wake 2
} -returnCodes error -result {wake cycle 2 is not a cycle of the pattern}

test pattern-4.8.10 {a wake on the first cycle needs fen to start low} -body {
    custom [list [pattern::cycle] [pattern::cycle score 0]] wake 0
} -returnCodes error -result {fen does not rise at wake cycle 0}

test pattern-4.8.10.1 {a write before the wake cycle fails} -body {
    custom [list [pattern::cycle we 1 wa 3 fen 0] [pattern::cycle score 0]] wake 1
} -returnCodes error -result {a write comes before wake cycle 1}

test pattern-4.8.10.2 {a wake cycle in reset fails} -body {
    custom [list [pattern::cycle fen 0] [pattern::cycle rst_n 0 score 0]] wake 1
} -returnCodes error -result {wake cycle 1 is in reset}

test pattern-4.8.10.3 {a wake cycle that is not a whole number fails} -body {
    custom [list [pattern::cycle fen 0] [pattern::cycle score 0]] wake 0.5
} -returnCodes error -result {wake cycle 0.5 is not a cycle of the pattern}

test pattern-4.8.11 {rst_n changes out of order fail} -body {
    custom [list [pattern::cycle rst_at -4.0] [pattern::cycle rst_at -14.5 score 0]]
} -returnCodes error -match glob -result {rst_n changes out of order*}

test pattern-4.8.12 {rst_n before the start of the run fails} -body {
    custom [list [pattern::cycle rst_at -6.0] [pattern::cycle score 0]]
} -returnCodes error -match glob -result {rst_n changes out of order at -1.000 ns}

test pattern-4.9 {every stored pattern is valid} {
    foreach name [pattern::names] {
        pattern::check [pattern::get $name]
    }
} {}

cleanupTests
