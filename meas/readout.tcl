# ============================================================================
# readout.tcl : clock edges, captured words and output timing
# ============================================================================

namespace eval readout {
    variable here       [file dirname [file normalize [info script]]]
    variable alignment  2.0
    variable holdLevel  0.9
    variable validLevel 0.8
    variable setup      0.919
    variable hold       0.211
}

source [file join $readout::here wave.tcl]
source [file join $readout::here crossing.tcl]
source [file join $readout::here pattern.tcl]
source [file join $readout::here memory.tcl]

# ----------------------------------------------------------------------------
# Loading a run
# ----------------------------------------------------------------------------

proc readout::columns {} {
    set names clk
    foreach prefix {qa qb} {
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend names $prefix$bit
        }
    }
    return $names
}

# A post script starts in the project's root, so a relative name that is
# not found there is looked up in the run's own folder.
proc readout::locate {path} {
    if {[file exists $path] || [file pathtype $path] ne "relative"
            || ![info exists ::env(SIGNOFF_DIR)]} {
        return $path
    }
    set candidate [file join $::env(SIGNOFF_DIR) $path]
    if {[file exists $candidate]} {
        return $candidate
    }
    return $path
}

proc readout::supply {clock} {
    if {[info exists ::env(SIGNOFF_VDD)]} {
        set vdd $::env(SIGNOFF_VDD)
        if {![string is double -strict $vdd] || $vdd <= 0} {
            error "SIGNOFF_VDD \"$vdd\" is not a supply voltage"
        }
        return [expr {double($vdd)}]
    }
    set vdd [tcl::mathfunc::max {*}$clock]
    if {$vdd <= 0} {
        error "clk never rises above 0 V"
    }
    return [expr {double($vdd)}]
}

proc readout::load {name path} {
    variable alignment

    set pattern [pattern::get $name]
    set path    [locate $path]
    set stop    [pattern::stop $pattern]
    set names   [columns]
    if {[dict get $pattern idle] ne ""} {
        lappend names i(vdd)
    }
    set wave    [wave::load $path -stop [expr {$stop * 1e-9}] -columns $names]
    set times   [lmap time [wave::column $wave time] {expr {$time * 1e9}}]
    set clock   [wave::column $wave clk]
    set vdd     [supply $clock]

    # The bench's clock buffer delays every edge by a fraction of a ns, so
    # an edge 2 ns away from the pattern belongs to another run.
    set edges   [crossing::times $times $clock [expr {$vdd / 2}] rise]
    set nominal [pattern::edges $pattern]
    if {[llength $edges] != [llength $nominal]} {
        error "$path: clk has [llength $edges] rising edges, the $name pattern [llength $nominal]"
    }
    set k 0
    foreach edge $edges expected $nominal {
        if {abs($edge - $expected) > $alignment} {
            error [format "%s: edge %d is at %.3f ns, the %s pattern puts it at %.3f ns" \
                       $path $k $edge $name $expected]
        }
        incr k
    }

    return [dict create name $name pattern $pattern path $path wave $wave \
                times $times vdd $vdd edges $edges expect [memory::expect $pattern]]
}

proc readout::signal {run name} {
    return [wave::column [dict get $run wave] $name]
}

proc readout::edge {run k} {
    return [lindex [dict get $run edges] $k]
}

# ----------------------------------------------------------------------------
# Captured words
# ----------------------------------------------------------------------------
# The read of edge k is scored at edge k+1 over the capture window of a kit
# dfxtp_1, from its setup time before that edge to its hold time after it.
# Both are the largest in the Liberty files tt_025C_1v80, ss_100C_1v60,
# ss_n40C_1v60, ff_n40C_1v95 and ff_100C_1v95 of sky130_fd_sc_hd (pin D,
# setup_rising and hold_rising), interpolated for clock transitions up to
# 0.224 ns and data transitions up to 0.294 ns rising and 0.210 ns falling,
# the slowest of the access bench at ss. Both come from ss_n40C_1v60, for
# falling data.
#
# Every output must stay beyond the valid level (80 % of the supply for a
# 1, 20 % for a 0) over the whole window. Those are the kit's slew
# thresholds, so the output has ended its edge by the Liberty's own
# measure. A flip-flop resolves any level either side of its switching
# point near half supply, so it can capture a marginal or moving output
# correctly by chance.

proc readout::window {run k} {
    variable setup
    variable hold
    set edge [edge $run [expr {$k + 1}]]
    return [list [expr {$edge - $setup}] [expr {$edge + $hold}]]
}

# Lowest and highest value of a sampled waveform from one time to another,
# with the values at both ends interpolated
proc readout::extremes {times values from to} {
    set low  [crossing::value $times $values $from]
    set high $low
    set last [crossing::value $times $values $to]
    foreach value [list $last {*}[lrange $values \
            [expr {[crossing::index $times $from] + 1}] [crossing::index $times $to]]] {
        if {$value < $low} {
            set low $value
        }
        if {$value > $high} {
            set high $value
        }
    }
    return [list $low $high]
}

# Word captured from the read of edge k, and the mask of the bits that sat
# at no valid level somewhere in the window. Those bits read 0 in the word.
proc readout::captured {run k port} {
    variable validLevel
    lassign [window $run $k] from to
    set vdd   [dict get $run vdd]
    set high  [expr {$validLevel * $vdd}]
    set low   [expr {(1.0 - $validLevel) * $vdd}]
    set times [dict get $run times]
    set word  0
    set unresolved 0
    for {set bit 0} {$bit < 16} {incr bit} {
        lassign [extremes $times [signal $run q$port$bit] $from $to] lowest highest
        if {$lowest >= $high} {
            set word [expr {$word | (1 << $bit)}]
        } elseif {$highest > $low} {
            set unresolved [expr {$unresolved | (1 << $bit)}]
        }
    }
    return [list $word $unresolved]
}

proc readout::bitCount {word} {
    set count 0
    while {$word} {
        incr count [expr {$word & 1}]
        set word [expr {$word >> 1}]
    }
    return $count
}

# ----------------------------------------------------------------------------
# Output timing
# ----------------------------------------------------------------------------

# Delay from edge k to the last half-supply crossing of an output before
# edge k+1, where that crossing leaves it at the expected level. Empty if
# the output does not cross, or ends at the other level.
proc readout::settle {run k port bit level} {
    set start  [edge $run $k]
    set end    [edge $run [expr {$k + 1}]]
    set events [crossing::events [dict get $run times] [signal $run q$port$bit] \
                    [expr {[dict get $run vdd] / 2}] $start $end]
    if {$events eq ""} {
        return ""
    }
    lassign [lrange $events end-1 end] time direction
    if {$direction ne [expr {$level ? "rise" : "fall"}]} {
        return ""
    }
    return [expr {$time - $start}]
}

# Delay from edge k to the first fall below the hold level of an output that
# held 1 from the read of edge k-1. The search starts where that output last
# rose past the hold level, so a fall before edge k gives a negative delay.
# Empty if it does not move before edge k+1.
proc readout::release {run k port bit} {
    variable holdLevel
    set times  [dict get $run times]
    set output [signal $run q$port$bit]
    set level  [expr {$holdLevel * [dict get $run vdd]}]
    set before [edge $run [expr {$k - 1}]]
    set edge   [edge $run $k]
    set after  [edge $run [expr {$k + 1}]]

    set rises [crossing::times $times $output $level rise $before $edge]
    if {$rises ne ""} {
        set start [lindex $rises end]
    } elseif {[crossing::value $times $output $before] >= $level} {
        set start $before
    } else {
        error "q$port$bit never reaches [format %.3f $level] V after edge [expr {$k - 1}]"
    }

    set falls [crossing::times $times $output $level fall $start $after]
    if {$falls eq ""} {
        return ""
    }
    return [expr {[lindex $falls 0] - $edge}]
}

# ----------------------------------------------------------------------------
# Scored reads
# ----------------------------------------------------------------------------

# Every scored read of a run in edge order, each a dict of its edge k, its
# port, the expected and captured words, the mask of unresolved bits and
# the settling delay of each bit (empty where the output does not settle at
# the expected level)
proc readout::reads {run} {
    set reads {}
    set k 0
    foreach expect [dict get $run expect] {
        foreach port {a b} {
            if {![dict get $expect scored_$port]} {
                continue
            }
            set expected [dict get $expect $port]
            lassign [captured $run $k $port] word unresolved
            set delays {}
            for {set bit 0} {$bit < 16} {incr bit} {
                lappend delays [settle $run $k $port $bit [expr {($expected >> $bit) & 1}]]
            }
            lappend reads [dict create edge $k port $port expected $expected \
                               captured $word unresolved $unresolved delays $delays]
        }
        incr k
    }
    return $reads
}

# Largest settling delay over a list of reads, empty if no output settles
proc readout::slowest {reads} {
    set slowest ""
    foreach read $reads {
        foreach delay [dict get $read delays] {
            if {$delay ne "" && ($slowest eq "" || $delay > $slowest)} {
                set slowest $delay
            }
        }
    }
    return $slowest
}

# ----------------------------------------------------------------------------
# Standby current
# ----------------------------------------------------------------------------

# Mean of a sampled waveform from one time to another, by the trapezoid
# rule with the values at both ends interpolated.
proc readout::mean {times values from to} {
    if {$to <= $from} {
        error "empty window from $from to $to"
    }
    set points [list $from [crossing::value $times $values $from]]
    set first [expr {[crossing::index $times $from] + 1}]
    set last  [crossing::index $times $to]
    for {set i $first} {$i <= $last} {incr i} {
        set time [lindex $times $i]
        if {$time > $from && $time < $to} {
            lappend points $time [lindex $values $i]
        }
    }
    lappend points $to [crossing::value $times $values $to]

    set area 0.0
    foreach {time0 value0} [lrange $points 0 end-2] {time1 value1} [lrange $points 2 end] {
        set area [expr {$area + 0.5 * ($value0 + $value1) * ($time1 - $time0)}]
    }
    return [expr {$area / ($to - $from)}]
}

# Supply current in nA of each idle gap of the pattern, as a list of gap
# name and a dict of the current at the stated time (at), the settled
# current at the end of the gap (settled) and how far the current moved
# over the last idleDrift, in % of the settled current (drift, positive
# when it falls). ngspice gives the current into the source's positive
# node, so a supply that delivers current reads negative.
proc readout::idle {run} {
    set gaps [pattern::idle [dict get $run pattern]]
    if {$gaps eq ""} {
        return {}
    }
    set times   [dict get $run times]
    set current [signal $run i(vdd)]
    set result  {}
    foreach {name windows} $gaps {
        set figures {}
        foreach window {at earlier settled} {
            set idd [expr {-1e9 * [mean $times $current {*}[dict get $windows $window]]}]
            if {$idd <= 0} {
                error [format "%s: the supply delivers no current in the %s window of the %s gap (%.4g nA)" \
                           [dict get $run path] $window $name $idd]
            }
            dict set figures $window $idd
        }
        set settled [dict get $figures settled]
        dict set figures drift [expr {100.0 * ([dict get $figures earlier] - $settled) / $settled}]
        lappend result $name [dict remove $figures earlier]
    }
    return $result
}
