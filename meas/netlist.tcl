# ============================================================================
# netlist.tcl : subcircuits and capacitors of extracted netlists
# ============================================================================

namespace eval netlist {
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# A SPICE number with an optional scale suffix. Letters after the scale are
# a unit and are ignored, as ngspice does.
proc netlist::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} \
              $text -> mantissa scale]} {
        error "\"$text\" is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

# Element lines of one subcircuit, each as a list of its fields, with
# continuation lines joined and comments dropped
proc netlist::elements {text subcircuit} {
    set subcircuit [string tolower $subcircuit]
    set inside 0
    set found  0
    set result {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first  [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [string tolower [lindex $fields 1]] eq $subcircuit} {
            set inside 1
            set found  1
            continue
        }
        if {!$inside || $first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        lappend result $fields
    }
    if {!$found} {
        error "no subcircuit $subcircuit in the netlist"
    }
    return $result
}

# Capacitors of one subcircuit, each as its two nets in lower case and its
# value in F
proc netlist::capacitors {text subcircuit} {
    set result {}
    foreach fields [elements $text $subcircuit] {
        if {![string match -nocase c* [lindex $fields 0]]} {
            continue
        }
        lassign $fields name one two value
        if {$value eq ""} {
            error "capacitor $name of $subcircuit has no value"
        }
        lappend result [list [string tolower $one] [string tolower $two] [number $value]]
    }
    return $result
}
