# ============================================================================
# kit_netlist.test : cases for the kit-cell SPICE converter
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts kit_netlist.tcl]

set pdkRoot [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kitFile $pdkRoot/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set kit [kit_netlist::read_kit $kitFile]

# ----------------------------------------------------------------------------
# Design builders
# ----------------------------------------------------------------------------
# A port is {name direction bits}, a cell {type connections}, with the
# connections a dict of pin to bit. Directions come from a blackbox module.

proc json_list {items} {
    return "\[[join $items ", "]\]"
}

proc json_bit {bit} {
    return [expr {[string is integer -strict $bit] && $bit >= 2 ? $bit : "\"$bit\""}]
}

proc design {ports cells {blackboxes {}}} {
    set portText {}
    foreach port $ports {
        lassign $port name direction bits
        set bitText [json_list [lmap bit $bits {json_bit $bit}]]
        lappend portText "\"$name\": {\"direction\": \"$direction\", \"bits\": $bitText}"
    }

    set cellText {}
    set index 0
    foreach cell $cells {
        lassign $cell type connections
        set pins {}
        dict for {pin bit} $connections {
            lappend pins "\"$pin\": \[[json_bit $bit]\]"
        }
        lappend cellText "\"cell$index\": {\"type\": \"$type\", \"connections\": {[join $pins ", "]}}"
        incr index
    }

    set moduleText [list "\"top\": {\"ports\": {[join $portText ", "]}, \"cells\": {[join $cellText ", "]}}"]
    dict for {type pins} $blackboxes {
        set pinText {}
        dict for {pin direction} $pins {
            lappend pinText "\"$pin\": {\"direction\": \"$direction\", \"bits\": \[0\]}"
        }
        lappend moduleText "\"$type\": {\"ports\": {[join $pinText ", "]}}"
    }
    return "{\"modules\": {[join $moduleText ", "]}}"
}

set flop    {sky130_fd_sc_hd__dfrtp_1 {CLK input D input RESET_B input Q output}}
set latch   {sky130_fd_sc_hd__dlrtn_1 {D input GATE_N input RESET_B input Q output}}
set gate    {sky130_fd_sc_hd__and2_1 {A input B input X output}}
set tie     {sky130_fd_sc_hd__conb_1 {HI output LO output}}
set library [dict create {*}$flop {*}$latch {*}$gate {*}$tie]

# Bit 2 is the clock, bit 3 the reset, data from bit 10 and outputs from 1000
proc register_bank {count} {
    set ports [list {clk input 2} {rst_n input 3}]
    set data {}
    set outputs {}
    set cells {}
    for {set index 0} {$index < $count} {incr index} {
        lappend data [expr {10 + $index}]
        lappend outputs [expr {1000 + $index}]
        lappend cells [list sky130_fd_sc_hd__dfrtp_1 \
            [list CLK 2 D [expr {10 + $index}] RESET_B 3 Q [expr {1000 + $index}]]]
    }
    lappend ports [list d input $data] [list q output $outputs]
    return [list $ports $cells]
}

proc instance_lines {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^X}]
}

proc fanout {text} {
    set counts [dict create]
    foreach line [instance_lines $text] {
        set words [lrange $line 1 end-1]
        set type [lindex $line end]
        foreach pin [dict get $::kit $type] net $words {
            if {$pin in {A B D CLK GATE_N RESET_B}} {
                dict incr counts $net
            }
        }
    }
    return $counts
}

# ----------------------------------------------------------------------------
# Kit port lists
# ----------------------------------------------------------------------------

test kit-1 {flop ports in kit order} {
    dict get $kit sky130_fd_sc_hd__dfrtp_1
} {CLK D RESET_B VGND VNB VPB VPWR Q}

test kit-2 {continued .subckt line is joined} {
    dict get $kit sky130_fd_sc_hd__sdfbbn_1
} {CLK_N D RESET_B SCD SCE SET_B VGND VNB VPB VPWR Q Q_N}

test kit-3 {file without subcircuits is refused} -setup {
    set path [makeFile "* empty\n" empty.spice]
} -body {
    kit_netlist::read_kit $path
} -cleanup {
    removeFile empty.spice
} -returnCodes error -match glob -result {no .subckt line in *}

# ----------------------------------------------------------------------------
# Ports, pins and supplies
# ----------------------------------------------------------------------------

test spice-1 {bus bits become numbered ports, supplies last} {
    set text [kit_netlist::convert [design \
        {{clk input 2} {rst_n input 3} {d input {4 5}} {q output {6 7}}} \
        {{sky130_fd_sc_hd__dfrtp_1 {CLK 2 D 4 RESET_B 3 Q 6}}
         {sky130_fd_sc_hd__dfrtp_1 {CLK 2 D 5 RESET_B 3 Q 7}}} $flop] $kit top 16]
    lindex [split $text \n] 2
} {.subckt top clk rst_n d0 d1 q0 q1 vdd vss}

test spice-2 {pins follow the kit order with supplies on the rails} {
    set text [kit_netlist::convert [design \
        {{clk input 2} {rst_n input 3} {d input 4} {q output 6}} \
        {{sky130_fd_sc_hd__dlrtn_1 {Q 6 RESET_B 3 GATE_N 2 D 4}}} $latch] $kit top 16]
    instance_lines $text
} {{Xq d clk rst_n vss vss vdd vdd q sky130_fd_sc_hd__dlrtn_1}}

test spice-3 {internal net is named after its bit} {
    set text [kit_netlist::convert [design \
        {{clk input 2} {rst_n input 3} {a input 4} {b input 5} {q output 6}} \
        {{sky130_fd_sc_hd__and2_1 {A 4 B 5 X 9}}
         {sky130_fd_sc_hd__dfrtp_1 {CLK 2 D 9 RESET_B 3 Q 6}}} $library] $kit top 16]
    instance_lines $text
} {{Xn9 a b vss vss vdd vdd n9 sky130_fd_sc_hd__and2_1} {Xq clk n9 rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1}}

test spice-4 {one subcircuit, no multiplier, no cell definition} {
    set text [kit_netlist::convert [design \
        {{clk input 2} {rst_n input 3} {d input 4} {q output 6}} \
        {{sky130_fd_sc_hd__dfrtp_1 {CLK 2 D 4 RESET_B 3 Q 6}}} $flop] $kit top 16]
    list [regexp -all -line {^\.subckt} $text] [regexp -all -nocase {m=} $text] \
        [regexp -all -line {^\.ends top$} $text]
} {1 0 1}

test spice-5 {tie cell output left open gets its own net} {
    set text [kit_netlist::convert [design \
        {{one output 6}} {{sky130_fd_sc_hd__conb_1 {HI 6}}} $tie] $kit top 16]
    instance_lines $text
} {{Xone vss vss vdd vdd one open1 sky130_fd_sc_hd__conb_1}}

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

test refuse-1 {constant on a cell pin} -body {
    kit_netlist::convert [design {{clk input 2} {rst_n input 3} {q output 6}} \
        {{sky130_fd_sc_hd__dfrtp_1 {CLK 2 D 1 RESET_B 3 Q 6}}} $flop] $kit top 16
} -returnCodes error -match glob -result {*tied to constant 1; map it to a tie cell}

test refuse-2 {constant on a port} -body {
    kit_netlist::convert [design {{q output 0}} {}] $kit top 16
} -returnCodes error -match glob -result {port q is tied to constant 0*}

test refuse-3 {cell type outside the kit} -body {
    kit_netlist::convert [design {{a input 2} {y output 3}} \
        {{nokit_inv {A 2 Y 3}}}] $kit top 16
} -returnCodes error -result {cell type nokit_inv is not in the kit}

test refuse-4 {unconnected input pin} -body {
    kit_netlist::convert [design {{clk input 2} {d input 4} {q output 6}} \
        {{sky130_fd_sc_hd__dfrtp_1 {CLK 2 D 4 Q 6}}} $flop] $kit top 16
} -returnCodes error -match glob -result {*input RESET_B of sky130_fd_sc_hd__dfrtp_1 is not connected}

test refuse-5 {two ports on one net} -body {
    kit_netlist::convert [design {{a input 2} {y output 2}} {}] $kit top 16
} -returnCodes error -result {ports a and y share one net}

test refuse-6 {missing top module} -body {
    kit_netlist::convert [design {{a input 2}} {}] $kit other 16
} -returnCodes error -result {module other not found in the netlist}

test refuse-7 {pin unknown to the kit cell} -body {
    kit_netlist::convert [design {{a input 2} {b input 3} {y output 4}} \
        {{sky130_fd_sc_hd__and2_1 {A 2 C 3 X 4}}} $gate] $kit top 16
} -returnCodes error -result {cell cell0 pin C is not a pin of sky130_fd_sc_hd__and2_1}

test refuse-8 {missing command line option} -body {
    kit_netlist::main {-json a.json -kit b.spice -top top}
} -returnCodes error -result {missing option -o}

# ----------------------------------------------------------------------------
# Fan-out buffers
# ----------------------------------------------------------------------------

test buffer-1 {sixteen loads stay unbuffered} {
    lassign [register_bank 16] ports cells
    set text [kit_netlist::convert [design $ports $cells $flop] $kit top 16]
    list [llength [instance_lines $text]] [dict get [fanout $text] clk]
} {16 16}

test buffer-2 {forty clock loads split over three clock buffers} {
    lassign [register_bank 40] ports cells
    set text [kit_netlist::convert [design $ports $cells $flop] $kit top 16]
    set counts [fanout $text]
    list [dict get $counts clk] [dict get $counts clk_b1_0] [dict get $counts clk_b1_1] \
        [dict get $counts clk_b1_2] \
        [llength [lsearch -all [instance_lines $text] {*sky130_fd_sc_hd__clkbuf_4}]] \
        [llength [lsearch -all [instance_lines $text] {*sky130_fd_sc_hd__buf_4}]]
} {3 14 13 13 3 3}

test buffer-3 {three hundred loads build a two-level tree} {
    lassign [register_bank 300] ports cells
    set text [kit_netlist::convert [design $ports $cells $flop] $kit top 16]
    set counts [fanout $text]
    set worst 0
    dict for {net count} $counts {
        set worst [expr {max($worst, $count)}]
    }
    list [dict get $counts clk] [dict exists $counts clk_b2_1] $worst
} {2 1 16}

test buffer-4 {every clock pin still reaches the clock port} {
    lassign [register_bank 40] ports cells
    set text [kit_netlist::convert [design $ports $cells $flop] $kit top 16]
    set roots {}
    foreach line [instance_lines $text] {
        if {[lindex $line end] eq "sky130_fd_sc_hd__dfrtp_1"} {
            dict incr roots [regsub {_b1_\d+$} [lindex $line 1] {}]
        }
    }
    set roots
} {clk 40}

test buffer-5 {limit below two is refused} -body {
    lassign [register_bank 4] ports cells
    kit_netlist::convert [design $ports $cells $flop] $kit top 1
} -returnCodes error -result {fan-out limit 1 is below 2}

# ----------------------------------------------------------------------------
# Input delay cells
# ----------------------------------------------------------------------------

test delay-1 {each data bit passes its cell before its flip-flop} {
    lassign [register_bank 3] ports cells
    set text [kit_netlist::convert [design $ports $cells $flop] $kit top 16 \
                  {d sky130_fd_sc_hd__buf_1}]
    set found {}
    foreach line [instance_lines $text] {
        switch -- [lindex $line end] {
            sky130_fd_sc_hd__buf_1   { lappend found [lindex $line 1]>[lindex $line end-1] }
            sky130_fd_sc_hd__dfrtp_1 { lappend found [lindex $line 2] }
        }
    }
    lsort $found
} {d0>d0_d d0_d d1>d1_d d1_d d2>d2_d d2_d}

test delay-2 {the clock takes no cell} {
    lassign [register_bank 2] ports cells
    set text [kit_netlist::convert [design $ports $cells $flop] $kit top 16 \
                  {d sky130_fd_sc_hd__buf_1}]
    dict get [fanout $text] clk
} 2

test delay-3 {a listed input that is not a port is refused} -body {
    lassign [register_bank 2] ports cells
    kit_netlist::convert [design $ports $cells $flop] $kit top 16 {wd sky130_fd_sc_hd__buf_1}
} -returnCodes error -result {no input port wd for its delay cell}

test delay-4 {a cell outside the kit is refused} -body {
    lassign [register_bank 2] ports cells
    kit_netlist::convert [design $ports $cells $flop] $kit top 16 {d nokit__buf_1}
} -returnCodes error -result {delay cell nokit__buf_1 is not a kit cell with pins A and X}

# ----------------------------------------------------------------------------
# Control logic netlist
# ----------------------------------------------------------------------------
# These cases read the netlist that make ctrl builds, and fail without it.

proc built_netlist {} {
    set path [file join [file dirname $::here] build ctrl diereg_ctrl.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [regsub -all {\n\+ *} $text { }]
}

set agreedPorts {.subckt diereg_ctrl clk rst_n fen}
foreach {bus width} {ra 4 rb 4 wa 4 wd 16 we 1 ra_l 4 rb_l 4 fen_l 1 wa_q 4 wd_q 16 we_q 1} {
    if {$width == 1} {
        lappend agreedPorts $bus
        continue
    }
    for {set index 0} {$index < $width} {incr index} {
        lappend agreedPorts $bus$index
    }
}
lappend agreedPorts vdd vss

test ctrl-1 {subcircuit ports in the agreed order} -body {
    lsearch -inline -regexp [split [built_netlist] \n] {^\.subckt}
} -result [join $agreedPorts " "]

test ctrl-2 {kit cells by type} {
    set counts [dict create]
    foreach line [instance_lines [built_netlist]] {
        set type [lindex $line end]
        if {[llength $line] - 2 == [llength [dict get $kit $type]]} {
            dict incr counts $type
        } else {
            dict incr counts wrong-pin-count
        }
    }
    lsort -stride 2 -index 0 $counts
} {sky130_fd_sc_hd__and2_0 1 sky130_fd_sc_hd__buf_1 9 sky130_fd_sc_hd__buf_2 1 sky130_fd_sc_hd__buf_4 2 sky130_fd_sc_hd__clkbuf_4 2 sky130_fd_sc_hd__clkdlybuf4s15_1 21 sky130_fd_sc_hd__dfrtp_1 21 sky130_fd_sc_hd__dlrtn_1 9}

test ctrl-3 {clock and delayed reset drive two buffers each, no net over 16} {
    set counts [fanout [built_netlist]]
    set worst 0
    dict for {net count} $counts {
        set worst [expr {max($worst, $count)}]
    }
    list [dict get $counts clk] [dict get $counts rst_n] [dict get $counts rst_n_d] $worst
} {2 1 2 15}

test ctrl-4 {one subcircuit without multipliers or ideal sources} {
    set text [built_netlist]
    list [regexp -all -line {^\.subckt} $text] [regexp -all -nocase {m=} $text] \
        [regexp -all -line -nocase {^[vi]} $text]
} {1 0 0}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
