# ============================================================================
# wave.tcl : reader of ngspice wrdata waveform files
# ============================================================================

namespace eval wave {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable row    "^\[ \t\]*(?:$number\[ \t\]+)*$number\[ \t\]*\$"
}

source [file join [file dirname [file normalize [info script]]] textfile.tcl]

# ----------------------------------------------------------------------------
# Column names
# ----------------------------------------------------------------------------

# ngspice writes node voltages as v(name) or as the bare name.
proc wave::normalize {name} {
    set name [string tolower $name]
    if {[regexp {^v\((.+)\)$} $name -> inner]} {
        return $inner
    }
    return $name
}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
# -stop is the time, in the file's unit, that the run must have reached.
# -columns keeps only the named columns besides time, and each must exist.

proc wave::load {path args} {
    variable row

    set stop    ""
    set wanted  ""
    foreach {option value} $args {
        switch -- $option {
            -stop    { set stop $value }
            -columns { set wanted $value }
            default  { error "unknown option \"$option\"" }
        }
    }
    if {[llength $args] % 2} {
        error "option \"[lindex $args end]\" has no value"
    }
    if {$stop ne "" && ![string is double -strict $stop]} {
        error "stop time \"$stop\" is not a number"
    }

    set text [textfile::read $path]

    # Header
    if {[string trim $text] eq ""} {
        error "$path: empty waveform file"
    }
    if {[string index $text end] ne "\n"} {
        error "$path: truncated in its last row"
    }
    set lines [split [string trimright $text "\n"] "\n"]
    set names [lmap name [regexp -all -inline {\S+} [lindex $lines 0]] {normalize $name}]
    if {[lindex $names 0] ne "time"} {
        error "$path: the first column is \"[lindex $names 0]\", not time"
    }
    foreach name $names {
        if {[incr seen($name)] > 1} {
            error "$path: column $name appears twice"
        }
    }

    # Columns kept
    if {$wanted eq ""} {
        set wanted [lrange $names 1 end]
    }
    set keep [list time 0]
    foreach name $wanted {
        set name [normalize $name]
        set i [lsearch -exact $names $name]
        if {$i < 0} {
            error "$path: no column $name"
        }
        lappend keep $name $i
    }
    foreach {name i} $keep {
        set column($name) {}
    }

    # Rows
    set width [llength $names]
    set lineNumber 1
    set lastTime ""
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        if {![regexp -- $row $line]} {
            error "$path: line $lineNumber is not a row of numbers"
        }
        if {[llength $line] != $width} {
            error "$path: line $lineNumber has [llength $line] columns, the header $width"
        }
        set time [lindex $line 0]
        if {$lastTime ne "" && $time <= $lastTime} {
            error "$path: time does not increase at line $lineNumber"
        }
        set lastTime $time
        foreach {name i} $keep {
            lappend column($name) [lindex $line $i]
        }
    }

    if {[llength $column(time)] < 2} {
        error "$path: fewer than two rows"
    }
    if {$stop ne "" && $lastTime < $stop - 1e-6 * abs($stop)} {
        error "$path: truncated at time $lastTime, before the stop time $stop"
    }

    set columns {}
    foreach {name i} $keep {
        dict set columns $name $column($name)
    }
    return [dict create path $path names [dict keys $columns] columns $columns]
}

# ----------------------------------------------------------------------------
# Access
# ----------------------------------------------------------------------------

proc wave::names {wave} {
    return [dict get $wave names]
}

proc wave::column {wave name} {
    set name [normalize $name]
    if {![dict exists $wave columns $name]} {
        error "[dict get $wave path]: no column $name"
    }
    return [dict get $wave columns $name]
}
