# ============================================================================
# wave.test : reading ngspice wrdata files
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas wave.tcl]

proc case {name args} {
    return [wave::load [file join $::cases $name] {*}$args]
}

# ----------------------------------------------------------------------------
# Good files
# ----------------------------------------------------------------------------

test wave-1.1 {names lose the v() wrapper} {
    wave::names [case ramp.txt]
} {time a b}

test wave-1.2 {columns hold the rows in order} {
    set wave [case ramp.txt]
    list [llength [wave::column $wave time]] [lindex [wave::column $wave time] 3] \
         [lindex [wave::column $wave b] 3]
} {6 3.00000000e-09 1.20000000e+00}

test wave-1.3 {bare names read the same} {
    expr {[dict get [case bare.txt] columns] eq [dict get [case ramp.txt] columns]}
} 1

test wave-1.4 {a column is found by either spelling} {
    set wave [case ramp.txt]
    expr {[wave::column $wave v(b)] eq [wave::column $wave B]}
} 1

test wave-1.5 {-columns keeps only the named ones} {
    wave::names [case ramp.txt -columns {v(b)}]
} {time b}

test wave-1.6 {a file that reaches its stop time passes} {
    llength [wave::column [case ramp.txt -stop 5e-9] time]
} 6

test wave-1.7 {a short file passes a stop time it reaches} {
    llength [wave::column [case short.txt -stop 2e-9] time]
} 3

# ----------------------------------------------------------------------------
# Truncated files
# ----------------------------------------------------------------------------

test wave-2.1 {a file that ends before its stop time fails} -body {
    case short.txt -stop 5e-9
} -returnCodes error -match glob -result {*truncated at time 2.00000000e-09*}

test wave-2.2 {a file cut inside its last row fails} -body {
    case cut.txt
} -returnCodes error -match glob -result {*truncated in its last row}

test wave-2.3 {a stop time just past the last row fails} -body {
    case ramp.txt -stop 5.01e-9
} -returnCodes error -match glob -result {*truncated*}

# ----------------------------------------------------------------------------
# Bad files
# ----------------------------------------------------------------------------

test wave-3.1 {a missing file fails} -body {
    case absent.txt
} -returnCodes error -match glob -result {*absent.txt: no such file}

test wave-3.2 {an empty file fails} -body {
    case empty.txt
} -returnCodes error -match glob -result {*empty waveform file}

test wave-3.3 {a header without rows fails} -body {
    case header.txt
} -returnCodes error -match glob -result {*fewer than two rows}

test wave-3.4 {a header without time fails} -body {
    case notime.txt
} -returnCodes error -match glob -result {*the first column is "a", not time}

test wave-3.5 {a row of another width fails} -body {
    case ragged.txt
} -returnCodes error -match glob -result {*line 4 has 2 columns, the header 3}

test wave-3.6 {a word among the numbers fails} -body {
    case garbage.txt
} -returnCodes error -match glob -result {*line 4 is not a row of numbers}

test wave-3.7 {nan fails} -body {
    case nan.txt
} -returnCodes error -match glob -result {*line 4 is not a row of numbers}

test wave-3.8 {time going back fails} -body {
    case backwards.txt
} -returnCodes error -match glob -result {*time does not increase at line 4}

test wave-3.9 {a column named twice fails} -body {
    case twice.txt
} -returnCodes error -match glob -result {*column a appears twice}

test wave-3.10 {a requested column that is missing fails} -body {
    case ramp.txt -columns {a clk}
} -returnCodes error -match glob -result {*no column clk}

test wave-3.11 {an unknown column fails on access} -body {
    wave::column [case ramp.txt] c
} -returnCodes error -match glob -result {*no column c}

test wave-3.12 {an unknown option fails} -body {
    case ramp.txt -end 5e-9
} -returnCodes error -result {unknown option "-end"}

test wave-3.13 {a stop time that is not a number fails} -body {
    case ramp.txt -stop late
} -returnCodes error -result {stop time "late" is not a number}

cleanupTests
