# ============================================================================
# kit_netlist.tcl : Yosys JSON netlist to kit-cell SPICE subcircuit
# ============================================================================

package require Tcl 8.6
package require json

source [file join [file dirname [file dirname [file normalize [info script]]]] meas textfile.tcl]

namespace eval kit_netlist {
    variable rails      {VPWR vdd VPB vdd VGND vss VNB vss}
    variable clockPins  {CLK CLK_N GATE GATE_N}
    variable clockBuf   sky130_fd_sc_hd__clkbuf_4
    variable dataBuf    sky130_fd_sc_hd__buf_4
}

# ----------------------------------------------------------------------------
# Kit port lists
# ----------------------------------------------------------------------------

proc kit_netlist::read_kit {path} {
    set text [textfile::read $path]

    set lines [split $text \n]
    lappend lines ""

    set cells [dict create]
    set statement ""
    foreach line $lines {
        if {[string index $line 0] eq "+"} {
            append statement " " [string range $line 1 end]
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $statement -> name ports]} {
            set list {}
            foreach port [regexp -all -inline {\S+} $ports] {
                if {[string first = $port] >= 0} break
                lappend list $port
            }
            dict set cells $name $list
        }
        set statement $line
    }

    if {[dict size $cells] == 0} {
        error "no .subckt line in $path"
    }
    return $cells
}

# ----------------------------------------------------------------------------
# Design from Yosys JSON
# ----------------------------------------------------------------------------

proc kit_netlist::read_design {text top} {
    set data [json::json2dict $text]
    if {![dict exists $data modules $top]} {
        error "module $top not found in the netlist"
    }
    set modules [dict get $data modules]
    set module [dict get $modules $top]

    set ports {}
    dict for {name port} [dict get $module ports] {
        set bits [dict get $port bits]
        set offset [expr {[dict exists $port offset] ? [dict get $port offset] : 0}]
        set upto [expr {[dict exists $port upto] ? [dict get $port upto] : 0}]
        set width [llength $bits]
        set index 0
        foreach bit $bits {
            if {$width == 1} {
                set net $name
            } elseif {$upto} {
                set net $name[expr {$offset + $width - 1 - $index}]
            } else {
                set net $name[expr {$offset + $index}]
            }
            lappend ports [list $net [dict get $port direction] $bit]
            incr index
        }
    }

    set cells {}
    set cellData [expr {[dict exists $module cells] ? [dict get $module cells] : {}}]
    dict for {name cell} $cellData {
        set type [dict get $cell type]
        set directions [dict create]
        if {[dict exists $modules $type ports]} {
            dict for {pin port} [dict get $modules $type ports] {
                dict set directions $pin [dict get $port direction]
            }
        }
        if {[dict exists $cell port_directions]} {
            set directions [dict merge $directions [dict get $cell port_directions]]
        }
        set pins [dict create]
        dict for {pin bits} [dict get $cell connections] {
            if {[llength $bits] != 1} {
                error "cell $name pin $pin is [llength $bits] bits wide"
            }
            dict set pins $pin [lindex $bits 0]
        }
        lappend cells [dict create name $name type $type pins $pins directions $directions]
    }

    return [dict create ports $ports cells $cells]
}

# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------
# Internal nets take the number that Yosys gave the bit. A bit shared by two
# ports would need two names on one node, so it stops the conversion.

# Yosys numbers nets from 2 and writes constants as the strings "0", "1", "x"
# and "z", which the JSON reader turns into the same values as numbers.
proc kit_netlist::constant {bit} {
    return [expr {![string is integer -strict $bit] || $bit < 2}]
}

proc kit_netlist::name_nets {design} {
    set names [dict create]
    foreach port [dict get $design ports] {
        lassign $port net direction bit
        if {[constant $bit]} {
            error "port $net is tied to constant $bit; drive it from a tie cell"
        }
        if {[dict exists $names $bit]} {
            error "ports [dict get $names $bit] and $net share one net"
        }
        dict set names $bit $net
    }

    foreach cell [dict get $design cells] {
        dict for {pin bit} [dict get $cell pins] {
            if {[constant $bit]} {
                error "cell [dict get $cell name] pin $pin is tied to constant $bit; map it to a tie cell"
            }
            if {![dict exists $names $bit]} {
                dict set names $bit n$bit
            }
        }
    }
    return $names
}

# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------
# Each instance is {name type pins directions}, pins mapping pin to net.
# An instance is named after the first net it drives.

proc kit_netlist::instances {design names kit} {
    variable rails

    set list {}
    set floating 0
    foreach cell [dict get $design cells] {
        set type [dict get $cell type]
        if {![dict exists $kit $type]} {
            error "cell type $type is not in the kit"
        }
        set kitPins [dict get $kit $type]
        set directions [dict get $cell directions]
        set connected [dict get $cell pins]

        dict for {pin bit} $connected {
            if {$pin ni $kitPins} {
                error "cell [dict get $cell name] pin $pin is not a pin of $type"
            }
            if {[dict exists $rails $pin]} {
                error "cell [dict get $cell name] has its supply pin $pin in the logic"
            }
        }

        set pins [dict create]
        set outputs {}
        foreach pin $kitPins {
            if {[dict exists $rails $pin]} {
                dict set pins $pin [dict get $rails $pin]
            } elseif {[dict exists $connected $pin]} {
                set net [dict get $names [dict get $connected $pin]]
                dict set pins $pin $net
                if {[dict exists $directions $pin] && [dict get $directions $pin] eq "output"} {
                    lappend outputs $net
                }
            } elseif {[dict exists $directions $pin] && [dict get $directions $pin] eq "output"} {
                dict set pins $pin open[incr floating]
            } else {
                error "cell [dict get $cell name] input $pin of $type is not connected"
            }
        }
        if {[llength $outputs] == 0} {
            error "cell [dict get $cell name] of $type drives no net"
        }
        lappend list [list [lindex $outputs 0] $type $pins $directions]
    }

    set list [lsort -dictionary -index 0 $list]
    set result {}
    foreach item $list {
        lassign $item first type pins directions
        lappend result [list X$first $type $pins $directions]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Fan-out buffers
# ----------------------------------------------------------------------------
# A net with more than limit loads is split into even groups, each behind
# its own buffer, and the step repeats until the root is within the limit.
# Output ports stay on the root net. Clock nets get clock buffers.

proc kit_netlist::loads {instances} {
    set loads [dict create]
    set index 0
    foreach instance $instances {
        lassign $instance name type pins directions
        dict for {pin net} $pins {
            if {[dict exists $directions $pin] && [dict get $directions $pin] eq "input"} {
                dict lappend loads $net [list $index $pin]
            }
        }
        incr index
    }
    return $loads
}

# A one-input kit cell from A to X, named after its output net
proc kit_netlist::single {kit type input output role} {
    variable rails
    set pins [dict create]
    foreach pin [dict get $kit $type] {
        if {[dict exists $rails $pin]} {
            dict set pins $pin [dict get $rails $pin]
        } elseif {$pin eq "A"} {
            dict set pins $pin $input
        } elseif {$pin eq "X"} {
            dict set pins $pin $output
        } else {
            error "$role $type has an extra pin $pin"
        }
    }
    return [list X$output $type $pins {A input X output}]
}

proc kit_netlist::buffer {instances ports kit limit} {
    variable clockPins
    variable clockBuf
    variable dataBuf

    if {$limit < 2} {
        error "fan-out limit $limit is below 2"
    }
    foreach type [list $clockBuf $dataBuf] {
        if {![dict exists $kit $type] || "A" ni [dict get $kit $type] || "X" ni [dict get $kit $type]} {
            error "buffer $type is not a kit cell with pins A and X"
        }
    }

    set fixed [dict create]
    foreach port $ports {
        lassign $port net direction
        if {$direction eq "output"} {
            dict incr fixed $net
        }
    }

    set loads [loads $instances]
    foreach net [lsort -dictionary [dict keys $loads]] {
        set pending [dict get $loads $net]
        set extra [expr {[dict exists $fixed $net] ? [dict get $fixed $net] : 0}]
        if {[llength $pending] + $extra <= $limit} continue
        if {$extra >= $limit} {
            error "net $net drives $extra output ports, over the limit of $limit"
        }

        set type $dataBuf
        foreach load $pending {
            if {[lindex $load 1] in $clockPins} {
                set type $clockBuf
            }
        }

        set level 0
        while {[llength $pending] + $extra > $limit} {
            incr level
            set count [llength $pending]
            set groups [expr {($count + $limit - 1) / $limit}]
            set next {}
            set start 0
            for {set group 0} {$group < $groups} {incr group} {
                set size [expr {$count / $groups + ($group < $count % $groups)}]
                set branch ${net}_b${level}_$group
                foreach load [lrange $pending $start [expr {$start + $size - 1}]] {
                    lassign $load index pin
                    set instance [lindex $instances $index]
                    lset instances $index 2 [dict replace [lindex $instance 2] $pin $branch]
                }
                lappend instances [single $kit $type $net $branch buffer]
                lappend next [list [expr {[llength $instances] - 1}] A]
                incr start $size
            }
            set pending $next
        }
    }
    return $instances
}

# ----------------------------------------------------------------------------
# Input delay cells
# ----------------------------------------------------------------------------
# Each input port whose name, less its bit number, is listed passes the
# listed kit cell before its loads, as the flow places it.

proc kit_netlist::delay {instances ports kit cells} {
    set moved [dict create]
    foreach port $ports {
        lassign $port net direction
        regexp {^(.*?)(\d*)$} $net -> field
        if {$direction ne "input" || ![dict exists $cells $field]} {
            continue
        }
        set type [dict get $cells $field]
        if {![dict exists $kit $type] || "A" ni [dict get $kit $type] || "X" ni [dict get $kit $type]} {
            error "delay cell $type is not a kit cell with pins A and X"
        }
        set delayed ${net}_d
        set index 0
        foreach instance $instances {
            lassign $instance name cellType pins directions
            dict for {pin node} $pins {
                if {$node eq $net && [dict exists $directions $pin]
                        && [dict get $directions $pin] eq "input"} {
                    dict set pins $pin $delayed
                }
            }
            lset instances $index 2 $pins
            incr index
        }
        lappend instances [single $kit $type $net $delayed "delay cell"]
        dict set moved $field 1
    }
    foreach field [dict keys $cells] {
        if {![dict exists $moved $field]} {
            error "no input port $field for its delay cell"
        }
    }
    return $instances
}

proc kit_netlist::read_delays {path} {
    set interpreter [interp create -safe]
    set text [textfile::read $path]
    $interpreter eval $text
    if {![$interpreter eval {info exists input_delay}]} {
        interp delete $interpreter
        error "$path sets no input_delay"
    }
    set cells [$interpreter eval {set input_delay}]
    interp delete $interpreter
    if {[llength $cells] % 2} {
        error "$path: input_delay is not a list of input and cell"
    }
    return $cells
}

# ----------------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------------

proc kit_netlist::wrap {words {width 90}} {
    set lines {}
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line "+"
        }
        set line [expr {$line eq "" ? $word : "$line $word"}]
    }
    lappend lines $line
    return [join $lines \n]
}

proc kit_netlist::spice {top ports instances kit} {
    set names {}
    foreach port $ports {
        lappend names [lindex $port 0]
    }
    foreach rail {vdd vss} {
        if {$rail in $names} {
            error "port $rail collides with a supply name"
        }
    }

    set text "* $top : kit cells from Yosys, generated by kit_netlist.tcl\n\n"
    append text [wrap [concat .subckt $top $names vdd vss]] \n
    foreach instance $instances {
        lassign $instance name type pins
        set words [list $name]
        foreach pin [dict get $kit $type] {
            lappend words [dict get $pins $pin]
        }
        lappend words $type
        append text [wrap $words] \n
    }
    append text ".ends $top\n"
    return $text
}

proc kit_netlist::convert {jsonText kit top limit {delays {}}} {
    set design [read_design $jsonText $top]
    set names [name_nets $design]
    set instances [instances $design $names $kit]
    set instances [delay $instances [dict get $design ports] $kit $delays]
    set instances [buffer $instances [dict get $design ports] $kit $limit]
    return [spice $top [dict get $design ports] $instances $kit]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc kit_netlist::main {arguments} {
    set options [dict create -fanout 16]
    if {[llength $arguments] % 2} {
        error "usage: kit_netlist.tcl -json FILE -kit FILE -top NAME -o FILE ?-fanout N? ?-delay FILE?"
    }
    foreach {key value} $arguments {
        if {$key ni {-json -kit -top -o -fanout -delay}} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    foreach key {-json -kit -top -o} {
        if {![dict exists $options $key]} {
            error "missing option $key"
        }
    }

    set jsonText [textfile::read [dict get $options -json]]
    set kit [read_kit [dict get $options -kit]]
    set delays {}
    if {[dict exists $options -delay]} {
        set delays [read_delays [dict get $options -delay]]
    }
    set text [convert $jsonText $kit [dict get $options -top] [dict get $options -fanout] $delays]

    set output [dict get $options -o]
    set channel [open $output.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.tmp $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit_netlist::main $argv} message]} {
        puts stderr "kit_netlist: $message"
        exit 1
    }
}
