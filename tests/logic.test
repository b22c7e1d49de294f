# ============================================================================
# logic.test : report parsing and runs of the Icarus testbenches
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests logic]
source [file join $root meas logic.tcl]
file delete -force $work
file mkdir $work
unset -nocomplain ::env(SIGNOFF_DIR)

# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

test parse-known {figures of a finished report} -body {
    logic::parse "diereg: setup violation on ra at 1.000 ns\nlogic: checks = 120\nlogic: failures = 3\nlogic: done\n" \
        {failures checks}
} -result {checks 120 failures 3}

test parse-two-words {a figure name of two words} -body {
    logic::parse "logic: reset samples = 40\nlogic: unknown_outputs = 2\nlogic: done" \
        {unknown_outputs {reset samples}}
} -result {{reset samples} 40 unknown_outputs 2}

test parse-unfinished {a report without its done line fails} -body {
    logic::parse "logic: checks = 120\nlogic: failures = 0\n" {failures checks}
} -returnCodes error -match glob -result {*did not finish*}

test parse-missing {a figure that is not reported fails} -body {
    logic::parse "logic: checks = 120\nlogic: done" {failures checks}
} -returnCodes error -match glob -result {*reported no failures*}

test parse-garbled {a garbled figure line fails} -body {
    logic::parse "logic: failures = 0\nlogic: checks 120\nlogic: done" {failures}
} -returnCodes error -match glob -result {*unreadable*}

test parse-not-count {a value that is not a count fails} -body {
    logic::parse "logic: failures = 0.5\nlogic: done" {failures}
} -returnCodes error -match glob -result {*not a count*}

test parse-negative {a negative count fails} -body {
    logic::parse "logic: failures = -1\nlogic: done" {failures}
} -returnCodes error -match glob -result {*not a count*}

test parse-twice {a figure reported twice fails} -body {
    logic::parse "logic: failures = 0\nlogic: failures = 4\nlogic: done" {failures}
} -returnCodes error -match glob -result {*twice*}

test parse-cases {the directed cases' counts beside checks and failures} -body {
    logic::parse "tt: 60 checks\nlogic: reset_from_zero = 0\nlogic: pin_windows = 2\nlogic: fen_windows = 0\nlogic: output_hold = 1\nlogic: checks = 300\nlogic: failures = 3\nlogic: done" \
        [concat {failures checks} $logic::cases]
} -result {reset_from_zero 0 pin_windows 2 fen_windows 0 output_hold 1 checks 300 failures 3}

test parse-cases-missing {a directed case that reports no count fails} -body {
    logic::parse "logic: reset_from_zero = 0\nlogic: pin_windows = 0\nlogic: fen_windows = 0\nlogic: checks = 300\nlogic: failures = 0\nlogic: done" \
        [concat {failures checks} $logic::cases]
} -returnCodes error -match glob -result {*reported no output_hold*}

test parse-empty {an empty report fails} -body {
    logic::parse "" {failures}
} -returnCodes error -match glob -result {*did not finish*}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc run {args} {
    set code [catch {
        exec [info nameofexecutable] [file join $::root meas logic.tcl] {*}$args 2>@1
    } output]
    return [list $code [regsub {\nchild process exited abnormally$} $output ""]]
}

test run-usage {two arguments are refused} -body {
    run a b
} -result {1 {logic: usage: tclsh meas/logic.tcl ?WORKDIR?}}

test run-nowhere {no folder and no SIGNOFF_DIR is refused} -body {
    lindex [run] 0
} -result 1

test run-design {the benches pass on the design} -body {
    lassign [run [file join $work design]] code output
    list $code [regexp {\nfailures = 0\n} $output] [regexp {\nunknown_outputs = 0$} $output] \
        [regexp {\nchecks = ([1-9][0-9]{4,})\n} $output] \
        [lmap name $logic::cases {regexp "\n$name = 0\n" $output}] \
        [regexp {\ncases: ([1-9][0-9]+) checks, 0 failures\n} $output]
} -result {0 1 1 1 {1 1 1 1} 1}

cleanupTests
