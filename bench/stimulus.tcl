# ============================================================================
# stimulus.tcl : PWL sources and initial contents of a bench pattern
# ============================================================================

namespace eval stimulus {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable ramp  0.1
    variable high  5.0
    variable usage "usage: tclsh bench/stimulus.tcl PATTERN OUTFILE ?-tsu NS? ?-th NS|corner? ?-mode limits|plain?"
    variable fields {ra 4 rb 4 wa 4 wd 16 we 1}
    variable columnWords {14 15}
}

source [file join $stimulus::root meas pattern.tcl]
source [file join $stimulus::root meas pins.tcl]

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
# A waveform is its initial level and a list of time and level pairs. Each
# change is a linear ramp centred on its time, so the half-supply crossing
# falls exactly on it.

# A time is a number of ns, or "hold BASE" for BASE plus the input hold of
# the corner, which the deck takes from its supply (input_hold). Order and
# spacing are checked at the longest hold.
proc stimulus::plainNs {time} {
    set text [string trimright [string trimright [format %.4f $time] 0] .]
    if {$text in {0 -0}} {
        return 0
    }
    return ${text}n
}

proc stimulus::ns {time} {
    if {[lindex $time 0] eq "hold"} {
        return "{[plainNs [lindex $time 1]]+input_hold}"
    }
    return [plainNs $time]
}

proc stimulus::value {time} {
    if {[lindex $time 0] eq "hold"} {
        return [expr {[lindex $time 1] + [longestHold]}]
    }
    return $time
}

proc stimulus::shift {time delta} {
    if {[lindex $time 0] eq "hold"} {
        return [list hold [expr {[lindex $time 1] + $delta}]]
    }
    return [expr {$time + $delta}]
}

proc stimulus::longestHold {} {
    return [tcl::mathfunc::max {*}[dict values $pins::hold_ns]]
}

# The input hold as a parameter of the deck's supply. Corners of one supply
# must share one hold.
proc stimulus::holdParam {} {
    set bySupply [dict create]
    dict for {corner hold} $pins::hold_ns {
        set supply [dict get $pins::supply $corner]
        if {[dict exists $bySupply $supply] && [dict get $bySupply $supply] != $hold} {
            error "corners at $supply V have different input holds"
        }
        dict set bySupply $supply $hold
    }
    set supplies [lsort -real [dict keys $bySupply]]
    set expression "[dict get $bySupply [lindex $supplies end]]n"
    for {set index [expr {[llength $supplies] - 2}]} {$index >= 0} {incr index -1} {
        set low   [lindex $supplies $index]
        set split [format %.3g [expr {($low + [lindex $supplies $index+1]) / 2.0}]]
        set expression "vdd < $split ? [dict get $bySupply $low]n : ($expression)"
    }
    return ".param input_hold = {$expression}"
}

proc stimulus::level {bit} {
    return [expr {$bit ? "{vdd}" : "0"}]
}

proc stimulus::points {pin initial changes} {
    variable ramp
    set points [list 0 $initial]
    set level $initial
    set last 0.0
    foreach {time value} $changes {
        if {$value == $level} {
            continue
        }
        set start [shift $time [expr {-$ramp / 2}]]
        if {[value $start] <= $last} {
            error "pin $pin changes again at [format %.3f [value $time]] ns, within its own edge"
        }
        lappend points $start $level [shift $time [expr {$ramp / 2}]] $value
        set level $value
        set last  [value [shift $time [expr {$ramp / 2}]]]
    }
    return $points
}

# A mark repeats the level that a pin holds at that time, which gives
# ngspice a breakpoint there and nothing else.
proc stimulus::marked {pin points marks} {
    set pairs [lmap {time level} $points {list $time $level}]
    foreach mark $marks {
        set index 0
        while {$index < [llength $pairs] && [value [lindex $pairs $index 0]] < $mark} {
            incr index
        }
        if {$index < [llength $pairs] && [value [lindex $pairs $index 0]] == $mark} {
            continue
        }
        set level [lindex $pairs [expr {$index - 1}] 1]
        if {$index < [llength $pairs] && [lindex $pairs $index 1] != $level} {
            error "pin $pin: mark at [format %.3f $mark] ns falls within an edge"
        }
        set pairs [linsert $pairs $index [list $mark $level]]
    }
    return [concat {*}$pairs]
}

proc stimulus::pwl {pin initial changes {marks {}}} {
    set pairs {}
    foreach {time value} [marked $pin [points $pin $initial $changes] $marks] {
        lappend pairs "[ns $time] [level $value]"
    }
    set lines {}
    for {set i 0} {$i < [llength $pairs]} {incr i 6} {
        lappend lines [join [lrange $pairs $i [expr {$i + 5}]] " "]
    }
    return "V$pin s_$pin 0 PWL([join $lines "\n+ "])"
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

proc stimulus::clock {edges} {
    variable high
    set changes {}
    foreach edge $edges {
        lappend changes $edge 1 [expr {$edge + $high}] 0
    }
    return [list 0 $changes]
}

# In limits mode each cycle's value stands on the pin only from the setup
# time before its edge to the hold time after it, and the complement of the
# next cycle's value stands between windows. A hold of "corner" is the
# corner's own (input_hold).
proc stimulus::synchronous {values edges mode tsu th} {
    set first [lindex $values 0]
    if {$mode eq "plain"} {
        set changes {}
        foreach value [lrange $values 1 end] edge [lrange $edges 1 end] {
            lappend changes [expr {$edge - $tsu}] $value
        }
        return [list $first $changes]
    }

    set changes {}
    set count [llength $values]
    for {set k 0} {$k < $count} {incr k} {
        set value [lindex $values $k]
        set edge  [lindex $edges $k]
        set next  [expr {$k + 1 < $count ? [lindex $values $k+1] : $value}]
        if {$th eq "corner"} {
            set release [list hold $edge]
        } else {
            set release [expr {$edge + $th}]
        }
        lappend changes [expr {$edge - $tsu}] $value $release [expr {!$next}]
    }
    return [list [expr {!$first}] $changes]
}

# ----------------------------------------------------------------------------
# Include file
# ----------------------------------------------------------------------------

proc stimulus::text {name args} {
    variable fields
    variable high
    set tsu  [pins::setup]
    set th   corner
    set mode ""
    if {[llength $args] % 2} {
        error "option \"[lindex $args end]\" has no value"
    }
    foreach {option value} $args {
        switch -- $option {
            -tsu    { set tsu $value }
            -th     { set th $value }
            -mode   { set mode $value }
            default { error "unknown option \"$option\"" }
        }
    }
    foreach {option value} [list -tsu $tsu -th $th] {
        if {![string is double -strict $value] && !($option eq "-th" && $value eq "corner")} {
            error "$option \"$value\" is not a number of ns"
        }
    }

    set pattern [pattern::get $name]
    if {$mode eq ""} {
        set mode [dict get $pattern mode]
    }
    if {$mode eq ""} {
        set mode limits
    }
    if {$mode ni {limits plain}} {
        error "mode \"$mode\" is neither limits nor plain"
    }
    set cycles [dict get $pattern cycles]
    set edges  [pattern::edges $pattern]

    set lines [list \
        "* [string repeat = 76]" \
        "* $name.spice : stimulus of the $name pattern" \
        "* [string repeat = 76]" \
        "* Written by bench/stimulus.tcl -mode $mode -tsu $tsu -th $th" \
        ""]

    # Sources
    if {$th eq "corner"} {
        lappend lines [holdParam]
    }
    lappend lines [pwl clk {*}[clock $edges] [pattern::marks $pattern]]
    foreach {pin events} [list rst_n [pattern::resetEvents $pattern] \
                              fen [pattern::fenEvents $pattern $tsu]] {
        lappend lines [pwl $pin [pattern::initial $pattern $pin $events] $events]
    }
    foreach {field width} $fields {
        for {set bit 0} {$bit < $width} {incr bit} {
            set values [lmap cycle $cycles {expr {([dict get $cycle $field] >> $bit) & 1}}]
            set pin [expr {$width > 1 ? "$field$bit" : $field}]
            lappend lines [pwl $pin {*}[synchronous $values $edges $mode $tsu $th]]
        }
    }

    # Run
    lappend lines "" ".param tstop=[ns [pattern::stop $pattern]]"

    # The wake deck stops once the output latch has closed after the wake
    # edge, and checks both ports against the words that the edge reads.
    if {[dict get $pattern wake] ne ""} {
        set edge [lindex $edges [dict get $pattern wake]]
        lassign [pattern::wakeRead $pattern] wordA wordB
        lappend lines ".control" \
            "let tfall = [format %.6g [expr {($edge + $high) * 1e-9}]]" \
            "let read_a = $wordA" "let read_b = $wordB" ".endc"
    }

    # Cell contents, preloaded or at power-up. A run that starts from them
    # (uic) needs both nodes of a cell. A run that finds an operating point
    # first (op) is given q only, and qb follows, since each forced node
    # costs ngspice a pass over every node at every iteration.
    set words  [pattern::cells $pattern]
    set layout [dict get $pattern layout]
    lappend lines ""
    for {set column 0} {$column < 16} {incr column} {
        for {set word 0} {$word < 16} {incr word} {
            set cell [cell $layout $column $word]
            if {$cell eq ""} {
                continue
            }
            set bit  [expr {([lindex $words $word] >> $column) & 1}]
            set line ".ic v([node $cell q])=[level $bit]"
            if {![dict get $pattern op]} {
                append line " v([node $cell qb])=[level [expr {!$bit}]]"
            }
            lappend lines $line
        }
    }
    return "[join $lines \n]\n"
}

# Node of a cell's storage. A cell inside the extracted slice is flattened
# into it, so its node is the slice's net xcN_q; a load cell of the
# one-column level is a schematic instance with its own node q.
proc stimulus::node {cell name} {
    if {[regexp {\.xs[01]\.xc[0-7]$} $cell]} {
        return "${cell}_$name"
    }
    return "$cell.$name"
}

# Instance path of the cell of a word and column. The one-column level holds
# column 15 whole, and of every other column only the cells of the words
# that its bench reads (14 and 15), which load those word lines.
proc stimulus::cell {layout column word} {
    variable columnWords
    set half  [expr {$word / 8}]
    set index [expr {$word % 8}]
    switch -- $layout {
        array {
            return "xdut.xarray.xcol$column.xs$half.xc$index"
        }
        column {
            if {$column == 15} {
                return "xdut.xcol15.xs$half.xc$index"
            }
            if {$word in $columnWords} {
                return "xdut.xload$column.xc$word"
            }
            return ""
        }
    }
    error "unknown layout \"$layout\""
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc stimulus::main {arguments} {
    variable usage
    if {[llength $arguments] < 2} {
        puts stderr $usage
        return 1
    }
    set arguments [lassign $arguments name path]
    if {[catch {text $name {*}$arguments} text]} {
        puts stderr "stimulus: $text\n$usage"
        return 1
    }

    # Write through a temporary file so that make never sees half a file
    file mkdir [file dirname $path]
    set temporary $path.part
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [stimulus::main $::argv]
}
