# ============================================================================
# access.test : clock to output and output hold on synthetic runs
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work  [file join $root build tests access]
source [file join $cases synthetic.tcl]
file delete -force $work
file mkdir $work
unset -nocomplain ::env(SIGNOFF_VDD) ::env(SIGNOFF_DIR)

proc run {args} {
    set code [catch {
        exec [info nameofexecutable] [file join $::root meas access.tcl] {*}$args 2>@1
    } output]
    return [list $code [regsub {\nchild process exited abnormally$} $output ""]]
}

# Checker exit code and output of a synthetic access run
proc check {options} {
    set path [file join $::work case[incr ::count].txt]
    synthetic::write access $path {*}$options
    return [run access $path]
}

proc figures {result} {
    lassign $result code output
    set figures [list code $code]
    foreach {match name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        lappend figures $name $value
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Known timing
# ----------------------------------------------------------------------------
# Outputs start to fall 0.4 ns after the edge and rise 1.2 ns after it, on
# 0.1 ns ramps. The half-supply rise is then 1.25 ns after the clock and the
# fall through 0.9 of the supply 0.41 ns after it. Edges 2 and 4 read FFFF
# on port A, edges 1 and 3 on port B.

test access-1.1 {known clock to output and hold} {
    figures [check {}]
} {code 0 tcq_ns 1.2500 hold_ns 0.4100}

test access-1.2 {a late rise sets the access time} {
    dict get [figures [check {-rises {2 a 1 2.0}}]] tcq_ns
} 2.0500

test access-1.3 {a late fall sets the access time} {
    dict get [figures [check {-drops {3 a 7 2.5}}]] tcq_ns
} 2.5500

test access-1.4 {an early fall sets the hold time} {
    dict get [figures [check {-drops {2 b 5 0.3}}]] hold_ns
} 0.3100

test access-1.5 {a fall just before the edge gives a negative hold time} -setup {
    source [file join $root meas access.tcl]
    set path [synthetic::write access [file join $work early.txt] -drops {3 a 2 -0.03}]
} -body {
    readout::release [readout::load access $path] 3 a 2
} -match glob -result -0.0200*

test access-1.6 {another supply level keeps the times} {
    figures [check {-vdd 1.62}]
} {code 0 tcq_ns 1.2500 hold_ns 0.4100}

# ----------------------------------------------------------------------------
# Worst of several
# ----------------------------------------------------------------------------

test access-2.1 {slowest output, first one slower} {
    dict get [figures [check {-rises {2 a 1 2.0 3 b 2 1.6}}]] tcq_ns
} 2.0500

test access-2.2 {slowest output, second one slower} {
    dict get [figures [check {-rises {2 a 1 1.6 3 b 2 2.3}}]] tcq_ns
} 2.3500

test access-2.3 {earliest hold, first one earlier} {
    dict get [figures [check {-drops {3 a 2 0.3 4 b 2 0.4}}]] hold_ns
} 0.3100

test access-2.4 {earliest hold, second one earlier} {
    dict get [figures [check {-drops {3 a 2 0.4 4 b 2 0.35}}]] hold_ns
} 0.3600

test access-2.5 {a late fall and a late rise, the later one wins either way} {
    list [dict get [figures [check {-rises {2 a 1 2.2} -drops {3 a 7 2.0}}]] tcq_ns] \
         [dict get [figures [check {-rises {2 a 1 2.0} -drops {3 a 7 2.2}}]] tcq_ns]
} {2.2500 2.2500}

# ----------------------------------------------------------------------------
# Swapped edges and wrong data
# ----------------------------------------------------------------------------

test access-3.1 {outputs with swapped edges fail} {
    lassign [check {-invert outputs}] code output
    list $code [string match "*edge 1 port A read FFFF, expected 0000" $output]
} {1 1}

test access-3.2 {a clock with swapped edges fails} {
    lassign [check {-invert clock}] code output
    list $code [string match "*edge 0 is at 10.000 ns*" $output]
} {1 1}

test access-3.3 {a wrong captured bit fails} {
    lassign [check {-flip {3 b 9}}] code output
    list $code [string match "*edge 3 port B read FDFF, expected FFFF" $output]
} {1 1}

test access-3.5 {an output that falls inside the capture hold time fails} {
    lassign [check {-drops {2 b 5 0.15}}] code output
    list $code [string match "*edge 1 port B has no valid level on bits 0020" $output]
} {1 1}

test access-3.6 {an output at a marginal level fails} {
    lassign [check {-level {2 a 3 0.7}}] code output
    list $code [string match "*edge 2 port A has no valid level on bits 0008" $output]
} {1 1}

test access-3.7 {a fall just before the next edge fails} {
    lassign [check {-drops {3 a 2 -0.03}}] code output
    list $code [string match "*edge 2 port A has no valid level on bits 0004" $output]
} {1 1}

test access-3.4 {a missing clock edge fails} {
    lassign [check {-missing 3}] code output
    list $code [string match "*clk has 5 rising edges, the access pattern 6" $output]
} {1 1}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

test access-4.1 {a truncated run fails} {
    lassign [check {-stop 60}] code output
    list $code [string match "*truncated at time 6.0*" $output]
} {1 1}

test access-4.2 {a missing file fails} {
    lassign [run access [file join $work absent.txt]] code output
    list $code [string match "*absent.txt: no such file" $output]
} {1 1}

test access-4.3 {a file without the outputs fails} {
    lassign [run access [file join $cases ramp.txt]] code output
    list $code [string match "*no column clk" $output]
} {1 1}

test access-4.4 {a file cut inside a row fails} {
    set path [synthetic::write access [file join $work cut.txt]]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 end-20]
    close $channel
    lassign [run access $path] code output
    list $code [string match "*truncated in its last row" $output]
} {1 1}

test access-4.5 {missing arguments fail} {
    run access
} {1 {usage: tclsh meas/access.tcl PATTERN WAVEFILE}}

cleanupTests
