# ============================================================================
# model_params.tcl : writes the timed model's per-corner parameters
# ============================================================================

namespace eval params {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable usage   "usage: tclsh scripts/model_params.tcl -runs FOLDER -o FILE ?-corners LIST? ?-access FOLDER?"
    variable corners {tt ss ff sf fs}
    variable figures {
        ENABLE_NS        enable_ns
        DECODE_NS        decode_ns
        WORDLINE_NS      wordline_ns
        LOCAL_NS         local_ns
        NAND_NS          nand_ns
        GLOBAL_NS        global_ns
        OUTPUT_NS        output_ns
        LATCH_ENABLE_NS  latch_enable_ns
        LATCH_NS         latch_ns
        OUTPUT_HOLD_NS   hold_ns
        READ_ENERGY_PJ   read_energy_pj
        STANDBY_NA       standby_na
        STANDBY_READ_NA  standby_read_na
        STANDBY_WRITE_NA standby_write_na
        STANDBY_RESET_NA standby_reset_na
    }
    variable checks {model_tcq_ns tcq_ns tcq_error_pct}

    # Corners at which the sign-off runs the access bench (at both
    # temperature ends). There the output hold is the least of the model
    # bench's and the access bench's, so that the model holds no output
    # longer than the datasheet gives.
    variable accessCorners {ss ff}
}

source [file join $params::root meas pins.tcl]
source [file join $params::root meas textfile.tcl]

# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------

# Figures that the model bench printed at one corner, as a dict. The log is
# the one that the sign-off command keeps for each corner of a command bench.
proc params::load {runs corner} {
    variable figures
    variable checks
    set path [file join $runs spec model $corner command.log]
    if {![file isfile $path]} {
        error "$path: no model bench log for corner $corner"
    }
    set text [textfile::read $path]

    set values {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
            error "$path: $name has the value \"$value\""
        }
        if {[dict exists $values $name]} {
            error "$path: $name is printed twice"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name [concat [dict values $figures] $checks] {
        if {![dict exists $values $name]} {
            error "$path: no $name"
        }
        if {[dict get $values $name] < 0} {
            error "$path: $name is negative"
        }
    }
    return $values
}

# Output holds that the access bench printed at one corner, as a dict of
# run folder name and hold in ns, one entry for each temperature run. The
# log is the one that the sign-off command keeps for each run of a deck
# bench's measurement. Mismatch samples are not read: the access rows run
# none.
proc params::accessHolds {runs corner} {
    set folder [file join $runs spec access]
    set holds {}
    foreach directory [lsort [glob -nocomplain -types d -directory $folder \
                                  $corner ${corner}_temp_*]] {
        set name [file tail $directory]
        if {![regexp "^${corner}(_temp_-?\[0-9.\]+)?\$" $name]} {
            error "$directory: not an access run of corner $corner"
        }
        set path [file join $directory post.log]
        if {![file isfile $path]} {
            error "$path: no access bench log"
        }
        set text [textfile::read $path]
        if {![regexp -line {^\s*hold_ns\s*=\s*(\S+)\s*$} $text -> value]} {
            error "$path: no hold_ns"
        }
        if {![string is double -strict $value] || !($value > 0)} {
            error "$path: hold_ns is \"$value\""
        }
        dict set holds $name [expr {double($value)}]
    }
    return $holds
}

# The output hold of a corner: the model bench's, and at the access bench's
# corners the least of it and every access run there. A corner of the
# access bench without any access run fails.
proc params::outputHold {runs corner values} {
    variable accessCorners
    set hold [dict get $values hold_ns]
    if {$corner ni $accessCorners} {
        return $hold
    }
    set holds [accessHolds $runs $corner]
    if {![dict size $holds]} {
        error "[file join $runs spec access]: no access bench run at corner $corner"
    }
    return [tcl::mathfunc::min $hold {*}[dict values $holds]]
}

# Pin timing of a corner from meas/pins.tcl rather than from a run: the one
# input setup and the corner's input hold, which rst_n also takes as its
# recovery and removal times
proc params::pinTiming {corner} {
    set values [dict create SETUP_IN_NS [pins::setup] HOLD_IN_NS [pins::hold $corner]]
    dict for {parameter value} $values {
        if {![string is double -strict $value] || $value <= 0} {
            error "meas/pins.tcl gives $parameter \"$value\" at corner $corner"
        }
    }
    return $values
}

# ----------------------------------------------------------------------------
# Include file
# ----------------------------------------------------------------------------

# A value with four significant digits, written without an exponent
proc params::format4 {value} {
    if {$value == 0} {
        return 0.0
    }
    set decimals [expr {max(0, 3 - int(floor(log10(abs($value)))))}]
    return [format "%.*f" $decimals $value]
}

proc params::text {runs corners {access ""}} {
    variable figures
    variable accessCorners
    if {$access eq ""} {
        set access $runs
    }
    if {[lindex $corners 0] ne "tt"} {
        error "the corner list must start with tt, the default, not \"[lindex $corners 0]\""
    }
    foreach corner $corners {
        if {[incr seen($corner)] > 1} {
            error "corner $corner is given twice"
        }
        dict set data $corner [load $runs $corner]
    }
    set others [lrange $corners 1 end]

    set rule "// [string repeat = 76]"
    set lines [list $rule \
        "// diereg_params.svh : corner figures of the timed model" \
        $rule \
        "// Generated by scripts/model_params.tcl through make model-params. Do not" \
        "// edit: run make model-params again. The figures come from the model" \
        "// bench (signoff sim signoff/diereg.toml model --corner C --samples 0) at" \
        "// [join $corners {, }], whose block benches simulate the schematic cells and" \
        "// the extracted slice. OUTPUT_HOLD_NS is the least hold over the 32" \
        "// outputs of its whole-macro read, and at [join $accessCorners { and }] the least of that" \
        "// and of the access bench's runs at both temperature ends." \
        "// SETUP_IN_NS and HOLD_IN_NS are the pin timing of meas/pins.tcl. Runs" \
        "// read: $runs[expr {$access ne $runs ? " and $access" : ""}]" \
        "" \
        "// Agreement with the whole-macro read on the extracted slice" \
        "//   corner  model tcq (ns)  macro tcq (ns)  error (%)"]
    foreach corner $corners {
        set values [dict get $data $corner]
        lappend lines [format "//   %-6s  %-14s  %-14s  %s" $corner \
                           [format4 [dict get $values model_tcq_ns]] \
                           [format4 [dict get $values tcq_ns]] \
                           [format %.2f [dict get $values tcq_error_pct]]]
    }

    # One parameter a figure, selected by corner: the model bench's figures,
    # then the pin timing
    set parameters {}
    foreach corner $corners {
        foreach {parameter name} $figures {
            dict set parameters $parameter $corner [dict get $data $corner $name]
        }
        dict set parameters OUTPUT_HOLD_NS $corner [outputHold $access $corner [dict get $data $corner]]
        dict for {parameter value} [pinTiming $corner] {
            dict set parameters $parameter $corner $value
        }
    }
    dict for {parameter values} $parameters {
        lappend lines "" "localparam real $parameter ="
        foreach corner $others {
            lappend lines [format "    CORNER == %-4s ? %s :" "\"$corner\"" \
                               [format4 [dict get $values $corner]]]
        }
        lappend lines "                     [format4 [dict get $values tt]];"
    }

    set known [join [lmap corner $corners {format "CORNER == \"%s\"" $corner}] " ||\n    "]
    lappend lines "" "localparam bit CORNER_KNOWN =" "    $known;"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc params::main {arguments} {
    variable usage
    variable corners
    set runs   ""
    set output ""
    set list   $corners
    set access ""
    if {[llength $arguments] % 2} {
        puts stderr $usage
        return 1
    }
    foreach {option value} $arguments {
        switch -- $option {
            -runs    { set runs $value }
            -o       { set output $value }
            -corners { set list $value }
            -access  { set access $value }
            default  { puts stderr "model_params: unknown option $option\n$usage"; return 1 }
        }
    }
    if {$runs eq "" || $output eq ""} {
        puts stderr $usage
        return 1
    }
    if {[catch {text $runs $list $access} text]} {
        puts stderr "model_params: $text"
        return 1
    }

    # Write through a temporary file so that make never sees half a file
    file mkdir [file dirname $output]
    set channel [open $output.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.part $output
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [params::main $::argv]
}
