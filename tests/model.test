# ============================================================================
# model.test : block bench stages, charge and the model's clock to output
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests model]
source [file join $root meas model.tcl]
file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------
# Each signal is its level at time 0 and a list of edges, each a time in ns
# at which a 0.1 ns linear ramp is centred, and the level after it. Values
# are sampled every 10 ps up to the stop time, with a current column.

proc level {start edges time} {
    set value $start
    foreach {centre target} $edges {
        set from [expr {$centre - 0.05}]
        set to   [expr {$centre + 0.05}]
        if {$time >= $to} {
            set value $target
        } elseif {$time > $from} {
            set value [expr {$value + ($target - $value) * ($time - $from) / 0.1}]
        }
    }
    return $value
}

proc write {name stop signals {current -1e-5}} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel "time [join [lmap {signal spec} $signals {set signal}] { }] i(vdut)"
    set steps [expr {int(round($stop * 100))}]
    for {set i 0} {$i <= $steps} {incr i} {
        set time [expr {$i * 0.01}]
        set row [format %.6e [expr {$time * 1e-9}]]
        foreach {signal spec} $signals {
            lassign $spec start edges
            append row " " [format %.6e [level $start $edges $time]]
        }
        append row " " [format %.6e $current]
        puts $channel $row
    }
    close $channel
    return $path
}

proc load {path stop columns} {
    return [wave::load $path -stop [expr {$stop * 1e-9}] -columns $columns]
}

# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

test model-1.1 {known stage between two half-supply crossings} {
    set path [write stage.txt 4 {v(clk) {0 {1.0 1.8}} v(en_b) {1.8 {1.23 0}}}]
    format %.4f [model::stage [load $path 4 {clk en_b}] 1.8 {clk rise en_b fall 0}]
} 0.2300

test model-1.2 {the same stage at another supply} {
    set path [write stage162.txt 4 {v(clk) {0 {1.0 1.62}} v(en_b) {1.62 {1.23 0}}}]
    format %.4f [model::stage [load $path 4 {clk en_b}] 1.62 {clk rise en_b fall 0}]
} 0.2300

test model-1.3 {a stage whose end moves the other way fails} -body {
    set path [write swapped.txt 4 {v(clk) {0 {1.0 1.8}} v(en_b) {0 {1.23 1.8}}}]
    model::stage [load $path 4 {clk en_b}] 1.8 {clk rise en_b fall 0}
} -returnCodes error -match glob -result {*en_b has no fall after clk's at 1.0000 ns}

test model-1.4 {a start that moves the other way fails} -body {
    set path [write swapstart.txt 4 {v(clk) {1.8 {1.0 0}} v(en_b) {1.8 {1.23 0}}}]
    model::stage [load $path 4 {clk en_b}] 1.8 {clk rise en_b fall 0}
} -returnCodes error -match glob -result {*clk has no rise after 0 ns}

test model-1.5 {the search time skips an earlier edge} {
    set path [write second.txt 21 {v(lea) {0 {1.5 1.8 6.0 0 11.5 1.8}} v(q) {0 {2.0 1.8 11.57 0}}}]
    format %.4f [model::stage [load $path 21 {lea q}] 1.8 {lea rise q fall 10}]
} 0.0700

# ----------------------------------------------------------------------------
# Charge
# ----------------------------------------------------------------------------

test model-2.1 {10 uA delivered for 10.5 ns is 105 fC} {
    set path [write charge.txt 11 {v(clk) {0 {1.0 1.8}}}]
    format %.3f [model::charge [load $path 11 {clk i(vdut)}] i(vdut) {0.5 11.0}]
} 105.000

test model-2.2 {a supply that sinks current fails} -body {
    set path [write sink.txt 11 {v(clk) {0 {1.0 1.8}}} 1e-5]
    model::charge [load $path 11 {clk i(vdut)}] i(vdut) {0.5 11.0}
} -returnCodes error -match glob -result {*i(vdut) delivers no charge from 0.5 to 11 ns}

# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------

test model-3.1 {the enable bench gives both of its stages and its charge} {
    set path [write enable.dat 11 {v(clk) {0 {1.0 1.8 6.0 0}} v(en_b) {1.8 {1.2 0 6.2 1.8}}
                                   v(lea) {0 {1.55 1.8 6.3 0}}}]
    set result [model::block enable $path 1.8]
    lmap {name value} $result {format "%s %.4f" $name $value}
} {{enable_ns 0.2000} {latch_enable_ns 0.5500} {charge_fc 105.0000}}

test model-3.2 {a truncated waveform fails} -body {
    set path [write short.dat 8 {v(clk) {0 {1.0 1.8 6.0 0}} v(en_b) {1.8 {1.2 0 6.2 1.8}}
                                 v(lea) {0 {1.55 1.8 6.3 0}}}]
    model::block enable $path 1.8
} -returnCodes error -match glob -result {*truncated at time 8*}

test model-3.3 {a waveform without a stage's node fails} -body {
    set path [write nonode.dat 11 {v(clk) {0 {1.0 1.8 6.0 0}} v(en_b) {1.8 {1.2 0 6.2 1.8}}}]
    model::block enable $path 1.8
} -returnCodes error -match glob -result {*no column lea}

test model-3.4 {a garbled waveform fails} -body {
    set path [file join $work garbled.dat]
    set channel [open $path w]
    puts $channel "time v(clk) v(en_b) v(lea) i(vdut)\n0 0 1.8 0 -1e-5\n1e-9 0.9 x 0 -1e-5"
    close $channel
    model::block enable $path 1.8
} -returnCodes error -match glob -result {*line 3 is not a row of numbers}

# ----------------------------------------------------------------------------
# Whole-macro reference
# ----------------------------------------------------------------------------
# The model pattern has edges at 5, 15 and 25 ns and stops at 31 ns. Edge 1
# reads 1s and edge 2 reads 0s. Bits 0 to 14 of both ports rise at 16.0 ns
# and fall at 25.8 ns unless a test gives them another waveform.

proc reference {name qa qb {others {}}} {
    set clock {0 {5.0 1.8 10.0 0 15.0 1.8 20.0 0 25.0 1.8 30.0 0}}
    set columns [list v(clk) $clock]
    foreach port {a b} {
        for {set bit 0} {$bit < 16} {incr bit} {
            if {$bit == 15} {
                set wave [set q$port]
            } elseif {[dict exists $others q$port$bit]} {
                set wave [dict get $others q$port$bit]
            } else {
                set wave {0 {16.0 1.8 25.8 0}}
            }
            lappend columns v(q$port$bit) $wave
        }
    }
    return [write $name 31 $columns]
}

test model-4.1 {known worst clock to output, port B slower} {
    set path [reference ref1.dat {0 {16.2 1.8 25.6 0}} {0 {16.3 1.8 25.5 0}}]
    format %.4f [dict get [model::reference $path 1.8] tcq_ns]
} 1.3000

test model-4.2 {known worst clock to output, port A slower} {
    set path [reference ref2.dat {0 {16.4 1.8 25.6 0}} {0 {16.3 1.8 25.5 0}}]
    format %.4f [dict get [model::reference $path 1.8] tcq_ns]
} 1.4000

test model-4.3 {a slow fall sets the worst} {
    set path [reference ref3.dat {0 {16.2 1.8 26.7 0}} {0 {16.3 1.8 25.5 0}}]
    format %.4f [dict get [model::reference $path 1.8] tcq_ns]
} 1.7000

test model-4.4 {an output that ends the read of 0 high fails} -body {
    set path [reference ref4.dat {0 {16.2 1.8 25.6 0 25.9 1.8}} {0 {16.3 1.8 25.5 0}}]
    model::reference $path 1.8
} -returnCodes error -match glob -result {*qa15 ends the read of edge 2 with a rise}

test model-4.5 {outputs with swapped edges fail} -body {
    set path [reference ref5.dat {1.8 {16.2 0 25.6 1.8}} {1.8 {16.3 0 25.5 1.8}}]
    model::reference $path 1.8
} -returnCodes error -match glob -result {*qa15 ends the read of edge 1 with a fall}

# A 0.1 ns ramp centred at c falls through 90 % of the supply at c - 0.04 ns
test model-4.7 {output hold is the earliest fall below 90 % after edge 2, port B earlier} {
    set path [reference ref7.dat {0 {16.2 1.8 25.6 0}} {0 {16.3 1.8 25.5 0}}]
    format %.4f [dict get [model::reference $path 1.8] hold_ns]
} 0.4600

test model-4.8 {output hold, port A earlier} {
    set path [reference ref8.dat {0 {16.2 1.8 25.3 0}} {0 {16.3 1.8 25.5 0}}]
    format %.4f [dict get [model::reference $path 1.8] hold_ns]
} 0.2600

test model-4.11 {the output hold is the least over all 32 outputs, not only bit 15} {
    set path [reference ref11.dat {0 {16.2 1.8 25.6 0}} {0 {16.3 1.8 25.5 0}} \
                  {qb3 {0 {16.0 1.8 25.3 0}}}]
    set result [model::reference $path 1.8]
    list [format %.4f [dict get $result hold_ns]] [format %.4f [dict get $result tcq_ns]]
} {0.2600 1.3000}

test model-4.12 {an output of another bit that does not fall after edge 2 fails} -body {
    set path [reference ref12.dat {0 {16.2 1.8 25.6 0}} {0 {16.3 1.8 25.5 0}} \
                  {qa7 {0 {16.0 1.8}}}]
    model::reference $path 1.8
} -returnCodes error -match glob -result {*qa7 does not move after the edge at 25.000 ns}

test model-4.13 {a waveform without every output fails} -body {
    set clock {0 {5.0 1.8 10.0 0 15.0 1.8 20.0 0 25.0 1.8 30.0 0}}
    set path [write ref13.dat 31 [list v(clk) $clock v(qa15) {0 {16.2 1.8 25.6 0}} \
                                      v(qb15) {0 {16.3 1.8 25.5 0}}]]
    model::reference $path 1.8
} -returnCodes error -match glob -result {*no column qa0}

test model-4.9 {an output that leaves the hold level before edge 2 fails} -body {
    set path [reference ref9.dat {0 {16.2 1.8 25.02 0}} {0 {16.3 1.8 25.5 0}}]
    model::reference $path 1.8
} -returnCodes error -match glob -result {*moves -0.0200 ns after edge 2, before it}

test model-4.10 {an output that never reaches the hold level fails} -body {
    set path [reference ref10.dat {0 {16.2 1.5 25.6 0}} {0 {16.3 1.8 25.5 0}}]
    model::reference $path 1.8
} -returnCodes error -match glob -result {*qa15 never reaches 1.620 V after edge 1}

test model-4.6 {a missing clock edge fails} -body {
    set clock {0 {5.0 1.8 10.0 0 15.0 1.8 20.0 0}}
    set columns [list v(clk) $clock]
    foreach port {a b} {
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend columns v(q$port$bit) {0 {16.2 1.8}}
        }
    }
    set path [write ref6.dat 31 $columns]
    model::reference $path 1.8
} -returnCodes error -match glob -result {*clk has 2 rising edges, the model pattern 3}

# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------

set stages {enable_ns 0.2 decode_ns 0.2 wordline_ns 0.2 local_ns 0.1 nand_ns 0.2
            global_ns 0.05 output_ns 0.35 latch_enable_ns 0.5 latch_ns 0.1}
set charges {enable 100 decode 10 wordline 20 slice 5 gbl 2.5}

test model-5.1 {clock to output is the sum of the rising path} {
    set result [model::figures $stages $charges 1.8 1.25]
    lmap name {tcq_rise_ns tcq_fall_ns model_tcq_ns tcq_error_pct} {
        format %.4f [dict get $result $name]
    }
} {1.3000 0.6000 1.3000 4.0000}

test model-5.2 {a model below the reference gives the same error} {
    format %.4f [dict get [model::figures $stages $charges 1.8 1.3541667] tcq_error_pct]
} 4.0000

test model-5.3 {a slower falling path sets the model's clock to output} {
    set slow [dict replace $stages latch_ns 1.0]
    format %.4f [dict get [model::figures $slow $charges 1.8 1.5] model_tcq_ns]
} 1.5000

test model-5.4 {energy counts 16 slices and 16 global bit lines} {
    format %.4f [dict get [model::figures $stages $charges 1.8 1.25] read_energy_pj]
} 0.4500

test model-5.5 {a missing stage fails} -body {
    model::figures [dict remove $stages nand_ns] $charges 1.8 1.25
} -returnCodes error -result {no nand_ns from the block benches}

test model-5.6 {a missing charge fails} -body {
    model::figures $stages [dict remove $charges slice] 1.8 1.25
} -returnCodes error -result {no charge from the slice bench}

# ----------------------------------------------------------------------------
# Standby
# ----------------------------------------------------------------------------

proc leakage {read write reset} {
    return "total_read_na       =  $read\ntotal_write_na      =  $write\ntotal_reset_na      =  $reset\n"
}

test model-6.1 {standby is the largest entry, write largest} {
    dict get [model::standby [leakage 3.0 5.0 4.0]] standby_na
} 5.0

test model-6.2 {standby is the largest entry, read largest} {
    dict get [model::standby [leakage 6.0 5.0 4.0]] standby_na
} 6.0

test model-6.3 {standby is the largest entry, reset largest} {
    dict get [model::standby [leakage 3.0 5.0 7.5]] standby_na
} 7.5

test model-6.4 {a missing entry fails} -body {
    model::standby "total_read_na = 3.0\ntotal_reset_na = 4.0\n"
} -returnCodes error -result {the block leakage log has no value of total_write_na}

test model-6.5 {a garbled entry fails} -body {
    model::standby [leakage 3.0 nan 4.0]
} -returnCodes error -result {the block leakage log has no value of total_write_na}

test model-6.6 {a zero current fails} -body {
    model::standby [leakage 3.0 0 4.0]
} -returnCodes error -result {total_write_na is 0 nA, not a leakage current}

# ----------------------------------------------------------------------------
# Netlists and decks
# ----------------------------------------------------------------------------

set slice {* cells
.subckt diereg_slice a b rwla7 vdd vss
X0 a rwla7 b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw1 rwla7 vss 2.5e-16
Cw2 a rwla7 0.5f
C3 vdd a 1e-15
.ends diereg_slice
.subckt other rwla7 vss
C9 rwla7 vss 1p
.ends other
}

test model-7.1 {extracted capacitance of a net, both ends and suffixes} {
    lmap {net value} [model::netCaps $slice diereg_slice {rwla7 a}] {format "%s %.3g" $net $value}
} {{rwla7 7.5e-16} {a 1.5e-15}}

test model-7.2 {a net with no capacitance fails} -body {
    model::netCaps $slice diereg_slice {b}
} -returnCodes error -result {net b of diereg_slice has no extracted capacitance}

test model-7.3 {a missing subcircuit fails} -body {
    model::netCaps $slice diereg_nothing {a}
} -returnCodes error -result {no subcircuit diereg_nothing in the netlist}

test model-7.4 {a garbled value fails} -body {
    model::netCaps "$slice\n" diereg_slice {a}
    model::netCaps [string map {1e-15 1x-15} $slice] diereg_slice {a}
} -returnCodes error -result {"1x-15" is not a number}

test model-7.5 {a deck inlines its includes and drops the netlist's cells} {
    file mkdir [file join $work lib]
    set channel [open [file join $work lib cells.sp] w]
    puts $channel "* cells\n.subckt diereg_lbl a\nR1 a 0 1\n.ends diereg_lbl\n.subckt keep a\nR2 a 0 2\n.ends keep\n.end"
    close $channel
    set channel [open [file join $work top.sp] w]
    puts $channel "* top : title\n.include lib/cells.sp\nx1 n keep\n.end"
    close $channel
    set netlist [file join $work netlist.sp]
    set channel [open $netlist w]
    puts $channel ".subckt DIEREG_LBL a\n.ends"
    close $channel
    set text [model::deck [file join $work top.sp] /h.spice $netlist {cap 1e-15}]
    lmap line [split $text \n] {
        if {[string match "\\* from *" $line]} { continue }
        set line
    }
} [list {* top : title} {.include /h.spice} ".include $work/netlist.sp" {.param cap=1e-15} \
       {* cells} {.subckt keep a} {R2 a 0 2} {.ends keep} {} {x1 n keep} {.end} {}]

test model-7.6 {a missing include fails} -body {
    set channel [open [file join $work broken.sp] w]
    puts $channel "* broken\n.include nowhere.sp\n.end"
    close $channel
    model::deck [file join $work broken.sp] /h.spice [file join $work netlist.sp] {}
} -returnCodes error -match glob -result {*nowhere.sp: no such file}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test model-8.1 {the command fails without the sign-off environment} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code [catch {exec [info nameofexecutable] [file join $root meas model.tcl] 2>@1} output]
    array set ::env $saved
    list $code [string match "*SIGNOFF_HEADER is not set*" $output]
} {1 1}

test model-8.2 {the command fails on a supply that is not a number} {
    set code [catch {
        exec env SIGNOFF_HEADER=/h SIGNOFF_NETLIST=/n SIGNOFF_DIR=$work SIGNOFF_VDD=high \
            [info nameofexecutable] [file join $root meas model.tcl] 2>@1
    } output]
    list $code [string match {*SIGNOFF_VDD "high" is not a supply voltage*} $output]
} {1 1}

cleanupTests
