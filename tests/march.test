# ============================================================================
# march.test : bit errors and clock to output on synthetic runs
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work  [file join $root build tests march]
source [file join $cases synthetic.tcl]
file delete -force $work
file mkdir $work
unset -nocomplain ::env(SIGNOFF_VDD) ::env(SIGNOFF_DIR)

# Checker exit code and output of a synthetic run
proc check {name options args} {
    set path [file join $::work case[incr ::count].txt]
    synthetic::write $name $path {*}$options
    set code [catch {
        exec [info nameofexecutable] [file join $::root meas march.tcl] $name $path {*}$args 2>@1
    } output]
    return [list $code [regsub {\nchild process exited abnormally$} $output ""]]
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
# Synthetic march
# ----------------------------------------------------------------------------
# Outputs rise 1.2 ns after the edge on a 0.1 ns ramp, so the half-supply
# crossing is 1.25 ns after the clock's.

test march-1.1 {a clean run has no error} {
    figures [check march {}]
} {code 0 bit_errors 0 tcq_max_ns 1.2500 reads_scored 68}

test march-1.2 {one flipped bit is one error} {
    figures [check march {-flip {20 a 3}}]
} {code 0 bit_errors 1 tcq_max_ns 1.2500 reads_scored 68}

test march-1.3 {the wrong read is named} {
    lindex [check march {-flip {20 a 3}}] 1
} {march: edge 20 port A: expected AAAA, captured AAA2
bit_errors = 1
tcq_max_ns = 1.2500
reads_scored = 68}

test march-1.4 {a missing clock edge fails} {
    lassign [check march {-missing 30}] code output
    list $code [string match "*clk has 35 rising edges, the march pattern 36" $output]
} {1 1}

test march-1.5 {a clock with swapped edges fails} {
    lassign [check march {-invert clock}] code output
    list $code [string match "*edge 0 is at 10.000 ns, the march pattern puts it at 5.000 ns" $output]
} {1 1}

test march-1.6 {outputs with swapped edges fail} {
    lassign [check march {-invert outputs}] code output
    list $code [string match "*no output settles in any scored read" $output]
} {1 1}

test march-1.7 {a truncated run fails} {
    lassign [check march {-stop 300}] code output
    list $code [string match "*truncated at time 3.0*" $output]
} {1 1}

test march-1.8 {a flipped bit in the last scored read is caught} {
    dict get [figures [check march {-flip {34 b 15}}]] bit_errors
} 1

# ----------------------------------------------------------------------------
# Slowest output
# ----------------------------------------------------------------------------

test march-2.1 {the slower of two late outputs wins, first one slower} {
    dict get [figures [check march {-rises {5 a 0 2.0 30 b 0 1.6}}]] tcq_max_ns
} 2.0500

test march-2.2 {the slower of two late outputs wins, second one slower} {
    dict get [figures [check march {-rises {5 a 0 1.6 30 b 0 2.3}}]] tcq_max_ns
} 2.3500

test march-2.3 {a late fall counts like a late rise} {
    dict get [figures [check march {-drops {17 a 0 2.6}}]] tcq_max_ns
} 2.6500

test march-2.4 {a late output in an unscored read gives no figure} {
    dict get [figures [check march {-rises {35 a 0 3.0}}]] tcq_max_ns
} 1.2500

# ----------------------------------------------------------------------------
# Standby and supply
# ----------------------------------------------------------------------------

test march-3.1 {-figure names the error count} {
    figures [check standby {} -figure retention_errors]
} {code 0 retention_errors 0 tcq_max_ns 1.2500 reads_scored 22 idd_read_na 43.750 idd_read_settled_na 43.750 idd_read_drift_pct 0.000 idd_write_na 52.250 idd_write_settled_na 52.250 idd_write_drift_pct 0.000 idd_reset_na 41.500 idd_reset_settled_na 41.500 idd_reset_drift_pct 0.000 idd_na 52.250 idd_settled_na 52.250}

test march-3.2 {a read and a write made with fen low are caught} {
    lassign [check standby {-ignore_fen 1} -figure retention_errors] code output
    list $code [lrange [split $output \n] 0 3]
} {0 {{march: edge 1 port A: expected AAAA, captured 0000} {march: edge 1 port B: expected FFFF, captured 5555} {march: edge 6 port B: expected 5555, captured FFFF} {retention_errors = 24}}}

test march-3.3 {SIGNOFF_VDD sets the thresholds} -setup {
    set ::env(SIGNOFF_VDD) 1.8
} -body {
    figures [check march {}]
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -result {code 0 bit_errors 0 tcq_max_ns 1.2500 reads_scored 68}

test march-3.4 {a supply well above the clock level finds no edge} -setup {
    set ::env(SIGNOFF_VDD) 4.0
} -body {
    lassign [check march {}] code output
    list $code [string match "*clk has 0 rising edges*" $output]
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -result {1 1}

test march-3.5 {a supply that is not a number fails} -setup {
    set ::env(SIGNOFF_VDD) 1.8V
} -body {
    check march {}
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -result {1 {march: SIGNOFF_VDD "1.8V" is not a supply voltage}}

test march-3.6 {a lower supply level moves every threshold} {
    figures [check march {-vdd 1.62}]
} {code 0 bit_errors 0 tcq_max_ns 1.2500 reads_scored 68}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

proc run {args} {
    set code [catch {
        exec [info nameofexecutable] [file join $::root meas march.tcl] {*}$args 2>@1
    } output]
    return [list $code [regsub {\nchild process exited abnormally$} $output ""]]
}

test march-4.1 {a missing file fails} {
    lassign [run march [file join $work absent.txt]] code output
    list $code [string match "*absent.txt: no such file" $output]
} {1 1}

test march-4.2 {a file without the outputs fails} {
    lassign [run march [file join $cases ramp.txt]] code output
    list $code [string match "*no column clk" $output]
} {1 1}

test march-4.3 {garbage in one row fails} {
    set path [synthetic::write march [file join $work garbage.txt]]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 40 [lreplace [lindex $lines 40] 7 7 abc]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    lassign [run march $path] code output
    list $code [string match "*line 41 is not a row of numbers" $output]
} {1 1}

test march-4.4 {an unknown pattern fails} {
    lassign [run nokit [file join $cases ramp.txt]] code output
    list $code [string match "*unknown pattern \"nokit\"*" $output]
} {1 1}

test march-4.5 {a run of another pattern fails} {
    set path [synthetic::write access [file join $work access.txt]]
    lassign [run march $path] code output
    list $code [string match "*truncated at time 6.1*" $output]
} {1 1}

test march-4.6 {missing arguments fail} {
    run march
} {1 {usage: tclsh meas/march.tcl PATTERN WAVEFILE ?-figure NAME?}}

test march-4.7 {a relative name is found in the run folder} -setup {
    set ::env(SIGNOFF_DIR) $work
    synthetic::write march [file join $work run.txt]
} -body {
    lindex [run march run.txt] 0
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result 0

# ----------------------------------------------------------------------------
# Patterns that score nothing
# ----------------------------------------------------------------------------

test march-5.1 {a pattern that scores no read fails} -setup {
    source [file join $root meas march.tcl]
    rename pattern::names pattern::storedNames
    proc pattern::names {} {
        return [concat [pattern::storedNames] quiet]
    }
    proc pattern::quiet {} {
        return [dict create cycles [list [pattern::cycle rst_n 0] [pattern::cycle score 0]]]
    }
    synthetic::write quiet [file join $work quiet.txt]
} -body {
    march::measure quiet [file join $work quiet.txt]
} -cleanup {
    rename pattern::names {}
    rename pattern::storedNames pattern::names
    rename pattern::quiet {}
} -returnCodes error -match glob -result {*the quiet pattern scores no read}

# ----------------------------------------------------------------------------
# Standby current
# ----------------------------------------------------------------------------
# The synthetic supply draws 100 uA while the clock runs, so a window that
# strays out of its idle gap is far off.

test march-6.1 {each entry's current is the mean over its own windows} {
    set result [figures [check standby {-idd {reset 20.0 read {640.0 100.0 80.0} write 7.5}}]]
    lmap name {idd_reset_na idd_reset_settled_na idd_read_na idd_read_settled_na
               idd_read_drift_pct idd_write_na idd_write_settled_na} {dict get $result $name}
} {20.000 20.000 640.000 80.000 25.000 7.500 7.500}

test march-6.1.1 {a current that falls over the last microsecond drifts by its share of the settled current} {
    dict get [figures [check standby {-idd {reset {20.0 50.0 40.0} read 640.0 write 7.5}}]] \
        idd_reset_drift_pct
} 25.000

test march-6.1.2 {a current that rises over the last microsecond drifts by a negative share} {
    set result [figures [check standby {-idd {reset {20.0 30.0 40.0} read 640.0 write 7.5}}]]
    list [dict get $result idd_reset_na] [dict get $result idd_reset_settled_na] \
         [dict get $result idd_reset_drift_pct]
} {20.000 40.000 -25.000}

test march-6.2 {the largest entry is idd_na, read largest} {
    dict get [figures [check standby {-idd {reset 20.0 read 640.0 write 7.5}}]] idd_na
} 640.000

test march-6.3 {the largest entry is idd_na, reset largest} {
    dict get [figures [check standby {-idd {reset 900.0 read 640.0 write 7.5}}]] idd_na
} 900.000

test march-6.4 {the largest entry is idd_na, write largest} {
    dict get [figures [check standby {-idd {reset 20.0 read 7.5 write 640.0}}]] idd_na
} 640.000

test march-6.4.1 {idd_na takes the stated time, idd_settled_na the end of the gap} {
    set result [figures [check standby {-idd {reset {20.0 30.0 90.0} read {640.0 80.0 60.0} write 7.5}}]]
    list [dict get $result idd_na] [dict get $result idd_settled_na]
} {640.000 90.000}

test march-6.4.2 {the largest settled entry wins, in the other order} {
    set result [figures [check standby {-idd {reset {900.0 30.0 10.0} read {40.0 80.0 60.0} write 7.5}}]]
    list [dict get $result idd_na] [dict get $result idd_settled_na]
} {900.000 60.000}

test march-6.5 {a supply that takes current in a window fails} {
    lassign [check standby {-idd {reset 20.0 read -640.0 write 7.5}}] code output
    list $code [string match "*the supply delivers no current in the at window of the read gap (-640 nA)" $output]
} {1 1}

test march-6.5.1 {a supply that takes current only at the end of a gap fails} {
    lassign [check standby {-idd {reset 20.0 read 640.0 write {7.5 7.5 -2.0}}}] code output
    list $code [string match "*no current in the settled window of the write gap (-2 nA)" $output]
} {1 1}

test march-6.6 {a standby run without the supply current fails} {
    set path [synthetic::write standby [file join $work nocurrent.txt]]
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set channel [open $path w]
    foreach line $lines {
        puts $channel [join [lrange [regexp -all -inline {\S+} $line] 0 end-1] " "]
    }
    close $channel
    lassign [run standby $path] code output
    list $code [string match "*no column i(vdd)" $output]
} {1 1}

test march-6.6.1 {a standby run cut in its last gap fails} {
    lassign [check standby {-stop 14000}] code output
    list $code [string match "*truncated at time 1.4*" $output]
} {1 1}

test march-6.7 {the march pattern prints no standby current} {
    dict exists [figures [check march {}]] idd_na
} 0

test march-6.8 {a mean takes the trapezoid between interpolated ends} -setup {
    source [file join $root meas march.tcl]
} -body {
    list [readout::mean {0 1 2 4} {0 10 10 30} 0.5 3.0] [readout::mean {0 1 2 4} {0 10 10 30} 2 4]
} -result {11.5 20.0}

test march-6.9 {a window outside the waveform fails} -body {
    readout::mean {0 1 2} {1 1 1} 1.5 2.5
} -returnCodes error -result {time 2.5 lies outside the waveform (0 to 2)}

test march-6.10 {an empty window fails} -body {
    readout::mean {0 1 2} {1 1 1} 1.5 1.5
} -returnCodes error -result {empty window from 1.5 to 1.5}

# ----------------------------------------------------------------------------
# Capture window
# ----------------------------------------------------------------------------
# The read of edge k must stay beyond 80 % or 20 % of the supply from
# 0.919 ns before edge k+1 to 0.211 ns after it. Outputs move on 0.1 ns
# ramps, so a ramp starting at t reaches the valid level at t + 0.08 ns.

test march-7.1 {a 1 at 78 % of the supply is an error, though above half} {
    lindex [check march {-level {5 a 0 0.78}}] 1
} {march: edge 5 port A: expected 5555, captured 5554, no valid level on bits 0001
bit_errors = 1
tcq_max_ns = 1.2641
reads_scored = 68}

test march-7.2 {a 0 at 22 % of the supply is an error, though below half} {
    dict get [figures [check march {-level {5 b 1 0.22}}]] bit_errors
} 1

test march-7.3 {levels at 82 % and 18 % of the supply pass} {
    dict get [figures [check march {-level {5 a 0 0.82 6 a 1 0.18}}]] bit_errors
} 0

test march-7.4 {an output that falls inside the hold time is an error} {
    lindex [check march {-drops {6 a 0 0.15}}] 1
} {march: edge 5 port A: expected 5555, captured 5554, no valid level on bits 0001
bit_errors = 1
tcq_max_ns = 1.2500
reads_scored = 68}

test march-7.5 {an output that falls after the hold time passes} {
    dict get [figures [check march {-drops {6 a 0 0.25}}]] bit_errors
} 0

test march-7.6 {an output that settles inside the setup time is an error} {
    figures [check march {-rises {5 a 0 9.1}}]
} {code 0 bit_errors 1 tcq_max_ns 9.1500 reads_scored 68}

test march-7.7 {an output that settles before the setup time passes} {
    figures [check march {-rises {5 a 0 8.9}}]
} {code 0 bit_errors 0 tcq_max_ns 8.9500 reads_scored 68}

test march-7.8 {an output that falls before the edge is an error} {
    dict get [figures [check march {-drops {6 a 0 -0.15}}]] bit_errors
} 1

test march-7.9 {a window takes the lowest and highest samples inside it} -setup {
    source [file join $root meas march.tcl]
} -body {
    list [readout::extremes {0 1 2 3 4} {1.0 0.2 1.5 1.0 1.0} 0.5 3.5] \
         [readout::extremes {0 1 2 3 4} {1.0 1.5 0.2 1.0 1.0} 0.5 3.5]
} -result {{0.2 1.5} {0.2 1.5}}

test march-7.10 {a window interpolates its ends} -body {
    readout::extremes {0 1 2} {0.0 1.0 0.0} 0.25 0.5
} -result {0.25 0.5}

test march-7.11 {a window beyond the waveform fails} -body {
    readout::extremes {0 1 2} {0.0 1.0 0.0} 1.5 2.5
} -returnCodes error -result {time 2.5 lies outside the waveform (0 to 2)}

cleanupTests
