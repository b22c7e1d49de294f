# ============================================================================
# edopt.test : energy-delay optimum width cases
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas edopt.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Equation 4.19
# ----------------------------------------------------------------------------
# Share 0.5 - 0.75/3 = 0.25, slope 0.25 * 100 ps * 2 * 100 uA/um / 2 V = 2.5 fF/um

test optimal-hand {hand-computed optimum, 13 fF over 2.5 + 4 fF/um} -body {
    near [edopt::optimal_width 13 100 1 2 0.5 2 100 4] 2.0 1e-12
} -result 1

test optimal-factor-two {the slope term carries 2 K_I / VDD, not K_I / VDD} -body {
    set width [edopt::optimal_width 5 100 0.25 2 0.5 2 100 2]
    list [near $width [expr {5.0 / 3.0}] 1e-12] [near $width [expr {5.0 / 1.75}] 1e-3]
} -result {1 0}

test optimal-fan-in {with a step input the width halves as the fan-in doubles} -body {
    set four [edopt::optimal_width 10 100 1 1.8 0.5 1.3 0 4]
    set eight [edopt::optimal_width 10 100 1 1.8 0.5 1.3 0 8]
    near [expr {$four / $eight}] 2.0 1e-12
} -result 1

test optimal-falls {the width falls as the fan-in grows, with a real edge} -body {
    set widths {}
    foreach n {4 8 16} {
        lappend widths [edopt::optimal_width 8.6 199 0.68 1.8 0.76 1.01 71.5 $n]
    }
    expr {[lindex $widths 0] > [lindex $widths 1] && [lindex $widths 1] > [lindex $widths 2]}
} -result 1

test optimal-garbage {a non-numeric constant fails} -body {
    edopt::optimal_width 13 abc 1 2 0.5 2 100 4
} -returnCodes error -match glob -result {k_i is not a number*}

test optimal-fan-in-zero {a fan-in of zero fails} -body {
    edopt::optimal_width 13 100 1 2 0.5 2 100 0
} -returnCodes error -match glob -result {fan-in must be*}

test optimal-threshold {a threshold above the supply fails} -body {
    edopt::optimal_width 13 100 1 2 2.5 2 100 4
} -returnCodes error -match glob -result {vth must lie*}

test product-hand {least energy-delay product, 8.76 / sqrt(9 * 10.5)} -body {
    near [edopt::product_width 8.76 100 1 1 2 0.5 2 100 8] \
        [expr {8.76 / sqrt(9 * 10.5)}] 1e-12
} -result 1

test delay-hand {25 ps of input slope and 1000 * 20 fF * 2 V / 200 uA} -body {
    near [edopt::delay 12 100 1 2 0.5 2 100 8 1] 225.0 1e-9
} -result 1

test energy-hand {4 V^2 over 12 fF and 9 fF of stacks} -body {
    near [edopt::energy 12 1 1 2 8 1] 84.0 1e-9
} -result 1

test product-least {the product is least at product_width} -body {
    set width [edopt::product_width 8.6 199 0.68 1.26 1.8 0.76 1.01 71.5 8]
    set products {}
    foreach scale {0.95 1.0 1.05} {
        set trial [expr {$width * $scale}]
        lappend products [expr {[edopt::delay 8.6 199 0.68 1.8 0.76 1.01 71.5 8 $trial]
            * [edopt::energy 8.6 0.68 1.26 1.8 8 $trial]}]
    }
    expr {[lindex $products 1] < [lindex $products 0]
        && [lindex $products 1] < [lindex $products 2]}
} -result 1

# ----------------------------------------------------------------------------
# Alpha-power fit
# ----------------------------------------------------------------------------

proc power_law {k vth alpha volts} {
    set currents {}
    foreach volt $volts {
        lappend currents [expr {$k * ($volt - $vth) ** $alpha}]
    }
    return $currents
}

set volts {0.9 0.99 1.08 1.17 1.26 1.35 1.44 1.53 1.62 1.71 1.8}

test fit-known {a known power law is recovered} -body {
    set fit [edopt::fit_alpha $volts [power_law 50 0.4 1.3 $volts]]
    list [near [dict get $fit alpha] 1.3 1e-4] [near [dict get $fit vth] 0.4 1e-4]
} -result {1 1}

test fit-order {the fit does not depend on the order of the points} -body {
    set currents [power_law 50 0.4 1.3 $volts]
    set forward [edopt::fit_alpha $volts $currents]
    set backward [edopt::fit_alpha [lreverse $volts] [lreverse $currents]]
    near [dict get $forward vth] [dict get $backward vth] 1e-9
} -result 1

test fit-negative {a negative current fails} -body {
    edopt::fit_alpha {1.0 1.4 1.8} {10 -20 30}
} -returnCodes error -match glob -result {stack current must be positive*}

test fit-short {two points are too few} -body {
    edopt::fit_alpha {1.4 1.8} {20 30}
} -returnCodes error -match glob -result {*at least three points}

# ----------------------------------------------------------------------------
# Extracted slice
# ----------------------------------------------------------------------------

set netlist [file join $here cases edopt_known.spice]

test slice-known {stacks and wiring of the synthetic extraction} -body {
    set load [edopt::slice_load $netlist]
    list [dict get $load stacks] [dict get $load width] \
        [near [dict get $load ground] 2.0 1e-9] \
        [near [dict get $load other_line] 1.0 1e-9] \
        [near [dict get $load rest] 0.5 1e-9]
} -result {8 1.0 1 1 1}

test slice-missing {a netlist without the slice fails} -body {
    set path [makeFile ".subckt other a b\nC0 a b 1f\n.ends\n" other.spice]
    edopt::slice_load $path
} -returnCodes error -match glob -result {*other.spice: no subcircuit diereg_slice in the netlist}

test slice-mixed {stacks of two widths fail} -body {
    set path [makeFile [string map {"w=1 l=0.15\nX1" "w=1.2 l=0.15\nX1"} \
        [tcltest::viewFile $netlist]] mixed.spice]
    edopt::slice_load $path
} -returnCodes error -match glob -result {*read stacks differ in width*}

test slice-garbled {a capacitance with no number fails} -body {
    set path [makeFile [string map {"C2 lbla lblb 1f" "C2 lbla lblb one"} \
        [tcltest::viewFile $netlist]] garbled.spice]
    edopt::slice_load $path
} -returnCodes error -match glob -result {*garbled.spice: "one" is not a number}

# ----------------------------------------------------------------------------
# Curve and grid
# ----------------------------------------------------------------------------

test curve-closed-form {the least point of the curve is the closed form on the grid} -body {
    set curve [edopt::curve 14.58 100 1 1 2 0.5 2 100 8]
    lassign [edopt::least $curve] width
    list $width [format %.2f [edopt::product_width 14.58 100 1 1 2 0.5 2 100 8]]
} -result {1.50 1.50}

test curve-bound {the excess at x = W / W_opt stays within (x + 1/x - 2) / 4} -body {
    set curve [edopt::curve 17.7 199 0.68 1.26 1.8 0.76 1.01 246 8]
    lassign [edopt::least $curve] width minimum
    set checks {}
    foreach trial {0.6 0.99 1.3 2.5} {
        set x [expr {$trial / [edopt::product_width 17.7 199 0.68 1.26 1.8 0.76 1.01 246 8]}]
        set excess [expr {[edopt::product 17.7 199 0.68 1.26 1.8 0.76 1.01 246 8 $trial]
            / $minimum - 1.0}]
        lappend checks [expr {$excess > 0 && $excess <= ($x + 1.0 / $x - 2.0) / 4.0 + 1e-4}]
    }
    set checks
} -result {1 1 1 1}

test curve-edge {a least product at the end of the sweep fails} -body {
    edopt::least [edopt::curve 100 100 1 1 2 0.5 2 100 8]
} -returnCodes error -match glob -result {the least product lies at the end*}


test grid-up {widths round up to the 0.01 um grid} -body {
    list [edopt::drawable_width 0.983879] [edopt::drawable_width 0.99] \
        [edopt::drawable_width 1.1] [edopt::drawable_width 0.581]
} -result {0.99 0.99 1.10 0.59}

test grid-minimum {no width below 0.42 um} -body {
    edopt::drawable_width 0.3
} -result 0.42

test grid-garbage {a width of zero fails} -body {
    edopt::drawable_width 0
} -returnCodes error -match glob -result {width must be positive*}

# ----------------------------------------------------------------------------
# Whole log
# ----------------------------------------------------------------------------
# The known log holds an exact power law (alpha 2, vth 0.5 V at 2 V), unit
# capacitances and a 100 ps word line, so the slope term is 2.5 fF/um. Its
# line carries 22.58 fF with eight 1 um stacks, so C'_L is 14.58 fF and the
# least product lies at 14.58 / sqrt(9 * 10.5) = 1.4998 um.

proc figure_of {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return [lindex $line 1]
        }
    }
    error "no $name"
}

test log-known {the known log gives the hand-computed width} -body {
    set lines [edopt::report [file join $here cases edopt_known.txt] $netlist]
    list [near [figure_of $lines c_load_ff] 14.58 1e-9] \
        [near [figure_of $lines wedp_n8_um] [expr {14.58 / sqrt(9 * 10.5)}] 1e-6] \
        [near [figure_of $lines weq419_n8_um] [expr {14.58 / 10.5}] 1e-6] \
        [figure_of $lines width_um] \
        [near [figure_of $lines width_move_pct] 50.0 1e-9] \
        [expr {[figure_of $lines drawn_edp_excess_pct] > 0}]
} -result {1 1 1 1.50 1 1}

test log-truncated {a log cut short fails} -body {
    edopt::report [file join $here cases edopt_truncated.txt] $netlist
} -returnCodes error -result {figure t_t_wl_ps is missing}

test log-garbled {a figure with no number fails} -body {
    edopt::report [file join $here cases edopt_garbled.txt] $netlist
} -returnCodes error -match glob -result {k_i_ua_per_um is not a number*}

test log-nan {a figure printed as nan fails} -body {
    set path [makeFile "supply_v = 1.8\nk_i_ua_per_um = nan\n" nan.log]
    edopt::read_figures $path
} -returnCodes error -match glob -result {k_i_ua_per_um is not a number*}

test log-missing {a missing log fails} -body {
    edopt::report [file join $here cases no_such.log] $netlist
} -returnCodes error -match glob -result {*no_such.log: no such file}

test script-exit {the script exits non-zero on a truncated log} -body {
    set script [file join $here .. meas edopt.tcl]
    catch {exec tclsh $script [file join $here cases edopt_truncated.txt]}
} -result 1

cleanupTests
