# ============================================================================
# model.tcl : model parameters from block benches, and their check
# ============================================================================

namespace eval model {
    variable here  [file dirname [file normalize [info script]]]
    variable root  [file dirname $here]
    variable usage "usage: tclsh meas/model.tcl"

    # Block benches in run order. Each stage is a figure, the node and edge
    # that start it, the node and edge that end it, and the time in ns from
    # which the start is searched. The charge window is in ns, and count is
    # the number of such blocks that a read of one port switches.
    variable blocks {
        enable {
            stages {
                enable_ns        {clk rise en_b fall 0}
                latch_enable_ns  {clk rise lea rise 0}
            }
            stop 11.0 charge {0.5 11.0} count 1
        }
        decode {
            stages {
                decode_ns        {en_b fall y15 rise 0}
            }
            stop 11.0 charge {0.5 11.0} count 1
        }
        wordline {
            stages {
                wordline_ns      {y15 rise rwl15 rise 0}
            }
            stop 11.0 charge {0.5 11.0} count 1
        }
        slice {
            stages {
                local_ns         {rwl15 rise la1 fall 0}
                nand_ns          {la1 fall xga.nd rise 0}
            }
            stop 11.0 charge {0.5 11.0} count 16
        }
        gbl {
            stages {
                global_ns        {xga.nd rise gbl fall 0}
                output_ns        {gbl fall q rise 0}
                latch_ns         {lea rise q fall 10}
            }
            stop 21.0 charge {0.5 10.5} count 16
        }
    }

    # Model clock to data out, as the timed model adds it up
    variable rise {enable_ns decode_ns wordline_ns local_ns nand_ns global_ns output_ns}
    variable fall {latch_enable_ns latch_ns}

    # Slice nets whose extracted capacitance stands in for the rows of slices
    # that a bench does not hold
    variable sliceNets {slice_pch_cap pcha_b slice_ftr_cap ftra slice_rwl_cap rwla7}

    # Reference read: the pattern, the outputs of bit 15 whose clock to
    # output the stage sum models, and every output, whose least hold the
    # model takes as the access bench does
    variable pattern   model
    variable outputs   {qa15 qb15}
    variable held      {}
    foreach port {a b} {
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend held q$port$bit
        }
    }
    unset port bit
}

source [file join $model::here textfile.tcl]
source [file join $model::here netlist.tcl]
source [file join $model::here wave.tcl]
source [file join $model::here crossing.tcl]
source [file join $model::here readout.tcl]

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Names of the subcircuits that a netlist defines
proc model::subcircuits {text} {
    set names {}
    foreach {match name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# A deck with its includes inlined, each relative path taken from the file
# that names it. A subcircuit that the netlist supplies (the extracted slice,
# the cells listed for the bench) is dropped, as is every .end but the deck's
# own.
proc model::expand {path cells {nested 0}} {
    set path  [file normalize $path]
    set lines {}
    set skip  ""
    foreach line [split [textfile::read $path] \n] {
        if {$skip ne ""} {
            if {[regexp -nocase {^\s*\.ends\M} $line]} {
                set skip ""
            }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]
                && [string tolower $name] in $cells} {
            set skip $name
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> file]} {
            if {[file pathtype $file] eq "relative"} {
                set file [file join [file dirname $path] $file]
            }
            lappend lines "* from [file normalize $file]" {*}[expand $file $cells 1]
            continue
        }
        if {$nested && [regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        lappend lines $line
    }
    if {$skip ne ""} {
        error "$path: subcircuit $skip has no .ends"
    }
    return $lines
}

# Run deck of a bench: its title line, the corner's header and the bench's
# cells, then the bench with its includes inlined
proc model::deck {bench header netlist params} {
    set cells [subcircuits [textfile::read $netlist]]
    set body  [expand $bench $cells]
    set lines [list [lindex $body 0] ".include $header" ".include $netlist"]
    dict for {name value} $params {
        lappend lines [format ".param %s=%.6g" $name $value]
    }
    return [join [concat $lines [lrange $body 1 end]] \n]
}

# Total capacitance on each named net of a subcircuit, both ends counted
proc model::netCaps {text subcircuit nets} {
    foreach net $nets {
        set total($net) 0.0
    }
    foreach capacitor [netlist::capacitors $text $subcircuit] {
        lassign $capacitor one two value
        foreach net $nets {
            if {[string tolower $net] in [list $one $two]} {
                set total($net) [expr {$total($net) + $value}]
            }
        }
    }
    set result {}
    foreach net $nets {
        if {$total($net) <= 0} {
            error "net $net of $subcircuit has no extracted capacitance"
        }
        lappend result $net $total($net)
    }
    return $result
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
# ngspice reports many errors and goes on in batch mode, so the log is read
# as well as the exit code.

proc model::simulate {name text} {
    set directory $::env(SIGNOFF_DIR)
    set deck [file join $directory $name.sp]
    set log  [file join $directory $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel

    set init [file join $directory .spiceinit]
    if {![file exists $init]} {
        set channel [open $init w]
        puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
        close $channel
    }

    # The decks write their waveforms in the folder that ngspice runs in
    set start [pwd]
    cd $directory
    set code [catch {
        exec env SPICE_USERINIT_DIR=$directory ngspice -b $deck >$log 2>@1
    } result]
    cd $start
    set output [textfile::read $log]
    foreach line [split $output \n] {
        if {[regexp -nocase {\m(pp)?error\M|fatal|timestep too small|aborted|singular matrix} $line]} {
            error "$name: $line (log in $log)"
        }
    }
    if {$code} {
        error "$name: ngspice failed: $result (log in $log)"
    }
    return $output
}

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

# Delay in ns from the first crossing of one node at half supply, in its
# direction and not before the given time, to the first crossing of the
# other node after it
proc model::stage {wave vdd spec} {
    lassign $spec from fromEdge to toEdge after
    set times [lmap time [wave::column $wave time] {expr {$time * 1e9}}]
    set half  [expr {$vdd / 2.0}]
    set start [lindex [crossing::times $times [wave::column $wave $from] $half $fromEdge $after] 0]
    if {$start eq ""} {
        error "[dict get $wave path]: $from has no $fromEdge after $after ns"
    }
    set end [lindex [crossing::times $times [wave::column $wave $to] $half $toEdge $start] 0]
    if {$end eq ""} {
        error "[dict get $wave path]: $to has no $toEdge after $from's at [format %.4f $start] ns"
    }
    return [expr {$end - $start}]
}

# Charge in fC that a supply delivers over a window in ns. ngspice gives the
# current into the source's positive node, so a delivering supply reads
# negative.
proc model::charge {wave current window} {
    lassign $window from to
    set times  [lmap time [wave::column $wave time] {expr {$time * 1e9}}]
    set values [wave::column $wave $current]
    set mean   [readout::mean $times $values $from $to]
    set charge [expr {-$mean * ($to - $from) * 1e6}]
    if {$charge <= 0} {
        error [format "%s: %s delivers no charge from %g to %g ns" \
                   [dict get $wave path] $current $from $to]
    }
    return $charge
}

# Stage delays and charge of one block bench from its waveform file
proc model::block {name path vdd} {
    variable blocks
    set block   [dict get $blocks $name]
    set columns {}
    dict for {figure spec} [dict get $block stages] {
        lappend columns [lindex $spec 0] [lindex $spec 2]
    }
    lappend columns i(vdut)
    set wave [wave::load $path -stop [expr {[dict get $block stop] * 1e-9}] \
                  -columns [lsort -unique $columns]]
    set result {}
    dict for {figure spec} [dict get $block stages] {
        dict set result $figure [stage $wave $vdd $spec]
    }
    dict set result charge_fc [charge $wave i(vdut) [dict get $block charge]]
    return $result
}

# Clock to output of bit 15 and output hold of all 32 outputs, as a dict of
# tcq_ns and hold_ns. Clock to output is the worst over the read of a 1 and
# the read of a 0 that follows it, and each output of bit 15 must end its
# read at the level read. The output hold is measured as the access bench
# does (readout::release): the least time after edge 2 at which an output
# that held 1 from the read of edge 1 (word 15 is FFFF) falls below the
# hold level. No edge follows edge 2, so the stop time bounds both searches
# after it.
proc model::reference {path vdd} {
    variable pattern
    variable outputs
    variable held
    set edges [pattern::edges [pattern::get $pattern]]
    set stop  [pattern::stop [pattern::get $pattern]]
    set wave  [wave::load $path -stop [expr {$stop * 1e-9}] -columns [list clk {*}$held]]
    set times [lmap time [wave::column $wave time] {expr {$time * 1e9}}]
    set half  [expr {$vdd / 2.0}]

    set clock [crossing::times $times [wave::column $wave clk] $half rise]
    if {[llength $clock] != [llength $edges]} {
        error "$path: clk has [llength $clock] rising edges, the $pattern pattern [llength $edges]"
    }

    # Edge 1 reads word 15 and edge 2 word 0
    set worst ""
    foreach k {1 2} level {rise fall} {
        set start [lindex $clock $k]
        set end   [expr {$k + 1 < [llength $clock] ? [lindex $clock $k+1] : $stop}]
        foreach output $outputs {
            set events [crossing::events $times [wave::column $wave $output] $half $start $end]
            if {$events eq ""} {
                error [format "%s: %s does not %s after the edge at %.3f ns" $path $output $level $start]
            }
            lassign [lrange $events end-1 end] time direction
            if {$direction ne $level} {
                error [format "%s: %s ends the read of edge %d with a %s" $path $output $k $direction]
            }
            set delay [expr {$time - $start}]
            if {$worst eq "" || $delay > $worst} {
                set worst $delay
            }
        }
    }

    # Output hold at edge 2, over every output, each of which held a 1 from
    # edge 1
    set run [dict create path $path wave $wave times $times vdd $vdd edges [list {*}$clock $stop]]
    set hold ""
    foreach output $held {
        if {![regexp {^q([ab])([0-9]+)$} $output -> port bit]} {
            error "output $output is not a data output"
        }
        set delay [readout::release $run 2 $port $bit]
        if {$delay eq ""} {
            error "$path: $output does not move after the edge at [format %.3f [lindex $clock 2]] ns"
        }
        if {$hold eq "" || $delay < $hold} {
            set hold $delay
        }
    }
    if {$hold <= 0} {
        error "$path: an output that held 1 moves [format %.4f $hold] ns after edge 2, before it"
    }
    return [dict create tcq_ns $worst hold_ns $hold]
}

# Standby totals that the block leakage bench prints, in nA
proc model::standby {log} {
    set result {}
    foreach {figure name} {standby_read_na total_read_na standby_write_na total_write_na
                           standby_reset_na total_reset_na} {
        set pattern "^\\s*$name\\s*=\\s*(\\S+)"
        if {![regexp -line -nocase $pattern $log -> value]
                || ![regexp "^$wave::number\$" $value]} {
            error "the block leakage log has no value of $name"
        }
        if {$value <= 0} {
            error "$name is $value nA, not a leakage current"
        }
        dict set result $figure $value
    }
    dict set result standby_na [tcl::mathfunc::max {*}[dict values $result]]
    return $result
}

# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------
# Energy in pJ is the supply times the charge of each block, counted as
# often as a read of one port switches it.

proc model::figures {stages charges vdd reference} {
    variable rise
    variable fall
    variable blocks
    foreach name [concat $rise $fall] {
        if {![dict exists $stages $name]} {
            error "no $name from the block benches"
        }
    }
    set tcqRise 0.0
    foreach name $rise {
        set tcqRise [expr {$tcqRise + [dict get $stages $name]}]
    }
    set tcqFall 0.0
    foreach name $fall {
        set tcqFall [expr {$tcqFall + [dict get $stages $name]}]
    }
    set tcq [expr {max($tcqRise, $tcqFall)}]
    if {$reference <= 0} {
        error "the reference clock to output is $reference ns"
    }

    set energy 0.0
    dict for {name block} $blocks {
        if {![dict exists $charges $name]} {
            error "no charge from the $name bench"
        }
        set energy [expr {$energy + [dict get $block count] * [dict get $charges $name]}]
    }
    set energy [expr {$energy * $vdd * 1e-3}]

    return [dict create tcq_rise_ns $tcqRise tcq_fall_ns $tcqFall model_tcq_ns $tcq \
                tcq_ns $reference \
                tcq_error_pct [expr {100.0 * abs($tcq - $reference) / $reference}] \
                read_energy_pj $energy]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc model::environment {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD \"$vdd\" is not a supply voltage"
    }
    return [expr {double($vdd)}]
}

proc model::run {} {
    variable root
    variable blocks
    variable sliceNets
    set vdd     [environment]
    set header  $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set figures {}

    # Extracted slice rows
    set params {}
    set caps [netCaps [textfile::read $netlist] diereg_slice [dict values $sliceNets]]
    dict for {param net} $sliceNets {
        dict set params $param [dict get $caps $net]
    }

    # Block benches
    set stages  {}
    set charges {}
    foreach name [dict keys $blocks] {
        set text [deck [file join $root bench model $name.sp] $header $netlist $params]
        simulate $name $text
        set result [block $name [file join $::env(SIGNOFF_DIR) $name.dat] $vdd]
        dict set charges $name [dict get $result charge_fc]
        dict unset result charge_fc
        set stages [dict merge $stages $result]
    }

    # Standby, block by block
    set text    [deck [file join $root bench blockleak.sp] $header $netlist {}]
    set standby [standby [simulate blockleak $text]]

    # Whole-macro reference
    set text [deck [file join $root bench model reference.sp] $header $netlist {}]
    simulate reference $text
    set reference [reference [file join $::env(SIGNOFF_DIR) reference.dat] $vdd]

    set figures [figures $stages $charges $vdd [dict get $reference tcq_ns]]
    dict set figures hold_ns [dict get $reference hold_ns]
    return [list $stages $charges $figures $standby]
}

proc model::main {arguments} {
    variable usage
    if {[llength $arguments]} {
        puts stderr $usage
        return 1
    }
    if {[catch {run} result]} {
        puts stderr "model: $result"
        return 1
    }
    lassign $result stages charges figures standby
    dict for {name value} $stages {
        puts [format "%s = %.4f" $name $value]
    }
    dict for {name value} $charges {
        puts [format "charge_%s_fc = %.2f" $name $value]
    }
    dict for {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
    dict for {name value} $standby {
        puts [format "%s = %.3f" $name $value]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [model::main $::argv]
}
