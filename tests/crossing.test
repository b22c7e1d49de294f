# ============================================================================
# crossing.test : threshold crossings and interpolated values
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas wave.tcl]
source [file join $root meas crossing.tcl]

# ----------------------------------------------------------------------------
# Case waveform
# ----------------------------------------------------------------------------
# a rises through 0.9 V at 1.5 ns and falls at 3.5 ns, b rises at 2.625 ns
# and falls at 4.3 ns.

set wave  [wave::load [file join $cases ramp.txt]]
set times [lmap time [wave::column $wave time] {expr {$time * 1e9}}]
set a     [wave::column $wave a]
set b     [wave::column $wave b]

proc near {values expected} {
    if {[llength $values] != [llength $expected]} {
        return "$values"
    }
    foreach value $values reference $expected {
        if {abs($value - $reference) > 1e-9} {
            return "$values"
        }
    }
    return ok
}

# ----------------------------------------------------------------------------
# Known crossings
# ----------------------------------------------------------------------------

test crossing-1.1 {rising crossing at a known time} {
    near [crossing::times $times $a 0.9 rise] 1.5
} ok

test crossing-1.2 {falling crossing at a known time} {
    near [crossing::times $times $a 0.9 fall] 3.5
} ok

test crossing-1.3 {interpolation between unequal steps} {
    list [near [crossing::times $times $b 0.9 rise] 2.625] \
         [near [crossing::times $times $b 0.9 fall] 4.3]
} {ok ok}

test crossing-1.4 {rise and fall differ on one waveform} {
    expr {[crossing::times $times $a 0.9 rise] != [crossing::times $times $a 0.9 fall]}
} 1

test crossing-1.5 {either direction gives both in time order} {
    near [crossing::times $times $a 0.9 either] {1.5 3.5}
} ok

test crossing-1.6 {events carry their direction} {
    lmap {time direction} [crossing::events $times $b 0.9] {set direction}
} {rise fall}

test crossing-1.7 {another threshold moves the crossing} {
    near [crossing::times $times $a 0.45 rise] 1.25
} ok

# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

test crossing-2.1 {window excludes a crossing before it} {
    crossing::times $times $a 0.9 rise 2.0 5.0
} {}

test crossing-2.2 {window start is inclusive} {
    near [crossing::times $times $a 0.9 rise 1.5 5.0] 1.5
} ok

test crossing-2.3 {window end is exclusive} {
    crossing::times $times $a 0.9 fall 0.0 3.5
} {}

test crossing-2.4 {open end reaches the last sample} {
    near [crossing::times $times $b 0.9 fall 3.0] 4.3
} ok

test crossing-2.5 {a sample exactly at the threshold counts as above} {
    list [crossing::times {0 1 2} {1.8 0.9 1.8} 0.9 either] \
         [crossing::times {0 1 2} {0.0 0.9 0.0} 0.9 either]
} {{} {1.0 1.0}}

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

test crossing-3.1 {value between samples} {
    near [crossing::value $times $a 1.25] 0.45
} ok

test crossing-3.2 {value at a sample and at the last one} {
    list [near [crossing::value $times $b 3.0] 1.2] [near [crossing::value $times $b 5.0] 0.2]
} {ok ok}

test crossing-3.3 {value outside the waveform fails} -body {
    crossing::value $times $a 5.5
} -returnCodes error -match glob -result {time 5.5 lies outside*}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

test crossing-4.1 {unknown direction fails} -body {
    crossing::times $times $a 0.9 up
} -returnCodes error -match glob -result {direction must be*}

test crossing-4.2 {columns of unequal length fail} -body {
    crossing::times {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {times and values differ*}

test crossing-4.3 {a single sample fails} -body {
    crossing::events {0} {0} 0.5
} -returnCodes error -result {fewer than two samples}

test crossing-4.4 {a value that is not a number fails} -body {
    crossing::events {0 1 2} {0 0.2 x} 0.5
} -returnCodes error -match glob -result {*floating-point number*}

test crossing-4.5 {a threshold that is not a number fails} -body {
    crossing::events {0 1 2} {0 1 2} high
} -returnCodes error -match glob -result {*floating-point number*}

cleanupTests
