# ============================================================================
# crossing.tcl : threshold crossings of sampled waveforms
# ============================================================================

namespace eval crossing {}

# ----------------------------------------------------------------------------
# Sample search
# ----------------------------------------------------------------------------

# Index of the last sample at or before time, or -1 before the first one.
proc crossing::index {times time} {
    return [lsearch -sorted -real -bisect $times $time]
}

proc crossing::check {times values} {
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length ([llength $times] and [llength $values])"
    }
    if {[llength $times] < 2} {
        error "fewer than two samples"
    }
}

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# A sample exactly at the threshold counts as above it. Windows are
# half-open, from <= t < to, and an empty bound is open.

proc crossing::events {times values threshold {from ""} {to ""}} {
    check $times $values
    set count [llength $times]
    set threshold [expr {double($threshold)}]

    set first 1
    if {$from ne ""} {
        set first [expr {max(1, [index $times $from])}]
    }

    set events {}
    set previousTime  [expr {double([lindex $times [expr {$first - 1}]])}]
    set previousValue [expr {double([lindex $values [expr {$first - 1}]])}]
    for {set i $first} {$i < $count} {incr i} {
        set time  [expr {double([lindex $times $i])}]
        set value [expr {double([lindex $values $i])}]
        if {$to ne "" && $previousTime >= $to} {
            break
        }
        if {($previousValue < $threshold) != ($value < $threshold)} {
            set crossing [expr {$previousTime + ($threshold - $previousValue)
                                * ($time - $previousTime) / ($value - $previousValue)}]
            set direction [expr {$value >= $threshold ? "rise" : "fall"}]
            if {($from eq "" || $crossing >= $from) && ($to eq "" || $crossing < $to)} {
                lappend events $crossing $direction
            }
        }
        set previousTime  $time
        set previousValue $value
    }
    return $events
}

proc crossing::times {times values threshold direction {from ""} {to ""}} {
    if {$direction ni {rise fall either}} {
        error "direction must be rise, fall or either, not \"$direction\""
    }
    set result {}
    foreach {time edge} [events $times $values $threshold $from $to] {
        if {$direction eq "either" || $direction eq $edge} {
            lappend result $time
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Value at a time
# ----------------------------------------------------------------------------

proc crossing::value {times values time} {
    check $times $values
    set first [lindex $times 0]
    set last  [lindex $times end]
    if {$time < $first || $time > $last} {
        error "time $time lies outside the waveform ($first to $last)"
    }

    set i [index $times $time]
    if {$i == [llength $times] - 1} {
        return [expr {double([lindex $values end])}]
    }
    set time0  [lindex $times $i]
    set time1  [lindex $times $i+1]
    set value0 [lindex $values $i]
    set value1 [lindex $values $i+1]
    return [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
}
