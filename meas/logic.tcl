# ============================================================================
# logic.tcl : runs the Icarus testbenches of the model
# ============================================================================

namespace eval logic {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable seeds {1 2}
    variable usage "usage: tclsh meas/logic.tcl ?WORKDIR?"
    variable sources {model/diereg.sv rtl/diereg_ctrl.sv}

    # Directed cases, each a count of failures over the five corners
    variable cases {reset_from_zero pin_windows fen_windows output_hold}
}

source [file join [file dirname [file normalize [info script]]] textfile.tcl]

# ----------------------------------------------------------------------------
# Report lines
# ----------------------------------------------------------------------------
# A bench ends with "logic: done". Every figure that it prints is a line
# "logic: NAME = COUNT", given once.

proc logic::parse {text names} {
    set figures [dict create]
    set done 0
    foreach line [split $text \n] {
        if {![string match "logic:*" $line]} {
            continue
        }
        if {[string trim $line] eq "logic: done"} {
            set done 1
            continue
        }
        if {![regexp {^logic: (\w[\w ]*?) = (\S+)\s*$} $line -> name value]} {
            error "unreadable report line \"$line\""
        }
        if {![string is integer -strict $value] || $value < 0} {
            error "$name is not a count: \"$value\""
        }
        if {[dict exists $figures $name]} {
            error "$name is reported twice"
        }
        dict set figures $name $value
    }
    if {!$done} {
        error "the bench did not finish (no \"logic: done\" line)"
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "the bench reported no $name"
        }
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc logic::compile {work top bench} {
    variable root
    variable sources
    set image [file join $work $top.vvp]
    set files [list [file join $root $bench]]
    foreach source $sources {
        lappend files [file join $root $source]
    }
    exec iverilog -g2012 -Wall -Wno-timescale -I [file join $root model] -s $top \
        -o $image {*}$files 2>@1
    return $image
}

proc logic::simulate {work image log args} {
    set code [catch {exec vvp -n $image {*}$args > [file join $work $log] 2>@1} message]
    set text [textfile::read [file join $work $log]]
    if {$code} {
        error "vvp $image $args failed: $message"
    }
    return $text
}

proc logic::main {arguments} {
    variable usage
    variable seeds
    variable cases
    if {[llength $arguments] > 1} {
        error $usage
    }
    if {[llength $arguments] == 1} {
        set work [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
    } else {
        error $usage
    }
    file mkdir $work
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }

    # Self-checking bench, one run for each seed
    set image [compile $work diereg_tb bench/diereg_tb.sv]
    set failures 0
    set checks 0
    foreach seed $seeds {
        set text [simulate $work $image diereg_tb_seed$seed.log +seed=$seed]
        set figures [parse $text {failures checks}]
        incr failures [dict get $figures failures]
        incr checks [dict get $figures checks]
        puts "seed $seed: [dict get $figures checks] checks, [dict get $figures failures] failures"
        foreach line [split $text \n] {
            if {[string match "FAIL*" $line]} {
                puts $line
            }
        }
    }
    if {$checks == 0} {
        error "the bench made no checks"
    }

    # Directed cases at each corner's own windows, counted with the bench
    set image [compile $work diereg_cases_tb bench/diereg_cases_tb.sv]
    set text [simulate $work $image diereg_cases_tb.log]
    set figures [parse $text [concat {failures checks} $cases]]
    if {[dict get $figures checks] == 0} {
        error "the directed cases made no checks"
    }
    set sum 0
    foreach name $cases {
        incr sum [dict get $figures $name]
    }
    if {$sum != [dict get $figures failures]} {
        error "the directed cases report [dict get $figures failures] failures, their counts $sum"
    }
    incr failures [dict get $figures failures]
    incr checks [dict get $figures checks]
    set caseFigures $figures
    puts "cases: [dict get $figures checks] checks, [dict get $figures failures] failures"
    foreach line [split $text \n] {
        if {[string match "FAIL*" $line]} {
            puts $line
        }
    }

    # Reset test
    set image [compile $work diereg_reset_tb bench/diereg_reset_tb.sv]
    set text [simulate $work $image diereg_reset_tb.log]
    set figures [parse $text {unknown_outputs {reset samples}}]
    if {[dict get $figures {reset samples}] == 0} {
        error "the reset test took no samples"
    }
    foreach line [split $text \n] {
        if {[string match "unknown *" $line]} {
            puts $line
        }
    }

    puts "checks = $checks"
    puts "failures = $failures"
    foreach name $cases {
        puts "$name = [dict get $caseFigures $name]"
    }
    puts "unknown_outputs = [dict get $figures unknown_outputs]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main $argv} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
