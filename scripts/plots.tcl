# ============================================================================
# plots.tcl : data files and gnuplot runs for the datasheet plots
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] meas textfile.tcl]
source [file join [file dirname $here] meas wave.tcl]
source [file join [file dirname $here] meas edopt.tcl]

namespace eval plots {
    variable here   [file dirname [file normalize [info script]]]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable usage  "usage: plots.tcl readpath|wmargin|standby|model|stackwidth ARGS... -out FOLDER"
}

# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------
# Reads "name = value" lines, as ngspice and the post scripts print them.
# A later file overrides an earlier one.

proc plots::figures {args} {
    variable number
    set figures [dict create]
    foreach path $args {
        foreach line [split [textfile::read $path] \n] {
            if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
                if {![regexp "^$number\$" $value]} {
                    error "$path: $name is \"$value\", not a number"
                }
                dict set figures $name $value
            }
        }
    }
    return $figures
}

proc plots::need {figures names where} {
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$where: no figure $name"
        }
        lappend values [dict get $figures $name]
    }
    return $values
}

proc plots::write {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ----------------------------------------------------------------------------
# Read path
# ----------------------------------------------------------------------------
# The stage ends are the bench's own half-supply measures. The window runs
# from 1 ns before the clock edge to 4 ns after it.

namespace eval plots {
    variable nodes {
        clk                          clk
        xdut.xporta.en_b             en_b
        xdut.xporta.y15              y15
        xdut.rwla15                  rwla15
        xdut.xarray.xcol15.la1       la1
        xdut.xarray.xcol15.xga.nd    nd
        xdut.xarray.xcol15.gbla      gbla
        qa15                         qa15
    }
}

proc plots::readpath {folder out} {
    variable nodes
    set log [file join $folder run.log]
    set figures [figures $log]
    set stages {t_clk t_enable t_decode t_wordline t_local t_nand t_global t_output}
    set times [need $figures $stages $log]
    set edge [lindex $times 0]
    set stop [expr {[lindex $times end] + 1.0e-9}]

    set columns [dict keys $nodes]
    set waves [wave::load [file join $folder readpath.dat] -stop $stop -columns $columns]
    set time [wave::column $waves time]
    set first [expr {$edge - 1.0e-9}]
    set last  [expr {$edge + 4.0e-9}]

    set lines [list "# time_ns [join [dict values $nodes]]"]
    for {set i 0} {$i < [llength $time]} {incr i} {
        set t [lindex $time $i]
        if {$t < $first || $t > $last} {
            continue
        }
        set row [format %.4f [expr {($t - $edge) * 1e9}]]
        foreach column $columns {
            append row " " [format %.4f [lindex [wave::column $waves $column] $i]]
        }
        lappend lines $row
    }
    if {[llength $lines] < 20} {
        error "[file join $folder readpath.dat]: too few points around the edge"
    }
    write [file join $out readpath.dat] $lines

    set marks [list "# stage end_ns"]
    foreach name [lrange $stages 1 end] value [lrange $times 1 end] {
        lappend marks "[string range $name 2 end] [format %.4f [expr {($value - $edge) * 1e9}]]"
    }
    write [file join $out readpath_stages.dat] $marks
    return [list [file join $out readpath.dat] [file join $out readpath_stages.dat]]
}

# ----------------------------------------------------------------------------
# Write margin samples
# ----------------------------------------------------------------------------
# Samples must run from 1 without a gap. Sigma is that of a sample (n - 1).

proc plots::wmargin_samples {run} {
    set folder [file join $run spec wmargin]
    set found [glob -nocomplain -directory $folder -type d ss_sample_*]
    if {[llength $found] < 2} {
        error "$folder: fewer than two ss samples"
    }
    set values {}
    for {set n 1} {$n <= [llength $found]} {incr n} {
        set log [file join $folder ss_sample_$n run.log]
        if {![file isfile $log]} {
            error "$log: no such log, the samples have a gap"
        }
        lappend values [lindex [need [figures $log] margin_mv $log] 0]
    }
    return $values
}

proc plots::statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    return [list $count $mean $sigma [expr {$mean - 4 * $sigma}]]
}

proc plots::wmargin {run out} {
    set values [wmargin_samples $run]
    lassign [statistics $values] count mean sigma floor
    write [file join $out wmargin.dat] [list "# margin_mv" {*}$values]
    write [file join $out wmargin_stats.dat] [list \
        "# count mean_mv sigma_mv mean_less_4sigma_mv" \
        [format "%d %.2f %.2f %.2f" $count $mean $sigma $floor]]
    return [list $count $mean $sigma $floor]
}

# ----------------------------------------------------------------------------
# Standby current
# ----------------------------------------------------------------------------
# Instance counts by state, as the blockleak bench sums them. The sums must
# agree with the bench's own totals.

namespace eval plots {
    variable blocks {
        diereg_cell    {read {256 cell} write {256 cell} reset {256 cell}}
        diereg_lbl     {read {64 lbl_na} write {64 lbl_na} reset {64 lbl_na}}
        diereg_gbl     {read {32 gbl_na} write {32 gbl_na} reset {32 gbl_reset_na}}
        diereg_wldrv   {read {32 wldrv_na} write {32 wldrv_na} reset {32 wldrv_na}}
        diereg_wldrvw  {read {16 wldrvw_na} write {15 wldrvw_na 1 wldrvw_sel_na} reset {16 wldrvw_na}}
        diereg_dec     {read {27 dec_off_00_na 9 dec_off_01_na 9 dec_off_10_na 3 dec_off_11_na}
                        write {18 dec_off_00_na 6 dec_off_01_na 6 dec_off_10_na 2 dec_off_11_na
                               9 dec_on_00_na 3 dec_on_01_na 3 dec_on_10_na 1 dec_on_11_na}
                        reset {27 dec_off_00_na 9 dec_off_01_na 9 dec_off_10_na 3 dec_off_11_na}}
        diereg_predec  {read {6 predec_na} write {6 predec_na} reset {6 predec_na}}
        diereg_wrdrv   {read {16 wrdrv_na} write {16 wrdrv_write_na} reset {16 wrdrv_reset_na}}
        diereg_rden    {read {2 rden_na} write {2 rden_na} reset {2 rden_reset_na}}
        diereg_wren    {read {1 wren_na} write {1 wren_write_na} reset {1 wren_reset_na}}
        diereg_ctrl    {read {1 ctrl_na} write {1 ctrl_write_na} reset {1 ctrl_reset_na}}
    }
}

proc plots::block_currents {log} {
    variable blocks
    set figures [figures $log]
    lassign [need $figures {idd_cell_zero_na idd_cell_one_na} $log] zero one
    dict set figures idd_cell [expr {($zero + $one) / 2.0}]

    set table {}
    set sums [dict create read 0.0 write 0.0 reset 0.0]
    dict for {block states} $blocks {
        set row [list $block]
        foreach state {read write reset} {
            set current 0.0
            foreach {count name} [dict get $states $state] {
                set value [lindex [need $figures idd_$name $log] 0]
                set current [expr {$current + $count * $value}]
            }
            lappend row $current
            dict set sums $state [expr {[dict get $sums $state] + $current}]
        }
        lappend table $row
    }

    foreach state {read write reset} {
        set total [lindex [need $figures total_${state}_na $log] 0]
        set sum [dict get $sums $state]
        if {abs($sum - $total) > 1e-3 * abs($total)} {
            error "$log: the blocks add up to $sum nA $state, the bench to $total"
        }
    }
    return $table
}

proc plots::standby {blockleak standby out} {
    set table [block_currents $blockleak]
    set lines [list "# block read_na write_na reset_na"]
    foreach row $table {
        lappend lines [format "%s %.4f %.4f %.4f" {*}$row]
    }
    write [file join $out standby_blocks.dat] $lines

    set figures [figures {*}$standby]
    set where   [lindex $standby end]
    set entries [need $figures {idd_reset_na idd_read_na idd_write_na} $where]
    set settled [need $figures {idd_reset_settled_na idd_read_settled_na idd_write_settled_na} $where]
    set sums {}
    foreach state {reset read write} {
        set index [lsearch {read write reset} $state]
        lappend sums [tcl::mathop::+ {*}[lmap row $table {lindex $row [expr {$index + 1}]}]]
    }
    set lines [list "# entry macro_na settled_na block_sum_na"]
    foreach entry {reset read write} macro $entries end $settled sum $sums {
        lappend lines [format "%s %.3f %.3f %.3f" $entry $macro $end $sum]
    }
    write [file join $out standby_entries.dat] $lines
    return [list $table $entries $settled]
}

# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------

proc plots::model {run out} {
    set order {tt ss ff sf fs}
    set folder [file join $run spec model]
    set corners {}
    foreach path [glob -nocomplain -directory $folder -type d *] {
        set corner [file tail $path]
        if {![string match *sample* $corner]} {
            lappend corners $corner
        }
    }
    if {[llength $corners] == 0} {
        error "$folder: no model run"
    }
    set corners [lsort -command [list apply {{order a b} {
        set i [lsearch $order $a]
        set j [lsearch $order $b]
        if {$i < 0} { set i 99 }
        if {$j < 0} { set j 99 }
        expr {$i == $j ? [string compare $a $b] : $i - $j}
    }} $order] $corners]

    set lines [list "# corner model_tcq_ns tcq_ns tcq_error_pct"]
    set rows {}
    foreach corner $corners {
        # A command bench prints into command.log, a deck into run.log
        set logs [glob -nocomplain -directory [file join $folder $corner] -type f \
                      run.log post.log command.log]
        if {[llength $logs] == 0} {
            error "[file join $folder $corner]: no run.log or command.log"
        }
        set logs [lsort -command {apply {{a b} {
            expr {[file tail $a] eq "run.log" ? -1 : 1}
        }}} $logs]
        set values [need [figures {*}$logs] {model_tcq_ns tcq_ns tcq_error_pct} \
            [file join $folder $corner]]
        lappend rows [list $corner {*}$values]
        lappend lines "$corner [join $values]"
    }
    write [file join $out model.dat] $lines
    return $rows
}

# ----------------------------------------------------------------------------
# Stack width
# ----------------------------------------------------------------------------
# The energy-delay curve of the characterisation run, relative to its least
# value, with the drawn and the least widths marked.

proc plots::stackwidth {folder out} {
    set log [file join $folder run.log]
    set model [edopt::model $log]
    dict with model {}
    set points [edopt::curve $c_load $k_i $k_gd $k_g $vdd $vth $alpha $t_t $edopt::fan_in]
    lassign [edopt::least $points] width minimum

    set lines [list "# width_um product_rel"]
    foreach point $points {
        lappend lines [format "%.2f %.5f" [lindex $point 0] [expr {[lindex $point 1] / $minimum}]]
    }
    write [file join $out stackwidth.dat] $lines

    set at_drawn [edopt::product $c_load $k_i $k_gd $k_g $vdd $vth $alpha $t_t \
        $edopt::fan_in $drawn]
    # the narrower point first, so that its label can sit to its left
    set marks [lsort -real -index 0 [list \
        [format "%.2f 1.0 least" $width] \
        [format "%.2f %.5f drawn" $drawn [expr {$at_drawn / $minimum}]]]]
    write [file join $out stackwidth_points.dat] [list "# width_um product_rel label" {*}$marks]
    return [list [file join $out stackwidth.dat] [file join $out stackwidth_points.dat]]
}

# ----------------------------------------------------------------------------
# gnuplot
# ----------------------------------------------------------------------------

proc plots::gnuplot {script out png variables} {
    variable here
    set settings [list "out='$png'"]
    dict for {name value} $variables {
        lappend settings "$name='$value'"
    }
    exec gnuplot -e [join $settings "; "] [file join $here plots $script] >@stdout 2>@stderr
    if {![file isfile $png] || [file size $png] == 0} {
        error "$png: gnuplot wrote nothing"
    }
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# Each command writes its data files into build and its PNG into -out.

proc plots::main {argv} {
    variable usage
    set out doc/plots
    set data build/plots/data
    set rest {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set arg [lindex $argv $i]
        switch -- $arg {
            -out  { set out  [lindex $argv [incr i]] }
            -data { set data [lindex $argv [incr i]] }
            default { lappend rest $arg }
        }
    }
    set rest [lassign $rest command]
    file mkdir $out

    switch -- $command {
        readpath {
            if {[llength $rest] != 1} { error "usage: plots.tcl readpath RUN_FOLDER" }
            lassign [readpath [lindex $rest 0] $data] waves stages
            gnuplot readpath.gp $out [file join $out readpath.png] \
                [dict create waves $waves stages $stages]
        }
        wmargin {
            if {[llength $rest] != 1} { error "usage: plots.tcl wmargin SIGNOFF_FOLDER" }
            wmargin [lindex $rest 0] $data
            gnuplot wmargin.gp $out [file join $out wmargin.png] \
                [dict create samples [file join $data wmargin.dat] \
                    stats [file join $data wmargin_stats.dat]]
        }
        standby {
            if {[llength $rest] < 2} {
                error "usage: plots.tcl standby BLOCKLEAK_LOG STANDBY_LOG..."
            }
            standby [lindex $rest 0] [lrange $rest 1 end] $data
            gnuplot standby.gp $out [file join $out standby.png] \
                [dict create blocks [file join $data standby_blocks.dat] \
                    entries [file join $data standby_entries.dat]]
        }
        model {
            if {[llength $rest] != 1} { error "usage: plots.tcl model SIGNOFF_FOLDER" }
            model [lindex $rest 0] $data
            gnuplot model.gp $out [file join $out model.png] \
                [dict create data [file join $data model.dat]]
        }
        stackwidth {
            if {[llength $rest] != 1} { error "usage: plots.tcl stackwidth EDCHAR_FOLDER" }
            lassign [stackwidth [lindex $rest 0] $data] curve points
            gnuplot stackwidth.gp $out [file join $out stackwidth.png] \
                [dict create curve $curve points $points]
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
