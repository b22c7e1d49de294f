# ============================================================================
# pattern.test : cycle patterns and their timing
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas pattern.tcl]

proc field {name key} {
    lmap cycle [dict get [pattern::get $name] cycles] {dict get $cycle $key}
}

proc hex {values} {
    lmap value $values {format %04X $value}
}

# ----------------------------------------------------------------------------
# March
# ----------------------------------------------------------------------------

test pattern-1.1 {march has two reset cycles, 40 march cycles and a closing edge} {
    list [llength [field march rst_n]] [lrange [field march rst_n] 0 2] \
         [llength [lsearch -all [field march we] 1]]
} {43 {0 1 1} 32}

test pattern-1.2 {march starts from 0 everywhere, then writes 1 up and 0 down} {
    list [lsort -unique [hex [dict get [pattern::get march] init]]] \
         [llength [dict get [pattern::get march] init]] \
         [lrange [field march wa] 2 17] [lrange [field march wa] 18 33] \
         [lsort -unique [hex [lrange [field march wd] 2 17]]] \
         [lsort -unique [hex [lrange [field march wd] 18 33]]]
} {5555 16 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0} AAAA 5555}

test pattern-1.3 {port A reads the word being written} {
    expr {[lrange [field march ra] 2 33] eq [lrange [field march wa] 2 33]}
} 1

test pattern-1.4 {port B reads the word written before, or the element's last} {
    list [lrange [field march rb] 2 5] [lrange [field march rb] 18 20] [lindex [field march rb] 33]
} {{15 0 1 2} {0 15 14} 1}

test pattern-1.5 {the closing element reads different words on the ports} {
    list [lrange [field march ra] 34 41] [lrange [field march rb] 34 41] \
         [lsort -unique [lrange [field march we] 34 42]]
} {{0 2 4 6 8 10 12 14} {1 3 5 7 9 11 13 15} 0}

test pattern-1.6 {only the closing edge goes unscored} {
    lmap cycle [dict get [pattern::get march] cycles] {pattern::score $cycle}
} [concat [lrepeat 42 1] 0]

test pattern-1.7 {out of reset the ports read different words in every cycle} {
    set same {}
    set k 0
    foreach cycle [dict get [pattern::get march] cycles] {
        if {[dict get $cycle rst_n] && [dict get $cycle ra] == [dict get $cycle rb]} {
            lappend same $k
        }
        incr k
    }
    list $same [lindex [field march ra] 1] [lindex [field march rb] 1]
} {42 0 15}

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
    list [lrange [field power wa] 2 11] [hex [lrange [field power wd] 2 5]] \
         [lrange [field power ra] 2 4] [lrange [field power rb] 2 4]
} {{0 1 2 3 4 5 6 7 8 9} {5555 AAAA 5555 AAAA} {15 0 1} {14 15 0}}

test pattern-2.4 {standby writes word 5 at edge 17 and tries word 3 with fen low at edge 9} {
    list [lsearch -all [field standby we] 1] [lindex [field standby wa] 9] \
         [lindex [field standby wa] 17] [hex [lindex [field standby wd] 9]] \
         [hex [lindex [field standby wd] 17]] [lrange [field standby fen] 8 10]
} {{9 17} 3 5 FFFF AAAA {0 0 1}}

test pattern-2.5 {standby reads every word after each wake} {
    list [lrange [field standby ra] 1 8] [lrange [field standby rb] 1 8] \
         [lrange [field standby ra] 10 17] [lrange [field standby ra] 18 25]
} {{0 2 4 6 8 10 12 14} {1 3 5 7 9 11 13 15} {0 2 4 6 8 10 12 14} {0 2 4 6 8 10 12 14}}

test pattern-2.5.1 {standby starts in reset with fen low} {
    list [lrange [field standby rst_n] 0 1] [lsort -unique [lrange [field standby rst_n] 1 end]] \
         [lindex [field standby fen] 0]
} {{0 1} 1 0}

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
         [dict get $wake layout] [dict get $wake search] [dict get $wake start]
} {{15 15} {14 14} {1 1} {1 1} column 0 {rst_n 0 fen 0}}

test pattern-2.5.4 {wake: standby under reset until 1 ns, fen rises one setup before the edge} {
    set wake [pattern::get wake]
    list [pattern::resetEvents $wake] [pattern::fenEvents $wake] \
         [pattern::initial $wake rst_n [pattern::resetEvents $wake]] \
         [pattern::initial $wake fen [pattern::fenEvents $wake]] \
         [pattern::fenLevels $wake] [pattern::edges $wake]
} {{1.0 1 10.0 1} {4.0 1 14.0 1} 0 0 {1 1} {5.0 15.0}}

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
    set edges [pattern::edges [pattern::get standby]]
    list [lrange $edges 0 2] [lrange $edges 8 10] [lrange $edges 17 18]
} {{5.0 315.0 325.0} {385.0 695.0 705.0} {775.0 1085.0}}

test pattern-3.3 {the run stops 6 ns after the last edge} {
    list [pattern::stop [pattern::get march]] [pattern::stop [pattern::get standby]]
} {431.0 1171.0}

test pattern-3.4 {fen falls 1 ns after the entry edges and rises 20 ns before a wake from a gap} {
    set events [pattern::fenEvents [pattern::get standby]]
    list [lrange $events 0 3] [lrange $events 16 21] [lrange $events 34 37]
} {{4.0 0 295.0 1} {386.0 0 694.0 0 704.0 1} {776.0 0 1065.0 1}}

test pattern-3.5 {fen is low at the reset edge and at the edge after the read entry} {
    pattern::fenLevels [pattern::get standby]
} {0 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test pattern-3.6 {a setup time moves fen only where fen_at is not given} {
    lrange [pattern::fenEvents [pattern::get standby] 2.5] 0 5
} {2.5 0 295.0 1 322.5 1}

test pattern-3.7 {rst_n changes in the middle of the low phase} {
    lrange [pattern::resetEvents [pattern::get march]] 0 3
} {0.0 0 10.0 1}

test pattern-3.8 {each idle window is 120 ns ending 50 ns before the edge after its gap} {
    pattern::idle [pattern::get standby]
} {reset 145.0 265.0 read 525.0 645.0 write 915.0 1035.0}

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

test pattern-4.8.6 {an unknown layout fails} -body {
    custom [list [pattern::cycle] [pattern::cycle score 0]] layout slice
} -returnCodes error -result {layout "slice" is neither array nor column}

test pattern-4.8.6.1 {an op flag other than 0 or 1 fails} -body {
    custom [list [pattern::cycle] [pattern::cycle score 0]] op yes
} -returnCodes error -result {op "yes" is neither 0 nor 1}

test pattern-4.8.6.2 {standby and wake find an operating point, the others start from the cells} {
    lmap name [pattern::names] {dict get [pattern::get $name] op}
} {0 0 1 0 1 0}

test pattern-4.8.7 {a start level of another pin fails} -body {
    custom [list [pattern::cycle] [pattern::cycle score 0]] start {we 0}
} -returnCodes error -result {start level we 0 is not a level of rst_n or fen}

test pattern-4.8.8 {a search on a cycle where fen does not rise fails} -body {
    custom [list [pattern::cycle] [pattern::cycle] [pattern::cycle score 0]] search 1
} -returnCodes error -result {fen does not rise at search cycle 1}

test pattern-4.8.9 {a search on the last cycle fails} -body {
    custom [list [pattern::cycle fen 0] [pattern::cycle score 0]] search 1
} -returnCodes error -result {search cycle 1 has no cycle after it}

test pattern-4.8.10 {a search on the first cycle needs fen to start low} -body {
    custom [list [pattern::cycle] [pattern::cycle score 0]] search 0
} -returnCodes error -result {fen does not rise at search cycle 0}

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
