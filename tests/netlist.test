# ============================================================================
# netlist.test : file reader, SPICE numbers and extracted capacitors
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas textfile.tcl]
source [file join $root meas netlist.tcl]

set slice {* extracted slice
.subckt diereg_slice lbla lblb rwla7 vss
X0 lbla rwla7 s0 vss
+ sky130_fd_pr__nfet_01v8 w=1.8 l=0.15
* a comment among the elements
C0 lbla VSS 1.5f
C1 lblb lbla 500a
.ends
.subckt other lbla vss
C9 lbla vss 1p
.ends
}

# ----------------------------------------------------------------------------
# Whole files
# ----------------------------------------------------------------------------

test netlist-1.1 {a file is read whole} -body {
    textfile::read [makeFile "one\ntwo" whole.txt]
} -result "one\ntwo\n"

test netlist-1.2 {a missing file fails} -body {
    textfile::read [file join [temporaryDirectory] no_such.txt]
} -returnCodes error -match glob -result {*no_such.txt: no such file}

test netlist-1.3 {a folder is no file} -body {
    textfile::read [makeDirectory folder]
} -returnCodes error -match glob -result {*folder: no such file}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

test netlist-2.1 {scale suffixes, a unit after them and an exponent} {
    lmap text {1.5f 500a 2fF 1meg 3 0.5e-15 -2u} {format %.4g [netlist::number $text]}
} {1.5e-15 5e-16 2e-15 1e+06 3 5e-16 -2e-06}

test netlist-2.2 {a value that is no number fails} -body {
    netlist::number 1x-15
} -returnCodes error -result {"1x-15" is not a number}

# ----------------------------------------------------------------------------
# Subcircuits
# ----------------------------------------------------------------------------

test netlist-3.1 {elements join continuations and drop comments} {
    netlist::elements $slice diereg_slice
} {{X0 lbla rwla7 s0 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15} {C0 lbla VSS 1.5f} {C1 lblb lbla 500a}}

test netlist-3.2 {capacitors of one subcircuit, nets in lower case} {
    lmap capacitor [netlist::capacitors $slice DIEREG_SLICE] {
        lassign $capacitor one two value
        list $one $two [format %.3g $value]
    }
} {{lbla vss 1.5e-15} {lblb lbla 5e-16}}

test netlist-3.3 {a missing subcircuit fails} -body {
    netlist::capacitors $slice diereg_nothing
} -returnCodes error -result {no subcircuit diereg_nothing in the netlist}

test netlist-3.4 {a capacitor without a value fails} -body {
    netlist::capacitors [string map {" 500a" ""} $slice] diereg_slice
} -returnCodes error -result {capacitor C1 of diereg_slice has no value}

cleanupTests
