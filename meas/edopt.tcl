# ============================================================================
# edopt.tcl : energy-delay optimum width of the wide-domino stacks
# ============================================================================

namespace eval edopt {
    namespace export read_figures fit_alpha load_capacitance optimal_width \
        product_width delay energy drawable_width

    # Local bit line load outside the stacks, widths in um
    variable load {
        wire_um         30
        wire_ff_per_um  0.15
        precharge_um    0.84
        keeper_um       0.42
        inverter_um     1.5
        nand_um         1.5
    }

    variable minimum_width 0.42
}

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
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![string match k_* $name] && ![string match i_wl* $name]
                && ![string match t_t* $name] && $name ne "supply_v"} {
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
# Fixed load on the local bit line
# ----------------------------------------------------------------------------
# Each gate's width is taken as half nfet and half pfet_01v8_hvt, since the
# inverter and the NAND2 are not yet sized.

proc edopt::load_capacitance {k_gd_pfet k_g_nfet k_g_pfet} {
    variable load
    foreach name {k_gd_pfet k_g_nfet k_g_pfet} {
        positive $name [set $name]
    }
    set gate [expr {($k_g_nfet + $k_g_pfet) / 2.0}]
    dict with load {
        return [expr {$wire_um * $wire_ff_per_um
            + $k_gd_pfet * ($precharge_um + $keeper_um)
            + $gate * ($inverter_um + $nand_um)}]
    }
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

# Equation 4.19, with the keeper's drain inside c_load
proc edopt::optimal_width {c_load k_i k_gd vdd vth alpha t_t n} {
    check_model $c_load $k_i $k_gd $vdd $vth $alpha $t_t $n
    set slope [slope_capacitance $k_i $vdd $vth $alpha $t_t]
    return [expr {$c_load / ($slope + $n * $k_gd)}]
}

# Least energy-delay product of the same energy and delay model, for comparison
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
# Figures from a characterisation run
# ----------------------------------------------------------------------------

proc edopt::report {path} {
    set figures [read_figures $path]
    set vdd [positive supply_v [figure $figures supply_v]]
    set k_i [figure $figures k_i_ua_per_um]
    set k_gd [figure $figures k_gd_ff_per_um]
    set k_g [figure $figures k_g_ff_per_um]
    set t_t [figure $figures t_t_ps]

    lassign [wl_sweep $figures] volts currents
    set fit [fit_alpha $volts $currents]
    set alpha [dict get $fit alpha]
    set vth [dict get $fit vth]

    set c_load [load_capacitance [figure $figures k_gd_pfet_ff_per_um] \
        $k_g [figure $figures k_g_pfet_hvt_ff_per_um]]

    set lines {}
    lappend lines [list alpha $alpha]
    lappend lines [list vth_v $vth]
    lappend lines [list fit_rms_pct [expr {100.0 * [dict get $fit rms]}]]
    lappend lines [list slope_ff_per_um [slope_capacitance $k_i $vdd $vth $alpha $t_t]]
    lappend lines [list c_load_ff $c_load]
    foreach n {4 8 16} {
        lappend lines [list wopt_n${n}_um \
            [optimal_width $c_load $k_i $k_gd $vdd $vth $alpha $t_t $n]]
    }

    # sensitivity at n = 8
    set k_i_footer2 [figure $figures k_i_footer2_ua_per_um]
    lappend lines [list wopt_n8_step_um \
        [optimal_width $c_load $k_i $k_gd $vdd $vth $alpha 0 8]]
    lappend lines [list wopt_n8_slow_edge_um \
        [optimal_width $c_load $k_i $k_gd $vdd $vth $alpha [expr {2 * $t_t}] 8]]
    lappend lines [list wopt_n8_footer2_um \
        [optimal_width $c_load $k_i_footer2 $k_gd $vdd $vth $alpha $t_t 8]]
    lappend lines [list wedp_n8_um \
        [product_width $c_load $k_i $k_gd $k_g $vdd $vth $alpha $t_t 8]]

    set wopt [optimal_width $c_load $k_i $k_gd $vdd $vth $alpha $t_t 8]
    set width [drawable_width $wopt]
    lappend lines [list width_um $width]

    # the chosen width against the least product
    set wedp [product_width $c_load $k_i $k_gd $k_g $vdd $vth $alpha $t_t 8]
    set delay [delay $c_load $k_i $k_gd $vdd $vth $alpha $t_t 8 $width]
    set energy [energy $c_load $k_gd $k_g $vdd 8 $width]
    set least [expr {[delay $c_load $k_i $k_gd $vdd $vth $alpha $t_t 8 $wedp]
        * [energy $c_load $k_gd $k_g $vdd 8 $wedp]}]
    lappend lines [list delay_n8_ps $delay]
    lappend lines [list energy_n8_fj $energy]
    lappend lines [list edp_excess_pct [expr {100.0 * ($delay * $energy / $least - 1.0)}]]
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
