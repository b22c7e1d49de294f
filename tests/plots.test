# ============================================================================
# plots.test : data of the datasheet plots from hand-made runs
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases plots]
set work  [file join $root build tests plots]
file delete -force $work
file mkdir $work
source [file join $root scripts plots.tcl]

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------

test plots-1.1 {model figures of each corner, in corner order} -body {
    plots::model [file join $cases run] [file join $work model]
} -result {{tt 1.312 1.351 -2.89} {ss 2.040 2.183 -6.55} {ff 1.061 1.019 4.12}}

test plots-1.2 {the data file holds the three names in order} -body {
    plots::model [file join $cases run] [file join $work model]
    lindex [split [slurp [file join $work model model.dat]] \n] 2
} -result {ss 2.040 2.183 -6.55}

test plots-1.3 {a corner without its error fails} -body {
    set run [file join $work model_missing]
    spit [file join $run spec model tt run.log] "model_tcq_ns = 1.3\ntcq_ns = 1.35\n"
    plots::model $run [file join $work model_missing]
} -returnCodes error -match glob -result {*tt: no figure tcq_error_pct}

test plots-1.4 {a garbled figure fails} -body {
    set run [file join $work model_garbled]
    spit [file join $run spec model tt run.log] "model_tcq_ns = 1.3\ntcq_ns = fast\ntcq_error_pct = 2\n"
    plots::model $run [file join $work model_garbled]
} -returnCodes error -match glob -result {*run.log: tcq_ns is "fast", not a number}

test plots-1.6 {a command bench's command.log is read} -body {
    set run [file join $work model_command]
    spit [file join $run spec model ss command.log] "model_tcq_ns = 2.151\ntcq_ns = 2.087\ntcq_error_pct = 3.05\n"
    plots::model $run [file join $work model_command]
} -result {{ss 2.151 2.087 3.05}}

test plots-1.7 {a corner with no log fails} -body {
    set run [file join $work model_empty]
    file mkdir [file join $run spec model tt]
    plots::model $run [file join $work model_empty]
} -returnCodes error -match glob -result {*tt: no run.log or command.log}

test plots-1.5 {a run without the model bench fails} -body {
    plots::model [file join $work nothing] [file join $work nothing]
} -returnCodes error -match glob -result {*spec/model: no model run}

# ----------------------------------------------------------------------------
# Write margin samples
# ----------------------------------------------------------------------------

proc samples {name values} {
    set run [file join $::work $name]
    set n 0
    foreach value $values {
        spit [file join $run spec wmargin ss_sample_[incr n] run.log] \
            "vwl_flip            =  1.0e+00\nmargin_mv = $value\n"
    }
    return $run
}

test plots-2.1 {count, mean, sigma of a sample and the mean less 4 sigma} -body {
    rounded [plots::wmargin [samples wm_up {100 200 300 400 500}] [file join $work wm_up]]
} -result {5.0000 300.0000 158.1139 -332.4555}

test plots-2.2 {the same samples in the other order} -body {
    rounded [plots::wmargin [samples wm_down {500 400 300 200 100}] [file join $work wm_down]]
} -result {5.0000 300.0000 158.1139 -332.4555}

test plots-2.3 {a gap in the samples fails} -body {
    set run [samples wm_gap {100 200 300}]
    file delete -force [file join $run spec wmargin ss_sample_2]
    plots::wmargin $run [file join $work wm_gap]
} -returnCodes error -match glob -result {*ss_sample_2/run.log: no such log, the samples have a gap}

test plots-2.4 {a sample without its figure fails} -body {
    set run [samples wm_cut {100 200 300}]
    spit [file join $run spec wmargin ss_sample_3 run.log] "vwl_flip = 1.0\n"
    plots::wmargin $run [file join $work wm_cut]
} -returnCodes error -match glob -result {*ss_sample_3/run.log: no figure margin_mv}

# ----------------------------------------------------------------------------
# Standby current
# ----------------------------------------------------------------------------
# Every instance at 1 nA makes 474 instances in each state. The cell is the
# mean of its two states, so they are set apart to catch a sum.

proc blockleak {name total} {
    set lines {}
    foreach figure {cell_zero lbl predec wldrv wldrvw wldrvw_sel dec_off_00
            dec_off_01 dec_off_10 dec_off_11 dec_on_00 dec_on_01 dec_on_10 dec_on_11
            gbl gbl_reset wrdrv wrdrv_write wrdrv_reset rden rden_reset wren
            wren_write wren_reset ctrl ctrl_write ctrl_reset} {
        lappend lines "idd_${figure}_na        =  1.000000e+00"
    }
    lappend lines "idd_cell_one_na        =  3.000000e+00"
    set total [expr {$total + 256}]
    foreach state {read write reset} {
        lappend lines "total_${state}_na       =  $total"
    }
    set path [file join $::work $name run.log]
    spit $path "[join $lines \n]\n"
    return $path
}

test plots-3.1 {block currents by state, counted as the bench counts them} -body {
    set table [plots::block_currents [blockleak bl_known 474]]
    list [lindex $table 0] [lindex $table 4] [lindex $table 5] [llength $table]
} -result {{diereg_cell 512.0 512.0 512.0} {diereg_wldrvw 16.0 16.0 16.0} {diereg_dec 48.0 48.0 48.0} 11}

test plots-3.2 {blocks that disagree with the bench's total fail} -body {
    plots::block_currents [blockleak bl_double 948]
} -returnCodes error -match glob -result {*the blocks add up to 730.0 nA read, the bench to 1204}

test plots-3.3 {entries in the bench's order, beside the block sums} -body {
    set standby [file join $work standby post.log]
    spit $standby [join {
        "idd_read_na = 57.805" "idd_read_settled_na = 30.125" "idd_read_drift_pct = 1.200"
        "idd_write_na = 69.668" "idd_write_settled_na = 31.500" "idd_write_drift_pct = 1.900"
        "idd_reset_na = 32.391" "idd_reset_settled_na = 32.250" "idd_reset_drift_pct = 0.100"
        "idd_na = 69.668" "idd_settled_na = 32.250"} \n]\n
    lassign [plots::standby [blockleak bl_entries 474] [list $standby] [file join $work standby]] \
        table entries settled
    list $entries $settled [lrange [split [slurp [file join $work standby standby_entries.dat]] \n] 1 3]
} -result {{32.391 57.805 69.668} {32.250 30.125 31.500} {{reset 32.391 32.250 730.000} {read 57.805 30.125 730.000} {write 69.668 31.500 730.000}}}

test plots-3.4 {a standby log without an entry fails} -body {
    set standby [file join $work standby_cut post.log]
    spit $standby "idd_reset_na = 32.391\nidd_read_na = 57.805\n"
    plots::standby [blockleak bl_cut 474] [list $standby] [file join $work standby_cut]
} -returnCodes error -match glob -result {*post.log: no figure idd_write_na}

test plots-3.5 {a standby log without a settled current fails} -body {
    set standby [file join $work standby_unsettled post.log]
    spit $standby "idd_reset_na = 32.391\nidd_read_na = 57.805\nidd_write_na = 69.668\nidd_reset_settled_na = 32.250\nidd_read_settled_na = 30.125\n"
    plots::standby [blockleak bl_unsettled 474] [list $standby] [file join $work standby_unsettled]
} -returnCodes error -match glob -result {*post.log: no figure idd_write_settled_na}

# ----------------------------------------------------------------------------
# Read path
# ----------------------------------------------------------------------------
# Each node steps 0.1 ns after the one before, from a clock edge at 25 ns.

proc readpath {name stop args} {
    set folder [file join $::work $name]
    set header "time v(clk) v(xdut.xporta.en_b) v(xdut.xporta.y15) v(xdut.rwla15)\
        v(xdut.xarray.xcol15.la1) v(xdut.xarray.xcol15.xga.nd) v(xdut.xarray.xcol15.gbla) v(qa15)"
    set lines [list $header]
    for {set step 0} {$step * 0.01e-9 <= $stop} {incr step} {
        set time [expr {$step * 0.01e-9}]
        set row [format %.6e $time]
        for {set node 0} {$node < 8} {incr node} {
            set high [expr {$time >= 25e-9 + $node * 0.1e-9}]
            if {$node in {1 4 6}} {
                set high [expr {!$high}]
            }
            append row " " [expr {$high ? 1.62 : 0.0}]
        }
        lappend lines $row
    }
    spit [file join $folder readpath.dat] "[join $lines \n]\n"
    set log {}
    foreach stage {clk enable decode wordline local nand global output} {
        set time [expr {25e-9 + [llength $log] * 0.1e-9 + 0.005e-9}]
        lappend log [format "t_%-16s=  %e" $stage $time]
    }
    foreach {drop} $args {
        set log [lsearch -all -inline -not -glob $log "t_$drop *"]
    }
    spit [file join $folder run.log] "[join $log \n]\n"
    return $folder
}

test plots-4.1 {stage ends from the clock edge} -body {
    plots::readpath [readpath rp_known 30e-9] [file join $work rp_known]
    lrange [split [slurp [file join $work rp_known readpath_stages.dat]] \n] 1 7
} -result {{enable 0.1000} {decode 0.2000} {wordline 0.3000} {local 0.4000} {nand 0.5000} {global 0.6000} {output 0.7000}}

test plots-4.2 {the window starts 1 ns before the edge} -body {
    plots::readpath [readpath rp_window 30e-9] [file join $work rp_window]
    set lines [split [string trim [slurp [file join $work rp_window readpath.dat]]] \n]
    list [lindex $lines 0] [lindex [lindex $lines 1] 0] [lindex [lindex $lines end] 0]
} -result {{# time_ns clk en_b y15 rwla15 la1 nd gbla qa15} -0.9950 3.9950}

test plots-4.3 {a missing stage measure fails} -body {
    plots::readpath [readpath rp_missing 30e-9 local] [file join $work rp_missing]
} -returnCodes error -match glob -result {*run.log: no figure t_local}

test plots-4.4 {a waveform cut before the output fails} -body {
    plots::readpath [readpath rp_cut 25.5e-9] [file join $work rp_cut]
} -returnCodes error -match glob -result {*readpath.dat: truncated at time *}

# ----------------------------------------------------------------------------
# Stack width
# ----------------------------------------------------------------------------
# The edopt cases as a run folder: the least product of the known log lies
# at 1.50 um and its slice is drawn at 1.00 um.

set edchar [file join $work edchar]
file mkdir $edchar
file copy -force [file join $root tests cases edopt_known.txt] [file join $edchar run.log]
file copy -force [file join $root tests cases edopt_known.spice] [file join $edchar cells.spice]

test plots-5.1 {the curve is least at 1 and the marks are in width order} -body {
    plots::stackwidth $edchar [file join $work stackwidth]
    set curve [lrange [split [string trim [slurp [file join $work stackwidth stackwidth.dat]]] \n] 1 end]
    set least [tcl::mathfunc::min {*}[lmap line $curve {lindex $line 1}]]
    set marks [lrange [split [string trim [slurp [file join $work stackwidth stackwidth_points.dat]]] \n] 1 end]
    list [format %.4f $least] [lmap mark $marks {list [lindex $mark 0] [lindex $mark 2]}]
} -result {1.0000 {{1.00 drawn} {1.50 least}}}

test plots-5.2 {a folder without the extracted netlist fails} -body {
    file delete [file join $edchar cells.spice]
    plots::stackwidth $edchar [file join $work stackwidth]
} -returnCodes error -match glob -result {*cells.spice: no such file}

cleanupTests
