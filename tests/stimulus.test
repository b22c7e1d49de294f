# ============================================================================
# stimulus.test : PWL sources and initial contents written for the benches
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench stimulus.tcl]
source [file join $root meas crossing.tcl]
source [file join $root meas wave.tcl]
set work [file join $root build tests stimulus]
file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------------
# Reading the include file back
# ----------------------------------------------------------------------------

# Sources as a dict of pin and points, levels as 0 and 1, times in ns. A
# time after the corner's input hold is read at the hold of inputHold.
set inputHold 0.13

proc sources {text} {
    set joined [regsub -all {\n\+ } $text " "]
    set result {}
    foreach line [split $joined \n] {
        if {![regexp {^V(\S+) s_(\S+) 0 PWL\((.*)\)$} $line -> name node body]} {
            continue
        }
        if {$name ne $node} {
            error "source V$name drives s_$node"
        }
        set points {}
        foreach {time level} [regexp -all -inline {\S+} $body] {
            if {[regexp {^\{(.*)n\+input_hold\}$} $time -> base]} {
                set time [expr {$base + $::inputHold}]
            } elseif {$time ne "0" && ![regexp {^(.*)n$} $time -> time]} {
                error "time $time has no ns unit"
            }
            switch -- $level {
                0       { set level 0 }
                "{vdd}" { set level 1 }
                default { error "level $level is neither 0 nor {vdd}" }
            }
            lappend points $time $level
        }
        dict set result $name $points
    }
    return $result
}

proc pin {text name} {
    return [dict get [sources $text] $name]
}

# A PWL source holds its last level after its last point.
proc levelAt {points time} {
    set times  [lmap {t v} $points {set t}]
    set values [lmap {t v} $points {set v}]
    if {$time >= [lindex $times end]} {
        return [expr {double([lindex $values end])}]
    }
    return [crossing::value $times $values $time]
}

proc edgesOf {points direction {from ""} {to ""}} {
    set times  [lmap {t v} $points {set t}]
    set values [lmap {t v} $points {set v}]
    return [lmap time [crossing::times $times $values 0.5 $direction $from $to] {
        format %.4f $time
    }]
}

proc params {text} {
    set result {}
    foreach {match names} [regexp -all -inline -line {^\.param (.*)$} $text] {
        foreach assignment $names {
            lassign [split $assignment =] key value
            dict set result $key $value
        }
    }
    return $result
}

set march   [stimulus::text march]
set standby [stimulus::text standby]
set access  [stimulus::text access]

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

test stimulus-1.1 {one source for every input pin} {
    set pins {clk rst_n fen}
    foreach {field width} {ra 4 rb 4 wa 4 wd 16} {
        for {set bit 0} {$bit < $width} {incr bit} {
            lappend pins $field$bit
        }
    }
    lappend pins we
    expr {[lsort [dict keys [sources $march]]] eq [lsort $pins]}
} 1

test stimulus-1.2 {every change is a 0.1 ns ramp} {
    set bad {}
    dict for {name points} [sources $march] {
        set previous ""
        foreach {time level} $points {
            if {$previous ne "" && $level != [lindex $previous 1]
                    && abs($time - [lindex $previous 0] - 0.1) > 1e-9} {
                lappend bad $name $time
            }
            set previous [list $time $level]
        }
    }
    set bad
} {}

test stimulus-1.2.1 {a mark repeats the level of its flat stretch} {
    stimulus::marked clk {0 0 4.95 0 5.05 1 9.95 1 10.05 0} {2.0 7.5 12.0}
} {0 0 2.0 0 4.95 0 5.05 1 7.5 1 9.95 1 10.05 0 12.0 0}

test stimulus-1.2.2 {a mark on a point of its own is written once} {
    stimulus::marked clk {0 0 4.95 0 5.05 1} {4.95 6.0}
} {0 0 4.95 0 5.05 1 6.0 1}

test stimulus-1.2.3 {a mark within an edge fails} -body {
    stimulus::marked clk {0 0 4.95 0 5.05 1} {5.0}
} -returnCodes error -result {pin clk: mark at 5.000 ns falls within an edge}

test stimulus-1.2.4 {the standby clock holds its level at the step marks and nowhere else} {
    set points [pin $standby clk]
    set flat {}
    set levels [lmap {time level} $points {set level}]
    set times  [lmap {time level} $points {set time}]
    for {set i 1} {$i < [llength $levels] - 1} {incr i} {
        if {[lindex $levels $i-1] == [lindex $levels $i] && [lindex $levels $i] == [lindex $levels $i+1]} {
            lappend flat [lindex $times $i]
        }
    }
    list [lrange $flat 0 3] [llength $flat] [llength [edgesOf $points rise]]
} {{15 20 28 39} 54 14}

test stimulus-1.3 {levels are written as {vdd} and 0, times in ns} {
    regexp {\nVclk s_clk 0 PWL\(0 0 4\.95n 0 5\.05n \{vdd\} 9\.95n \{vdd\} 10\.05n 0 } $march
} 1

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

test stimulus-2.1 {clock rises at 5 ns and every 10 ns after} {
    set rises [edgesOf [pin $march clk] rise]
    list [llength $rises] [lrange $rises 0 2] [lindex $rises end]
} {36 {5.0000 15.0000 25.0000} 355.0000}

test stimulus-2.2 {clock falls 5 ns after each rise} {
    lrange [edgesOf [pin $march clk] fall] 0 1
} {10.0000 20.0000}

test stimulus-2.3 {a gap holds the clock low before its edge} {
    list [edgesOf [pin $standby clk] either 6 10016] [expr {double([levelAt [pin $standby clk] 5000])}]
} {{10.0000 10015.0000} 0.0}

# ----------------------------------------------------------------------------
# Synchronous inputs
# ----------------------------------------------------------------------------
# In the march, cycle 3 reads word 2 and cycle 4 word 3 on port A.

test stimulus-3.1 {limits mode holds the value from tsu before to th after the edge} {
    list [edgesOf [pin $march ra1] rise 30 45] [edgesOf [pin $march ra1] fall 30 45]
} {{33.6500 43.6500} 35.1300}

test stimulus-3.2 {tsu and th move the window} {
    set text [stimulus::text march -tsu 2.0 -th 0.5]
    list [edgesOf [pin $text ra1] rise 30 45] [edgesOf [pin $text ra1] fall 30 45]
} {{33.0000 43.0000} 35.5000}

# Every synchronous pin of a pattern, against its cycles
proc windows {name mode tsu th} {
    set text    [stimulus::text $name -mode $mode -tsu $tsu -th $th]
    set pattern [pattern::get $name]
    set cycles  [dict get $pattern cycles]
    set edges   [pattern::edges $pattern]
    set bad     0
    foreach {field width} {ra 4 rb 4 wa 4 wd 16 we 1} {
        for {set bit 0} {$bit < $width} {incr bit} {
            set points [pin $text [expr {$width > 1 ? "$field$bit" : $field}]]
            set values [lmap cycle $cycles {expr {([dict get $cycle $field] >> $bit) & 1}}]
            foreach edge $edges value $values next [lrange $values 1 end] {
                if {$next eq ""} {
                    set next $value
                }
                set inside [expr {[levelAt $points [expr {$edge - $tsu + 0.06}]] == $value
                                  && [levelAt $points [expr {$edge + $th - 0.06}]] == $value}]
                if {$mode eq "limits"} {
                    set before [expr {[levelAt $points [expr {$edge - $tsu - 0.06}]] != $value}]
                    set after  [expr {[levelAt $points [expr {$edge + $th + 0.06}]] != $next}]
                } else {
                    set before 1
                    set after  [expr {[levelAt $points [expr {$edge + 5.0}]] == $value}]
                }
                if {!($inside && $before && $after)} {
                    incr bad
                }
            }
        }
    }
    return $bad
}

test stimulus-3.3 {limits mode: value in the window, complement of the next one outside} {
    windows march limits 1.0 0.3
} 0

test stimulus-3.4 {limits mode with other setup and hold times} {
    windows march limits 2.5 1.2
} 0

test stimulus-3.5 {plain mode: value from tsu before the edge to the next change} {
    windows power plain 1.0 0.3
} 0

test stimulus-3.6 {plain mode changes only at the setup time} {
    set changes [lsort -unique [lmap time [edgesOf [pin [stimulus::text power] wd1] either] {
        expr {round(($time - 5.0 + [pins::setup]) * 1000) % 10000}
    }]]
} 0

test stimulus-3.7 {access is plain unless told} {
    list [llength [edgesOf [pin $access ra0] either]] \
         [llength [edgesOf [pin [stimulus::text access -mode limits] ra0] either]]
} {4 8}

# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

test stimulus-4.1 {fen falls after the entry edges and before the reset edge, and rises after the standby edge and before each wake} {
    list [levelAt [pin $standby fen] 0] [edgesOf [pin $standby fen] fall] \
         [edgesOf [pin $standby fen] rise]
} {1.0 {6.0000 10026.0000 20043.6500} {10017.0000 20015.0000 30035.0000}}

test stimulus-4.2 {fen ignores tsu where fen_at is given} {
    edgesOf [pin [stimulus::text standby -tsu 2.0] fen] either
} {6.0000 10017.0000 10026.0000 20015.0000 20043.0000 30035.0000}

test stimulus-4.3 {rst_n rises in the low phase before edge 1} {
    list [levelAt [pin $march rst_n] 0] [edgesOf [pin $march rst_n] either]
} {0.0 10.0000}

# ----------------------------------------------------------------------------
# Parameters and initial contents
# ----------------------------------------------------------------------------

proc holdAt {text supply} {
    regexp -line {^\.param input_hold = \{(.*)\}$} $text -> expression
    set vdd $supply
    expr [string map {n "" vdd $vdd} $expression]
}

test stimulus-5.0.1 {the input hold follows the corner's supply} {
    list [holdAt $march 1.62] [holdAt $march 1.8] [holdAt $march 1.98]
} {0.31 0.21 0.13}

test stimulus-5.0.2 {corners of one supply with two holds are refused} -setup {
    set saved $pins::hold_ns
    dict set pins::hold_ns sf 0.25
} -body {
    stimulus::holdParam
} -cleanup {
    set pins::hold_ns $saved
} -returnCodes error -result {corners at 1.62 V have different input holds}

test stimulus-5.1 {stop times} {
    list [dict get [params $march] tstop] [dict get [params $standby] tstop]
} {361n 30141n}

test stimulus-5.2 {rst_n starts low, falls before the reset entry edge and stays low through its gap} {
    list [levelAt [pin $standby rst_n] 0] [levelAt [pin $standby rst_n] 25000] \
         [edgesOf [pin $standby rst_n] either]
} {0.0 0.0 {3.0000 20040.0000 30050.0000}}

test stimulus-5.3 {every cell gets both nodes, preloaded or at power-up} {
    list [regexp -all -line {^\.ic v\(\S+_q\)=\S+ v\(\S+_qb\)=\S+$} $access] \
         [regexp -all -line {^\.ic v\(\S+_q\)=\S+ v\(\S+_qb\)=\S+$} $march]
} {256 256}

test stimulus-5.3.1 {power-up cells hold the parity of word and bit} {
    set power [stimulus::text power]
    list [regexp -line {^\.ic v\(xdut\.xarray\.xcol0\.xs0\.xc0_q\)=0 v\(xdut\.xarray\.xcol0\.xs0\.xc0_qb\)=\{vdd\}$} $power] \
         [regexp -line {^\.ic v\(xdut\.xarray\.xcol1\.xs0\.xc0_q\)=\{vdd\} } $power] \
         [regexp -line {^\.ic v\(xdut\.xarray\.xcol0\.xs0\.xc1_q\)=\{vdd\} } $power] \
         [regexp -line {^\.ic v\(xdut\.xarray\.xcol3\.xs1\.xc6_q\)=\{vdd\} } $power] \
         [regexp -line {^\.ic v\(xdut\.xarray\.xcol6\.xs1\.xc6_q\)=0 } $power]
} {1 1 1 1 1}

test stimulus-5.3.2 {standby starts from the cells, with both nodes of every cell} {
    list [regexp -all -line {^\.ic v\(\S+_q\)=\S+ v\(\S+_qb\)=\S+$} $standby] \
         [regexp -all -line {^\.ic v\(\S+_q\)=\S+$} $standby]
} {256 0}

test stimulus-5.3.3 {the march starts with 5555 in every word} {
    list [regexp -all -line {^\.ic v\(xdut\.xarray\.xcol(?:0|2|4|6|8|10|12|14)\.\S+_q\)=\{vdd\} \S+_qb\)=0$} $march] \
         [regexp -all -line {^\.ic v\(xdut\.xarray\.xcol(?:1|3|5|7|9|11|13|15)\.\S+_q\)=0 \S+_qb\)=\{vdd\}$} $march]
} {128 128}

test stimulus-5.4 {cell names and levels follow word and bit} {
    list [regexp -line {^\.ic v\(xdut\.xarray\.xcol3\.xs1\.xc7_q\)=\{vdd\} v\(xdut\.xarray\.xcol3\.xs1\.xc7_qb\)=0$} $access] \
         [regexp -line {^\.ic v\(xdut\.xarray\.xcol0\.xs0\.xc0_q\)=0 v\(xdut\.xarray\.xcol0\.xs0\.xc0_qb\)=\{vdd\}$} $access] \
         [regexp -line {^\.ic v\(xdut\.xarray\.xcol1\.xs0\.xc2_q\)=\{vdd\} } $access] \
         [regexp -line {^\.ic v\(xdut\.xarray\.xcol1\.xs1\.xc1_q\)=0 } $access]
} {1 1 1 1}

# ----------------------------------------------------------------------------
# One-column level and the wake read
# ----------------------------------------------------------------------------

set wake [stimulus::text wake]

test stimulus-5.5 {the one-column level gets q of column 15 and of words 14 and 15 elsewhere} {
    list [regexp -all -line {^\.ic v\(xdut\.xcol15\.xs[01]\.xc[0-7]_q\)=\S+$} $wake] \
         [regexp -all -line {^\.ic v\(xdut\.xload([0-9]|1[0-4])\.xc1[45]\.q\)=\S+$} $wake] \
         [regexp -all -line {^\.ic } $wake] [regexp {xarray|qb\)} $wake]
} {16 30 46 0}

test stimulus-5.6 {column cells hold their bit of the preload} {
    list [regexp -line {^\.ic v\(xdut\.xcol15\.xs1\.xc7_q\)=\{vdd\}$} $wake] \
         [regexp -line {^\.ic v\(xdut\.xcol15\.xs0\.xc0_q\)=0$} $wake] \
         [regexp -line {^\.ic v\(xdut\.xload0\.xc14\.q\)=0$} $wake] \
         [regexp -line {^\.ic v\(xdut\.xload1\.xc14\.q\)=\{vdd\}$} $wake] \
         [regexp -line {^\.ic v\(xdut\.xload0\.xc15\.q\)=\{vdd\}$} $wake]
} {1 1 1 1 1}

# Instances of a subcircuit of a SPICE file, by name
proc instances {path subckt} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set names {}
    set inside 0
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        if {[regexp -nocase "^\\.subckt $subckt " $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^(x\S+)\s.*\s(\S+)\s*$} $line -> name cell]} {
            dict set names [string tolower $name] $cell
        }
    }
    return $names
}

test stimulus-5.7 {every column cell of the stimulus is an instance of the one-column level} {
    set level [instances [file join $root spice diereg_onecol.spice] diereg_onecol]
    set load  [instances [file join $root spice diereg_onecol.spice] diereg_colload]
    set column [instances [file join $root spice diereg_column.spice] diereg_column]
    set slice [instances [file join $root spice diereg_slice.spice] diereg_slice]
    set missing {}
    foreach {match path} [regexp -all -inline -line {^\.ic v\((\S+)\.q\)} $wake] {
        set parts [lrange [split $path .] 1 end]
        set top [lindex $parts 0]
        if {![dict exists $level $top]} {
            lappend missing $path
            continue
        }
        switch -- [dict get $level $top] {
            diereg_column {
                lassign [lrange $parts 1 end] half cell
                set ok [expr {[dict exists $column $half]
                              && [dict get $column $half] eq "diereg_slice"
                              && [dict exists $slice $cell]
                              && [dict get $slice $cell] eq "diereg_cell"}]
            }
            diereg_colload {
                set cell [lindex $parts 1]
                set ok [expr {[dict exists $load $cell] && [dict get $load $cell] eq "diereg_cell"}]
            }
            default {
                set ok 0
            }
        }
        if {!$ok} {
            lappend missing $path
        }
    }
    set missing
} {}

test stimulus-5.8 {the wake deck gets the clock's fall and the words that the edge reads} {
    list [regexp -all -line {^let tfall = 1e-08$} $wake] \
         [regexp -all -line {^let read_a = 65535$} $wake] \
         [regexp -all -line {^let read_b = 43690$} $wake] \
         [regexp -all -line {^let (tfall|read_a|read_b) } $march] \
         [regexp -all -line {^let (tedge|tramp) } $wake]
} {1 1 1 0 0}

test stimulus-5.9 {wake starts in reset with fen low, rst_n rises at 1 ns and fen one setup before the edge} {
    list [levelAt [pin $wake rst_n] 0] [edgesOf [pin $wake rst_n] either] \
         [levelAt [pin $wake fen] 0] [edgesOf [pin $wake fen] either] \
         [edgesOf [pin $wake clk] rise]
} {0.0 1.0000 0.0 3.6500 {5.0000 15.0000}}

test stimulus-5.10 {a slice cell is named by the slice's net, a load cell by its own node} {
    list [stimulus::node xdut.xarray.xcol2.xs1.xc5 qb] \
         [stimulus::node xdut.xcol15.xs0.xc0 q] \
         [stimulus::node xdut.xload3.xc14 q]
} {xdut.xarray.xcol2.xs1.xc5_qb xdut.xcol15.xs0.xc0_q xdut.xload3.xc14.q}

test stimulus-5.11 {an unknown layout fails} -body {
    stimulus::cell slice 0 0
} -returnCodes error -result {unknown layout "slice"}

# ----------------------------------------------------------------------------
# Bad requests
# ----------------------------------------------------------------------------

test stimulus-6.1 {an unknown pattern fails} -body {
    stimulus::text nokit
} -returnCodes error -match glob -result {unknown pattern "nokit"*}

test stimulus-6.2 {an unknown mode fails} -body {
    stimulus::text march -mode fast
} -returnCodes error -result {mode "fast" is neither limits nor plain}

test stimulus-6.3 {a setup time that is not a number fails} -body {
    stimulus::text march -tsu 1ns
} -returnCodes error -result {-tsu "1ns" is not a number of ns}

test stimulus-6.4 {windows that leave no room between them fail} -body {
    stimulus::text march -tsu 5.0 -th 5.0
} -returnCodes error -match glob -result {pin ra0 changes again at*}

test stimulus-6.5 {an unknown option fails} -body {
    stimulus::text march -setup 1.0
} -returnCodes error -result {unknown option "-setup"}

test stimulus-6.6 {the command line fails without an output file} -body {
    exec [info nameofexecutable] [file join $root bench stimulus.tcl] march 2>@1
} -returnCodes error -match glob -result {usage:*}

# ----------------------------------------------------------------------------
# Command line and simulator
# ----------------------------------------------------------------------------

test stimulus-7.1 {the command line writes the include file} {
    set path [file join $work out power.spice]
    exec [info nameofexecutable] [file join $root bench stimulus.tcl] power $path -th 0.5
    set channel [open $path]
    set text [read $channel]
    close $channel
    expr {$text eq [stimulus::text power -th 0.5]}
} 1

test stimulus-7.2 {ngspice runs the include file with the clock edges in place} -body {
    set directory [file join $work ngspice]
    file mkdir $directory
    set channel [open [file join $directory power.spice] w]
    # The cell contents name nodes of the macro, which this deck lacks
    puts -nonewline $channel [regsub -all -line {^\.ic .*$} [stimulus::text power] ""]
    close $channel
    set channel [open [file join $directory deck.sp] w]
    puts $channel "stimulus check\n.param vdd=1.8\n.include power.spice"
    puts $channel ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames"
    puts $channel "tran 10p 71n\nwrdata out.txt s_clk s_wd0\n.endc\n.end"
    close $channel
    exec sh -c "cd $directory && ngspice -b deck.sp > deck.log 2>&1"
    set wave  [wave::load [file join $directory out.txt] -stop 71e-9]
    set times [lmap time [wave::column $wave time] {expr {$time * 1e9}}]
    list [lmap time [crossing::times $times [wave::column $wave s_clk] 0.9 rise] {format %.3f $time}] \
         [format %.3f [tcl::mathfunc::max {*}[wave::column $wave s_clk]]]
} -result {{5.000 15.000 25.000 35.000 45.000 55.000 65.000} 1.800}

cleanupTests
