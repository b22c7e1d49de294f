# ============================================================================
# pattern.tcl : cycle patterns of the diereg benches
# ============================================================================

source [file join [file dirname [file normalize [info script]]] pins.tcl]

namespace eval pattern {
    variable period      10.0
    variable firstEdge   5.0
    variable resetLead   5.0
    variable stopLead    6.0
    variable standbyGap  10000.0
    variable idleAt      1000.0
    variable idleSpan    100.0
    variable idleDrift   1000.0
    variable idleGuard   50.0
    variable markFirst   10.0
    variable markRatio   1.5
    variable zero        0x5555
    variable one         0xAAAA
    variable required    {ra rb wa wd we fen rst_n}
    variable optional    {gap fen_at rst_at score}
}

# ----------------------------------------------------------------------------
# Cycles
# ----------------------------------------------------------------------------

proc pattern::cycle {args} {
    set cycle [dict create ra 0 rb 0 wa 0 wd 0 we 0 fen 1 rst_n 1]
    foreach {key value} $args {
        dict set cycle $key [expr {$value}]
    }
    return $cycle
}

# rst_n is low at edge 0, and edge 1 is an idle cycle out of reset.
proc pattern::reset {} {
    return [list [cycle rst_n 0] [cycle]]
}

# No edge follows the last one, so its read is never captured.
proc pattern::closing {args} {
    return [cycle score 0 {*}$args]
}

# Words 0 and 15 hold all zeros and all ones, the others alternate.
proc pattern::contents {} {
    variable zero
    variable one
    set words {}
    for {set word 0} {$word < 16} {incr word} {
        if {$word == 0} {
            lappend words 0
        } elseif {$word == 15} {
            lappend words 0xFFFF
        } else {
            lappend words [expr {$word % 2 ? $zero : $one}]
        }
    }
    return [lmap word $words {expr {$word}}]
}

# Cells of a pattern that preloads nothing start at the parity of their word
# and bit, so that no cell of a run starts half way.
proc pattern::powerup {} {
    set words {}
    for {set word 0} {$word < 16} {incr word} {
        lappend words [expr {$word % 2 ? 0x5555 : 0xAAAA}]
    }
    return $words
}

# Cell contents at the start of a run: the preload, or else the power-up state
proc pattern::cells {pattern} {
    set init [dict get $pattern init]
    if {$init ne ""} {
        return $init
    }
    return [powerup]
}

# ----------------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------------

proc pattern::names {} {
    return {march access standby power wake model}
}

proc pattern::get {name} {
    if {$name ni [names]} {
        error "unknown pattern \"$name\", expected one of [join [names] {, }]"
    }
    set result [dict merge [dict create name $name mode "" init {} idle "" layout array \
                                wake "" start {} op 0] [$name]]
    check $result
    return $result
}

# MATS+ with a closing read. Port A reads the word being written, port B
# the word written in the cycle before. Every cell starts at 0 (the
# preload), which stands for the first element's ascending write of 0, so
# the first cycle of the next element reads word 15 on port B from the
# preload. That element starts at the first edge out of reset.
#
# The first cycle of each element leaves port B on a word that holds the
# other value, so one cycle between the elements reads word 15 as 1 and one
# after the last write reads word 0 as 0. With them every read stack of
# both ports is read at both values.
proc pattern::march {} {
    variable zero
    variable one
    set cycles [list [cycle rst_n 0]]

    # Read 0, write 1 ascending
    for {set word 0} {$word < 16} {incr word} {
        set before [expr {$word == 0 ? 15 : $word - 1}]
        lappend cycles [cycle ra $word rb $before wa $word wd $one we 1]
    }

    # Word 15 as 1 on port B
    lappend cycles [cycle ra 0 rb 15]

    # Read 1, write 0 descending
    for {set word 15} {$word >= 0} {incr word -1} {
        set before [expr {$word == 15 ? 0 : $word + 1}]
        lappend cycles [cycle ra $word rb $before wa $word wd $zero we 1]
    }

    # Word 0 as 0 on port B
    lappend cycles [cycle ra 15 rb 0]

    lappend cycles [closing ra 1 rb 14]
    return [dict create cycles $cycles init [lrepeat 16 [expr {$zero}]] mode limits]
}

# The reads follow the reset edge at once: the idle cycle of the other
# patterns would read word 0 into outputs that reset already holds at 0.
proc pattern::access {} {
    set cycles [list [cycle rst_n 0]]
    foreach {a b} {0 15 15 0 0 15 15 0} {
        lappend cycles [cycle ra $a rb $b]
    }
    lappend cycles [closing]
    return [dict create cycles $cycles init [contents] mode plain]
}

# Standby is entered three ways from operation, each with the clock stopped
# low for a gap: after the read of edge 0, right after the armed write of
# word 5 at edge 2 (fen falling 1 ns after those two edges), and under the
# reset of edge 4. Edge 1 ends the first gap with fen still low and we high,
# so it must neither write word 3 nor move the outputs, and fen rises 2 ns
# after it, while the clock is high. Every word is read back after the
# third wake. The run starts under reset, which is released 2 ns before
# edge 0.
#
# The read of edge 3 is not scored, because the reset before edge 4 clears
# the outputs before that edge can capture it.
proc pattern::standby {} {
    variable one
    variable standbyGap
    set gap $standbyGap

    set cycles [list [cycle ra 14 rb 15 fen 0 fen_at 1.0 rst_at -2.0]]
    lappend cycles [cycle ra 0 rb 3 wa 3 wd 0xFFFF we 1 fen_at 2.0 gap $gap]
    lappend cycles [cycle ra 4 rb 5 wa 5 wd $one we 1 fen 0 fen_at 1.0]
    lappend cycles [cycle ra 5 rb 3 fen_at -20.0 gap $gap score 0]
    lappend cycles [cycle rst_n 0 fen 0]

    for {set i 0} {$i < 8} {incr i} {
        set read [list ra [expr {2 * $i}] rb [expr {2 * $i + 1}]]
        if {$i == 0} {
            lappend read gap $gap fen_at -20.0
        }
        lappend cycles [cycle {*}$read]
    }

    lappend cycles [closing]
    return [dict create cycles $cycles init [contents] mode plain start {rst_n 0 fen 1} \
                idle {read 1 write 3 reset 5}]
}

# The run starts in standby under reset with the clock stopped, and the
# first edge is the wake edge, which reads words 15 and 14 on the one-column
# level. rst_n rises 4 ns before it, and fen one setup time before it, as
# every other input does.
proc pattern::wake {} {
    set cycles [list [cycle ra 15 rb 14 rst_at -4.0] [cycle ra 15 rb 14 score 0]]
    return [dict create cycles $cycles init [contents] mode plain layout column \
                wake 0 start {rst_n 0 fen 0} op 1]
}

# Words that the wake edge reads on ports A and B
proc pattern::wakeRead {pattern} {
    set index [expr {[dict exists $pattern wake] ? [dict get $pattern wake] : ""}]
    if {$index eq ""} {
        error "pattern [dict get $pattern name] has no wake cycle"
    }
    set cycle [lindex [dict get $pattern cycles] $index]
    set words [cells $pattern]
    return [list [lindex $words [dict get $cycle ra]] [lindex $words [dict get $cycle rb]]]
}

# Reads of words 15 (FFFF) and 0 on both ports after reset, so that every
# output rises and then falls. The second read is timed up to the stop time,
# since no edge follows it.
proc pattern::model {} {
    set cycles [list [cycle rst_n 0] [cycle ra 15 rb 15] [cycle ra 0 rb 0 score 0]]
    return [dict create cycles $cycles init [contents] mode plain]
}

proc pattern::power {} {
    variable zero
    variable one
    set cycles [reset]
    for {set k 0} {$k < 4} {incr k} {
        lappend cycles [cycle ra [expr {($k - 1) % 16}] rb [expr {($k - 2) % 16}] \
                            wa $k wd [expr {$k % 2 ? $one : $zero}] we 1]
    }
    lappend cycles [closing]
    return [dict create cycles $cycles mode plain]
}

# ----------------------------------------------------------------------------
# Validation
# ----------------------------------------------------------------------------

proc pattern::check {pattern} {
    variable required
    variable optional

    set cycles [dict get $pattern cycles]
    if {[llength $cycles] < 2} {
        error "pattern has fewer than two cycles"
    }
    set k 0
    foreach cycle $cycles {
        foreach key $required {
            if {![dict exists $cycle $key]} {
                error "cycle $k has no $key"
            }
        }
        dict for {key value} $cycle {
            if {$key ni $required && $key ni $optional} {
                error "cycle $k has an unknown key $key"
            }
            if {![string is double -strict $value]} {
                error "cycle $k: $key \"$value\" is not a number"
            }
        }
        foreach key {ra rb wa} {
            set value [dict get $cycle $key]
            if {![string is integer -strict $value] || $value < 0 || $value > 15} {
                error "cycle $k: $key $value is not a word address"
            }
        }
        set data [dict get $cycle wd]
        if {![string is integer -strict $data] || $data < 0 || $data > 0xFFFF} {
            error "cycle $k: wd $data is not a 16-bit word"
        }
        foreach key {we fen rst_n score} {
            if {[dict exists $cycle $key] && [dict get $cycle $key] ni {0 1}} {
                error "cycle $k: $key must be 0 or 1"
            }
        }
        if {[dict exists $cycle gap] && [dict get $cycle gap] < 0} {
            error "cycle $k: negative gap"
        }
        incr k
    }
    if {[score [lindex $cycles end]]} {
        error "the last cycle is scored, but no edge captures its read"
    }

    set init [dict get $pattern init]
    if {$init ne ""} {
        if {[llength $init] != 16} {
            error "initial contents hold [llength $init] words, not 16"
        }
        foreach word $init {
            if {![string is integer -strict $word] || $word < 0 || $word > 0xFFFF} {
                error "initial word $word is not a 16-bit word"
            }
        }
    }

    set idle [dict get $pattern idle]
    if {[llength $idle] % 2} {
        error "idle windows \"$idle\" are not pairs of name and cycle"
    }
    foreach {name index} $idle {
        if {![regexp {^[a-z]+$} $name]} {
            error "idle window name \"$name\" is not a lower-case word"
        }
        if {[incr seen($name)] > 1} {
            error "idle window $name is given twice"
        }
        if {![string is integer -strict $index] || $index < 1 || $index >= [llength $cycles]} {
            error "idle cycle $index is not a cycle of the pattern"
        }
        if {![dict exists [lindex $cycles $index] gap]} {
            error "idle cycle $index has no gap"
        }
    }

    if {[dict get $pattern mode] ni {"" limits plain}} {
        error "mode \"[dict get $pattern mode]\" is neither limits nor plain"
    }
    set layout [expr {[dict exists $pattern layout] ? [dict get $pattern layout] : "array"}]
    if {$layout ni {array column}} {
        error "layout \"$layout\" is neither array nor column"
    }

    if {[dict exists $pattern op] && [dict get $pattern op] ni {0 1}} {
        error "op \"[dict get $pattern op]\" is neither 0 nor 1"
    }

    set start [expr {[dict exists $pattern start] ? [dict get $pattern start] : ""}]
    if {[llength $start] % 2} {
        error "start levels \"$start\" are not pin and level pairs"
    }
    dict for {pin level} $start {
        if {$pin ni {rst_n fen} || $level ni {0 1}} {
            error "start level $pin $level is not a level of rst_n or fen"
        }
    }

    # The wake read is checked against the cells' start, so no write may
    # come before it, and it must come out of reset.
    set wake [expr {[dict exists $pattern wake] ? [dict get $pattern wake] : ""}]
    if {$wake ne ""} {
        if {![string is integer -strict $wake] || $wake < 0 || $wake >= [llength $cycles]} {
            error "wake cycle $wake is not a cycle of the pattern"
        }
        if {$wake == 0} {
            set before [expr {[dict exists $start fen] ? [dict get $start fen] : 1}]
        } else {
            set before [dict get [lindex $cycles [expr {$wake - 1}]] fen]
        }
        if {$before != 0 || [dict get [lindex $cycles $wake] fen] != 1} {
            error "fen does not rise at wake cycle $wake"
        }
        foreach cycle [lrange $cycles 0 [expr {$wake - 1}]] {
            if {[dict get $cycle we]} {
                error "a write comes before wake cycle $wake"
            }
        }
        if {[dict get [lindex $cycles $wake] rst_n] != 1} {
            error "wake cycle $wake is in reset"
        }
    }
    fenEvents $pattern
    resetEvents $pattern
    idle $pattern
    return
}

proc pattern::score {cycle} {
    return [expr {![dict exists $cycle score] || [dict get $cycle score]}]
}

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
# Times are in ns. A gap adds clock-low time before its own edge.

proc pattern::edges {pattern} {
    variable period
    variable firstEdge
    set edges {}
    set time [expr {$firstEdge - $period}]
    foreach cycle [dict get $pattern cycles] {
        set gap [expr {[dict exists $cycle gap] ? [dict get $cycle gap] : 0.0}]
        set time [expr {$time + $period + $gap}]
        lappend edges $time
    }
    return $edges
}

proc pattern::stop {pattern} {
    variable stopLead
    return [expr {[lindex [edges $pattern] end] + $stopLead}]
}

# Each cycle sets fen at its own edge less the setup time, or at fen_at
# from its edge, as a list of time and level pairs.
proc pattern::fenEvents {pattern {tsu ""}} {
    if {$tsu eq ""} {
        set tsu [pins::setup]
    }
    set events {}
    set last ""
    foreach cycle [dict get $pattern cycles] edge [edges $pattern] {
        if {[dict exists $cycle fen_at]} {
            set time [expr {$edge + [dict get $cycle fen_at]}]
        } else {
            set time [expr {$edge - $tsu}]
        }
        if {$last ne "" && $time <= $last} {
            error "fen changes out of order at [format %.3f $time] ns"
        }
        set last $time
        lappend events $time [dict get $cycle fen]
    }
    return $events
}

# Level of rst_n or fen before its first change: the pattern's start level,
# or else the level of that change
proc pattern::initial {pattern pin events} {
    set start [expr {[dict exists $pattern start] ? [dict get $pattern start] : ""}]
    if {[dict exists $start $pin]} {
        return [dict get $start $pin]
    }
    return [lindex $events 1]
}

# fen level at each edge, as the latch holds it through the high phase
proc pattern::fenLevels {pattern {tsu ""}} {
    set events [fenEvents $pattern $tsu]
    set levels {}
    foreach edge [edges $pattern] {
        set level [initial $pattern fen $events]
        foreach {time value} $events {
            if {$time >= $edge} {
                break
            }
            set level $value
        }
        lappend levels $level
    }
    return $levels
}

# Each cycle sets rst_n at its edge less the reset lead, or at rst_at from
# its edge.
proc pattern::resetEvents {pattern} {
    variable resetLead
    set events {}
    set last ""
    foreach cycle [dict get $pattern cycles] edge [edges $pattern] {
        if {[dict exists $cycle rst_at]} {
            set time [expr {$edge + [dict get $cycle rst_at]}]
        } else {
            set time [expr {$edge - $resetLead}]
        }
        if {$time < 0 || ($last ne "" && $time <= $last)} {
            error "rst_n changes out of order at [format %.3f $time] ns"
        }
        set last $time
        lappend events $time [dict get $cycle rst_n]
    }
    return $events
}

# Each idle gap gives three averaging windows of idleSpan. The first is
# centred idleAt after the edge before the gap, where the standby current
# is stated. The last ends a guard time before the edge that ends the gap,
# so the wake transient (fen rising 20 ns and rst_n 5 ns before that edge)
# stays out of it, and the one before it ends idleDrift earlier, to show
# how far the current still moves. The result is a list of window name and
# a dict of the three windows (at, earlier, settled), each a start and an
# end.
proc pattern::idle {pattern} {
    variable idleAt
    variable idleSpan
    variable idleDrift
    variable idleGuard
    set cycles [dict get $pattern cycles]
    set edges  [edges $pattern]
    set result {}
    foreach {name index} [dict get $pattern idle] {
        set entry [lindex $edges [expr {$index - 1}]]
        set end   [expr {[lindex $edges $index] - $idleGuard}]
        set at    [expr {$entry + $idleAt}]
        set windows [dict create \
            at      [list [expr {$at - $idleSpan / 2}] [expr {$at + $idleSpan / 2}]] \
            earlier [list [expr {$end - $idleDrift - $idleSpan}] [expr {$end - $idleDrift}]] \
            settled [list [expr {$end - $idleSpan}] $end]]
        if {[lindex [dict get $windows at] 1] > [lindex [dict get $windows earlier] 0]} {
            error [format "idle cycle %d: a gap of %.1f ns is too short for its windows" \
                       $index [dict get [lindex $cycles $index] gap]]
        }
        lappend result $name $windows
    }
    return $result
}

# Step marks in each idle gap, from markFirst after the edge before the gap
# and spaced by markRatio, rounded to 1 ns, up to the guard time before the
# edge that ends it. The stimulus repeats the clock's level at each mark.
# ngspice restarts its step at every breakpoint at a tenth of the way to
# the next, so the step stays a fraction of the time since entry, which
# the leakage tail needs: a fixed step bound of 200 ns put the current
# 1 us after entry several % low.
proc pattern::marks {pattern} {
    variable markFirst
    variable markRatio
    variable idleGuard
    set edges [edges $pattern]
    set marks {}
    foreach {name index} [dict get $pattern idle] {
        set entry [lindex $edges [expr {$index - 1}]]
        set end   [expr {[lindex $edges $index] - $idleGuard}]
        for {set offset $markFirst} {$entry + round($offset) < $end} {
                set offset [expr {$offset * $markRatio}]} {
            lappend marks [expr {$entry + round($offset)}]
        }
    }
    return $marks
}
