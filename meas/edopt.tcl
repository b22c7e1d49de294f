# ============================================================================
# edopt.tcl : energy-delay optimum width of the wide-domino stacks
# ============================================================================

namespace eval edopt {
    namespace export read_figures fit_alpha slice_load optimal_width \
        product_width delay energy drawable_width curve

    variable fan_in        8
    variable minimum_width 0.42

    # Widths of the evaluated curve, in um
    variable sweep {0.42 3.00 0.01}
}

source [file join [file dirname [file normalize [info script]]] textfile.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

proc edopt::number {name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$name is not a number: \"$value\""
    }
    return $value
}

proc edopt::positive {name value} {
    number $name $value
    if {$value <= 0} {
        error "$name must be positive: $value"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Figures printed by the characterisation deck
# ----------------------------------------------------------------------------
# A line that names a figure but holds no finite number is an error. An echo
# of a vector that a failed measurement never set prints the name alone.

proc edopt::read_figures {path} {
    set figures [dict create]
    foreach line [split [textfile::read $path] \n] {
        if {![regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![regexp {^(k_|i_wl|t_t|c_)} $name] && $name ne "supply_v"} {
            continue
        }
        dict set figures $name [number $name $value]
    }
    return $figures
}

proc edopt::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name is missing"
    }
    return [dict get $figures $name]
}

# Word line voltages and stack currents, from figures i_wlNNN_ua at NNN/100 of the supply
proc edopt::wl_sweep {figures} {
    set supply [positive supply_v [figure $figures supply_v]]
    set points {}
    dict for {name value} $figures {
        if {[regexp {^i_wl(\d{3})_ua$} $name -> share]} {
            lappend points [list [expr {$supply * [scan $share %d] / 100.0}] $value]
        }
    }
    set points [lsort -real -index 0 $points]
    set volts {}
    set currents {}
    foreach point $points {
        lappend volts [lindex $point 0]
        lappend currents [lindex $point 1]
    }
    return [list $volts $currents]
}

# ----------------------------------------------------------------------------
# Alpha-power law fit
# ----------------------------------------------------------------------------
# I = k (V - Vth)^alpha, least squares on the logarithms. The residual is
# searched over Vth by golden section between zero and the lowest voltage.

proc edopt::fit_residual {volts currents vth} {
    set count [llength $volts]
    set xs {}
    set ys {}
    foreach volt $volts current $currents {
        lappend xs [expr {log($volt - $vth)}]
        lappend ys [expr {log($current)}]
    }
    set xmean [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set ymean [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $xmean) ** 2}]
        set sxy [expr {$sxy + ($x - $xmean) * ($y - $ymean)}]
    }
    set alpha [expr {$sxy / $sxx}]
    set residual 0.0
    foreach x $xs y $ys {
        set residual [expr {$residual + ($y - $ymean - $alpha * ($x - $xmean)) ** 2}]
    }
    return [list $residual $alpha]
}

proc edopt::fit_alpha {volts currents} {
    if {[llength $volts] != [llength $currents]} {
        error "voltage and current lists differ in length"
    }
    if {[llength $volts] < 3} {
        error "an alpha-power fit needs at least three points"
    }
    foreach volt $volts current $currents {
        positive "word line voltage" $volt
        positive "stack current" $current
    }
    set lowest [tcl::mathfunc::min {*}$volts]
    if {[llength [lsort -unique -real $volts]] != [llength $volts]} {
        error "word line voltages repeat"
    }

    # golden section on the threshold
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set low 0.0
    set high [expr {$lowest * (1.0 - 1e-6)}]
    for {set step 0} {$step < 200} {incr step} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[lindex [fit_residual $volts $currents $left] 0]
                < [lindex [fit_residual $volts $currents $right] 0]} {
            set high $right
        } else {
            set low $left
        }
    }
    set vth [expr {($low + $high) / 2.0}]
    lassign [fit_residual $volts $currents $vth] residual alpha
    set rms [expr {sqrt($residual / [llength $volts])}]
    return [dict create alpha $alpha vth $vth rms $rms]
}

# ----------------------------------------------------------------------------
# Extracted slice
# ----------------------------------------------------------------------------
# The drawn stack width is that of the devices between lbla and a read word
# line. Every capacitor on lbla is wiring, split by the net at its other end.

proc edopt::slice_load {path} {
    set text [textfile::read $path]
    if {[catch {
        set elements   [netlist::elements $text diereg_slice]
        set capacitors [netlist::capacitors $text diereg_slice]
    } message]} {
        error "$path: $message"
    }

    set widths {}
    foreach fields $elements {
        lassign [string tolower $fields] name drain gate source
        if {[string index $name 0] eq "x" && [regexp {^rwla\d+$} $gate]
                && "lbla" in [list $drain $source]} {
            if {![regexp -nocase {\mw=(\S+)} [join $fields] -> width]} {
                error "$path: stack $name has no width"
            }
            lappend widths [netlist::number $width]
        }
    }

    set wire [dict create ground 0.0 other_line 0.0 rest 0.0]
    foreach capacitor $capacitors {
        lassign $capacitor one two value
        if {"lbla" ni [list $one $two]} {
            continue
        }
        set other [expr {$one eq "lbla" ? $two : $one}]
        set part rest
        if {$other eq "vss"} {
            set part ground
        } elseif {$other eq "lblb"} {
            set part other_line
        }
        dict set wire $part [expr {[dict get $wire $part] + $value * 1e15}]
    }

    if {[llength $widths] == 0} {
        error "$path: no read stack on lbla"
    }
    if {[llength [lsort -unique -real $widths]] != 1} {
        error "$path: read stacks differ in width: $widths"
    }
    dict set wire stacks [llength $widths]
    dict set wire width [lindex $widths 0]
    return $wire
}

# ----------------------------------------------------------------------------
# Optimum width
# ----------------------------------------------------------------------------
# Units are fF, uA/um, ps and V, so the slope term comes out in aF/um.

proc edopt::slope_capacitance {k_i vdd vth alpha t_t} {
    set share [expr {0.5 - (1.0 - $vth / $vdd) / (1.0 + $alpha)}]
    return [expr {$share * $t_t * 2.0 * $k_i / $vdd * 1e-3}]
}

proc edopt::check_model {c_load k_i k_gd vdd vth alpha t_t n} {
    foreach name {c_load k_i k_gd vdd alpha} {
        positive $name [set $name]
    }
    number vth $vth
    number t_t $t_t
    if {$vth < 0 || $vth >= $vdd} {
        error "vth must lie between zero and the supply: $vth"
    }
    if {$t_t < 0} {
        error "t_t must not be negative: $t_t"
    }
    if {![string is integer -strict $n] || $n < 1} {
        error "fan-in must be a positive integer: \"$n\""
    }
}

# Equation 4.19, with the keeper's drain inside c_load, for comparison
proc edopt::optimal_width {c_load k_i k_gd vdd vth alpha t_t n} {
    check_model $c_load $k_i $k_gd $vdd $vth $alpha $t_t $n
    set slope [slope_capacitance $k_i $vdd $vth $alpha $t_t]
    return [expr {$c_load / ($slope + $n * $k_gd)}]
}

# Least energy-delay product of the model, in closed form
proc edopt::product_width {c_load k_i k_gd k_g vdd vth alpha t_t n} {
    check_model $c_load $k_i $k_gd $vdd $vth $alpha $t_t $n
    positive k_g $k_g
    set slope [slope_capacitance $k_i $vdd $vth $alpha $t_t]
    set switched [expr {$n * $k_gd + $k_g}]
    return [expr {$c_load / sqrt($switched * ($slope + $n * $k_gd))}]
}

# Evaluation delay in ps and switched energy in fJ of the same model
proc edopt::delay {c_load k_i k_gd vdd vth alpha t_t n width} {
    check_model $c_load $k_i $k_gd $vdd $vth $alpha $t_t $n
    positive width $width
    set share [expr {0.5 - (1.0 - $vth / $vdd) / (1.0 + $alpha)}]
    return [expr {$share * $t_t
        + 1e3 * ($n * $k_gd * $width + $c_load) * $vdd / (2.0 * $k_i * $width)}]
}

proc edopt::energy {c_load k_gd k_g vdd n width} {
    foreach name {c_load k_gd k_g vdd width} {
        positive $name [set $name]
    }
    return [expr {$vdd ** 2 * ($c_load + ($n * $k_gd + $k_g) * $width)}]
}

# Up to the 0.01 um grid, never below the minimum width
proc edopt::drawable_width {width} {
    variable minimum_width
    positive width $width
    set grid [expr {ceil($width * 100.0 - 1e-6) / 100.0}]
    return [format %.2f [expr {max($grid, $minimum_width)}]]
}

# ----------------------------------------------------------------------------
# Evaluated curve
# ----------------------------------------------------------------------------
# Energy-delay product in fJ ps at each width of the sweep

proc edopt::product {c_load k_i k_gd k_g vdd vth alpha t_t n width} {
    expr {[delay $c_load $k_i $k_gd $vdd $vth $alpha $t_t $n $width]
        * [energy $c_load $k_gd $k_g $vdd $n $width]}
}

proc edopt::curve {c_load k_i k_gd k_g vdd vth alpha t_t n} {
    variable sweep
    lassign $sweep first last step
    set points {}
    set count [expr {round(($last - $first) / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set width [format %.2f [expr {$first + $i * $step}]]
        lappend points [list $width \
            [product $c_load $k_i $k_gd $k_g $vdd $vth $alpha $t_t $n $width]]
    }
    return $points
}

proc edopt::least {points} {
    set best [lindex $points 0]
    foreach point $points {
        if {[lindex $point 1] < [lindex $best 1]} {
            set best $point
        }
    }
    if {$best eq [lindex $points 0] || $best eq [lindex $points end]} {
        error "the least product lies at the end of the sweep: [lindex $best 0] um"
    }
    return $best
}

# ----------------------------------------------------------------------------
# Figures from a characterisation run
# ----------------------------------------------------------------------------
# The load is the measured local bit line less its eight stack drains, and
# the edge is the macro's read word line. The netlist is the run's own,
# beside its log.

proc edopt::model {path {netlist ""}} {
    variable fan_in
    if {$netlist eq ""} {
        set netlist [file join [file dirname $path] cells.spice]
    }
    set figures [read_figures $path]
    set slice [slice_load $netlist]
    if {[dict get $slice stacks] != $fan_in} {
        error "$netlist: [dict get $slice stacks] stacks on lbla, not $fan_in"
    }
    set model [dict create \
        vdd   [positive supply_v [figure $figures supply_v]] \
        k_i   [figure $figures k_i_ua_per_um] \
        k_gd  [figure $figures k_gd_ff_per_um] \
        k_g   [figure $figures k_g_ff_per_um] \
        t_t   [figure $figures t_t_wl_ps] \
        drawn [dict get $slice width] \
        slice $slice figures $figures]

    lassign [wl_sweep $figures] volts currents
    set fit [fit_alpha $volts $currents]
    dict set model alpha [dict get $fit alpha]
    dict set model vth [dict get $fit vth]
    dict set model rms [dict get $fit rms]

    set c_lbl [positive c_lbl_ff [figure $figures c_lbl_ff]]
    set stacks [expr {$fan_in * [dict get $model k_gd] * [dict get $model drawn]}]
    dict set model c_lbl $c_lbl
    dict set model c_stacks $stacks
    dict set model c_load [positive "load less the stacks" [expr {$c_lbl - $stacks}]]
    return $model
}

proc edopt::report {path {netlist ""}} {
    variable fan_in
    set model [model $path $netlist]
    dict with model {}
    set n $fan_in
    set wire [expr {[dict get $slice ground] + [dict get $slice other_line]
        + [dict get $slice rest]}]

    set lines {}
    lappend lines [list alpha $alpha]
    lappend lines [list vth_v $vth]
    lappend lines [list fit_rms_pct [expr {100.0 * $rms}]]
    lappend lines [list stack_width_drawn_um $drawn]
    lappend lines [list c_wire_ff $wire]
    lappend lines [list c_wire_ground_ff [dict get $slice ground]]
    lappend lines [list c_wire_other_line_ff [dict get $slice other_line]]
    lappend lines [list c_wire_rest_ff [dict get $slice rest]]
    lappend lines [list c_stacks_ff $c_stacks]
    lappend lines [list c_devices_ff [expr {$c_load - $wire}]]
    lappend lines [list c_load_ff $c_load]
    lappend lines [list edge_ps $t_t]
    lappend lines [list slope_ff_per_um [slope_capacitance $k_i $vdd $vth $alpha $t_t]]
    foreach fan {4 8 16} {
        lappend lines [list wedp_n${fan}_um \
            [product_width $c_load $k_i $k_gd $k_g $vdd $vth $alpha $t_t $fan]]
    }
    lappend lines [list weq419_n8_um [optimal_width $c_load $k_i $k_gd $vdd $vth $alpha $t_t $n]]

    # sensitivity at n = 8
    set chain [figure $figures t_t_ps]
    set footer2 [figure $figures k_i_footer2_ua_per_um]
    lappend lines [list wedp_n8_step_um \
        [product_width $c_load $k_i $k_gd $k_g $vdd $vth $alpha 0 $n]]
    lappend lines [list wedp_n8_chain_edge_um \
        [product_width $c_load $k_i $k_gd $k_g $vdd $vth $alpha $chain $n]]
    lappend lines [list wedp_n8_slow_edge_um \
        [product_width $c_load $k_i $k_gd $k_g $vdd $vth $alpha [expr {2 * $t_t}] $n]]
    lappend lines [list wedp_n8_footer2_um \
        [product_width $c_load $footer2 $k_gd $k_g $vdd $vth $alpha $t_t $n]]

    # the width and both excesses from one curve
    set points [curve $c_load $k_i $k_gd $k_g $vdd $vth $alpha $t_t $n]
    lassign [least $points] width minimum
    set at_drawn [product $c_load $k_i $k_gd $k_g $vdd $vth $alpha $t_t $n $drawn]
    lappend lines [list width_um $width]
    lappend lines [list width_move_pct [expr {100.0 * ($width - $drawn) / $drawn}]]
    lappend lines [list delay_n8_ps [delay $c_load $k_i $k_gd $vdd $vth $alpha $t_t $n $width]]
    lappend lines [list energy_n8_fj [energy $c_load $k_gd $k_g $vdd $n $width]]
    lappend lines [list drawn_delay_n8_ps [delay $c_load $k_i $k_gd $vdd $vth $alpha $t_t $n $drawn]]
    lappend lines [list drawn_energy_n8_fj [energy $c_load $k_gd $k_g $vdd $n $drawn]]
    lappend lines [list drawn_edp_excess_pct [expr {100.0 * ($at_drawn / $minimum - 1.0)}]]
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] == 1} {
        set path [lindex $::argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "usage: tclsh meas/edopt.tcl RUN_LOG"
        exit 2
    }
    if {[catch {edopt::report $path} lines]} {
        puts stderr "edopt: $lines"
        exit 1
    }
    foreach line $lines {
        lassign $line name value
        puts [format "%s = %.6g" $name $value]
    }
}
