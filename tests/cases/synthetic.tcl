# ============================================================================
# synthetic.tcl : generator of the large synthetic waveforms of the tests
# ============================================================================

namespace eval synthetic {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable ramp 0.1
}

source [file join $synthetic::root meas pattern.tcl]

# ----------------------------------------------------------------------------
# Device
# ----------------------------------------------------------------------------
# A cycle model of the register file, written apart from the checker's own.
# Words never written hold a power-up value, so a checker that scores them
# finds errors.

proc synthetic::reads {pattern obeyFen} {
    set words {}
    for {set word 0} {$word < 16} {incr word} {
        lappend words [expr {(0x3C5A * ($word + 3)) & 0xFFFF}]
    }
    if {[dict get $pattern init] ne ""} {
        set words [dict get $pattern init]
    }

    set a 0
    set b 0
    set result {}
    foreach cycle [dict get $pattern cycles] fen [pattern::fenLevels $pattern] {
        if {!$obeyFen} {
            set fen 1
        }
        set active [expr {[dict get $cycle rst_n] && $fen}]
        if {![dict get $cycle rst_n]} {
            set a 0
            set b 0
        } elseif {$fen} {
            set a [lindex $words [dict get $cycle ra]]
            set b [lindex $words [dict get $cycle rb]]
        }
        lappend result $a $b $active
        if {$active && [dict get $cycle we]} {
            lset words [dict get $cycle wa] [dict get $cycle wd]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------
# A signal is its initial level and a list of ramp start times and levels.

proc synthetic::points {initial changes} {
    variable ramp
    set points [list 0.0 $initial]
    set level $initial
    foreach {start value} [lsort -real -stride 2 -index 0 $changes] {
        if {$value != $level} {
            lappend points $start $level [expr {$start + $ramp}] $value
            set level $value
        }
    }
    return $points
}

proc synthetic::sample {points grid} {
    set values {}
    set i 0
    set count [expr {[llength $points] / 2}]
    foreach time $grid {
        while {$i < $count - 1 && [lindex $points [expr {2 * $i + 2}]] <= $time} {
            incr i
        }
        set time0  [lindex $points [expr {2 * $i}]]
        set level0 [lindex $points [expr {2 * $i + 1}]]
        if {$i == $count - 1 || $time <= $time0} {
            lappend values $level0
            continue
        }
        set time1  [lindex $points [expr {2 * $i + 2}]]
        set level1 [lindex $points [expr {2 * $i + 3}]]
        lappend values [expr {$level0 + ($level1 - $level0) * ($time - $time0) / ($time1 - $time0)}]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------
# Options, times in ns from the edge:
#   -vdd V, -rise NS, -drop NS                levels and default timing
#   -rises {k port bit NS ...}                later or earlier rise of one output
#   -drops {k port bit NS ...}                later or earlier fall of one output
#   -flip {k port bit}                        read of edge k settles at the wrong level
#   -level {k port bit SHARE ...}             read of edge k settles at SHARE of vdd
#   -missing k                                no clock pulse at edge k
#   -invert clock|outputs                     swap rising and falling edges
#   -ignore_fen 1                             reads and writes ignore fen
#   -idd {name NA ...}                        supply current in each idle gap, one level
#                                             or three (at, earlier, settled window)
#   -stop NS                                  end of the file

proc synthetic::write {name path args} {
    variable ramp
    array set option {
        -vdd 1.8 -rise 1.2 -drop 0.4 -rises {} -drops {}
        -flip {} -level {} -missing {} -invert {} -ignore_fen 0 -stop {}
        -idd {reset 41.5 read 43.75 write 52.25}
    }
    foreach {key value} $args {
        if {![info exists option($key)]} {
            error "unknown option $key"
        }
        set option($key) $value
    }
    foreach {k port bit delay} $option(-rises) {
        set rise($k,$port,$bit) $delay
    }
    foreach {k port bit delay} $option(-drops) {
        set drop($k,$port,$bit) $delay
    }
    foreach {k port bit value} $option(-level) {
        set share($k,$port,$bit) $value
    }

    set pattern [pattern::get $name]
    set edges   [pattern::edges $pattern]
    set stop    [expr {$option(-stop) eq "" ? [pattern::stop $pattern] : $option(-stop)}]
    set reads   [reads $pattern [expr {!$option(-ignore_fen)}]]
    set half    [expr {$ramp / 2}]

    # Clock
    set changes {}
    set k 0
    foreach edge $edges {
        if {$k != $option(-missing)} {
            lappend changes [expr {$edge - $half}] 1 [expr {$edge + 5.0 - $half}] 0
        }
        incr k
    }
    set signal(clk) [points 0 $changes]

    # Outputs
    foreach port {a b} {
        for {set bit 0} {$bit < 16} {incr bit} {
            set output {}
            set k 0
            foreach edge $edges {a b active} $reads {
                set word  [expr {$port eq "a" ? $a : $b}]
                set value [expr {($word >> $bit) & 1}]
                if {$option(-flip) eq [list $k $port $bit]} {
                    set value [expr {!$value}]
                }
                if {[info exists share($k,$port,$bit)]} {
                    set value $share($k,$port,$bit)
                }
                set delay $option(-rise)
                if {[info exists rise($k,$port,$bit)]} {
                    set delay $rise($k,$port,$bit)
                }
                if {$active} {
                    set fall $option(-drop)
                    if {[info exists drop($k,$port,$bit)]} {
                        set fall $drop($k,$port,$bit)
                    }
                    lappend output [expr {$edge + $fall}] 0
                    if {$value != 0} {
                        lappend output [expr {$edge + $delay}] $value
                    }
                } else {
                    lappend output [expr {$edge + $delay}] $value
                }
                incr k
            }
            set signal(q$port$bit) [points 0 $output]
        }
    }

    # Swapped edges
    set names [list clk]
    foreach prefix {qa qb} {
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend names $prefix$bit
        }
    }
    foreach name $names {
        set inverted [expr {($name eq "clk" && $option(-invert) eq "clock")
                            || ($name ne "clk" && $option(-invert) eq "outputs")}]
        set scaled {}
        foreach {time level} $signal($name) {
            if {$inverted} {
                set level [expr {1 - $level}]
            }
            lappend scaled $time [expr {$level * $option(-vdd)}]
        }
        set signal($name) $scaled
    }

    # Supply current, 100 uA while the clock runs. Each idle gap draws its
    # first level from 20 ns after the edge before it, and leaves its last
    # level 25 ns before its own edge. A gap given three levels steps from
    # one to the next half way between the pattern's windows.
    set idle [dict get $pattern idle]
    if {$idle ne ""} {
        set windows [pattern::idle $pattern]
        set changes {}
        foreach {name k} $idle {
            set levels [dict get $option(-idd) $name]
            if {[llength $levels] == 1} {
                set levels [lrepeat 3 $levels]
            }
            set at      [dict get $windows $name at]
            set earlier [dict get $windows $name earlier]
            set settled [dict get $windows $name settled]
            lappend changes [expr {[lindex $edges [expr {$k - 1}]] + 20.0}] [lindex $levels 0] \
                            [expr {([lindex $at 1] + [lindex $earlier 0]) / 2}] [lindex $levels 1] \
                            [expr {([lindex $earlier 1] + [lindex $settled 0]) / 2}] [lindex $levels 2] \
                            [expr {[lindex $edges $k] - 25.0}] 100e3
        }
        set current {}
        foreach {time level} [points 100e3 $changes] {
            lappend current $time [expr {-1e-9 * $level}]
        }
        set signal(i(vdd)) $current
        lappend names i(vdd)
    }

    # Common grid of every breakpoint, rounded so that no two rows coincide
    set grid [list 0.0 [format %.6f $stop]]
    foreach name $names {
        foreach {time level} $signal($name) {
            if {$time < $stop} {
                lappend grid [format %.6f $time]
            }
        }
    }
    set grid [lsort -real -unique $grid]

    set columns {}
    foreach name $names {
        lappend columns [sample $signal($name) $grid]
    }
    set channel [open $path w]
    puts $channel "time [join [lmap name $names {
        expr {[string match i(*) $name] ? $name : "v($name)"}
    }]]"
    set i 0
    foreach time $grid {
        set row [list [format %.9e [expr {$time * 1e-9}]]]
        foreach column $columns {
            lappend row [format %.6g [lindex $column $i]]
        }
        puts $channel [join $row " "]
        incr i
    }
    close $channel
    return $path
}
