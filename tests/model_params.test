# ============================================================================
# model_params.test : per-corner parameter include of the timed model
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests model_params]
source [file join $root scripts model_params.tcl]
file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------------
# Synthetic run folders
# ----------------------------------------------------------------------------
# Every figure of a corner is its base value times the corner's factor, so a
# value that lands in another corner's branch shows.

set names {enable_ns decode_ns wordline_ns local_ns nand_ns global_ns output_ns
           latch_enable_ns latch_ns read_energy_pj standby_na standby_read_na
           standby_write_na standby_reset_na model_tcq_ns tcq_ns tcq_error_pct
           hold_ns}
set factors {tt 1.0 ss 1.5 ff 0.75 sf 1.25 fs 0.8}

proc runs {name {edit {}}} {
    set folder [file join $::work $name]
    dict for {corner factor} $::factors {
        set directory [file join $folder spec model $corner]
        file mkdir $directory
        set lines {}
        set k 0
        foreach figure $::names {
            lappend lines [format "%s = %.6f" $figure [expr {(0.19853 + 0.5 * [incr k]) * $factor}]]
        }
        if {[dict exists $edit $corner]} {
            set lines [apply [list lines [dict get $edit $corner]] $lines]
        }
        set channel [open [file join $directory command.log] w]
        puts $channel "model: a line that is not a figure"
        puts $channel [join $lines \n]
        close $channel
    }
    # Access runs at both temperature ends of ss and ff, each hold longer
    # than the model bench's, so that the model bench's hold stands
    foreach corner {ss ff} {
        foreach temp {0 70} {
            access $folder ${corner}_temp_$temp 50.0
        }
    }
    return $folder
}

# One access run's measurement log, as the sign-off command keeps it
proc access {folder name hold} {
    set directory [file join $folder spec access $name]
    file mkdir $directory
    set channel [open [file join $directory post.log] w]
    puts $channel "tcq_ns = 1.0000"
    if {$hold ne ""} {
        puts $channel "hold_ns = $hold"
    }
    close $channel
}

proc block {text parameter} {
    set lines [split $text \n]
    set first [lsearch $lines "localparam real $parameter ="]
    return [lrange $lines $first [expr {$first + 5}]]
}

# ----------------------------------------------------------------------------
# Known values
# ----------------------------------------------------------------------------

test params-1.1 {one parameter, each corner in its own branch, tt the default} {
    block [params::text [runs good] {tt ss ff sf fs}] ENABLE_NS
} [list {localparam real ENABLE_NS =} \
       {    CORNER == "ss" ? 1.048 :} \
       {    CORNER == "ff" ? 0.5239 :} \
       {    CORNER == "sf" ? 0.8732 :} \
       {    CORNER == "fs" ? 0.5588 :} \
       {                     0.6985;}]

test params-1.2 {large values keep four digits without an exponent} {
    lindex [block [params::text [runs good] {tt ss ff sf fs}] STANDBY_RESET_NA] 1
} {    CORNER == "ss" ? 10.80 :}

test params-1.3 {four significant digits} {
    list [params::format4 1855.3] [params::format4 0.0012346] [params::format4 5.47634]
} {1855 0.001235 5.476}

test params-1.4 {every figure has a parameter, and the corner check ends the file} {
    set text [params::text [runs good] {tt ss ff sf fs}]
    list [regexp -all {localparam real [A-Z_]+ =} $text] \
         [lrange [split [string trimright $text] \n] end-5 end]
} [list 17 [list {localparam bit CORNER_KNOWN =} \
                {    CORNER == "tt" ||} {    CORNER == "ss" ||} {    CORNER == "ff" ||} \
                {    CORNER == "sf" ||} {    CORNER == "fs";}]]

test params-1.6 {the output hold comes from the run's hold_ns} {
    block [params::text [runs good] {tt ss ff sf fs}] OUTPUT_HOLD_NS
} [list {localparam real OUTPUT_HOLD_NS =} \
       {    CORNER == "ss" ? 13.80 :} \
       {    CORNER == "ff" ? 6.899 :} \
       {    CORNER == "sf" ? 11.50 :} \
       {    CORNER == "fs" ? 7.359 :} \
       {                     9.199;}]

test params-1.9 {at ss and ff the output hold is the least of the model bench's and each access run's} {
    set folder [runs accesshold]
    access $folder ff_temp_0 0.3837
    access $folder ff_temp_70 0.3899
    access $folder ss_temp_70 13.7
    block [params::text $folder {tt ss ff sf fs}] OUTPUT_HOLD_NS
} [list {localparam real OUTPUT_HOLD_NS =} \
       {    CORNER == "ss" ? 13.70 :} \
       {    CORNER == "ff" ? 0.3837 :} \
       {    CORNER == "sf" ? 11.50 :} \
       {    CORNER == "fs" ? 7.359 :} \
       {                     9.199;}]

test params-1.10 {access runs at other corners do not touch their output hold} {
    set folder [runs accessother]
    access $folder tt_temp_0 0.1
    access $folder sf 0.1
    lrange [block [params::text $folder {tt ss ff sf fs}] OUTPUT_HOLD_NS] 3 5
} [list {    CORNER == "sf" ? 11.50 :} {    CORNER == "fs" ? 7.359 :} {                     9.199;}]

test params-1.11 {the access runs may come from a folder of their own} {
    set folder [runs accessapart]
    file delete -force [file join $folder spec access]
    set apart [file join $work apart]
    file delete -force $apart
    foreach name {ss_temp_0 ss_temp_70 ff_temp_0 ff_temp_70} {
        access $apart $name 0.5
    }
    set text [params::text $folder {tt ss ff sf fs} $apart]
    list [lrange [block $text OUTPUT_HOLD_NS] 1 2] [string match "*read: $folder and $apart*" $text]
} [list [list {    CORNER == "ss" ? 0.5000 :} {    CORNER == "ff" ? 0.5000 :}] 1]

# The pin timing is read from meas/pins.tcl, so a change of its figures
# reaches the include without a new run.
test params-1.7 {input setup and hold come from meas/pins.tcl, each corner its own hold} -setup {
    set savedSetup $pins::setup_ns
    set savedHold  $pins::hold_ns
    set pins::setup_ns 1.35
    set pins::hold_ns {tt 0.2 ss 0.3 sf 0.29 ff 0.12 fs 0.14}
} -body {
    set text [params::text [runs good] {tt ss ff sf fs}]
    concat [block $text SETUP_IN_NS] [block $text HOLD_IN_NS]
} -cleanup {
    set pins::setup_ns $savedSetup
    set pins::hold_ns  $savedHold
} -result [list {localparam real SETUP_IN_NS =} \
       {    CORNER == "ss" ? 1.350 :} \
       {    CORNER == "ff" ? 1.350 :} \
       {    CORNER == "sf" ? 1.350 :} \
       {    CORNER == "fs" ? 1.350 :} \
       {                     1.350;} \
       {localparam real HOLD_IN_NS =} \
       {    CORNER == "ss" ? 0.3000 :} \
       {    CORNER == "ff" ? 0.1200 :} \
       {    CORNER == "sf" ? 0.2900 :} \
       {    CORNER == "fs" ? 0.1400 :} \
       {                     0.2000;}]

test params-1.8 {the pin timing of the project's meas/pins.tcl} {
    set text [params::text [runs good] {tt ss ff sf fs}]
    set values {}
    foreach parameter {SETUP_IN_NS HOLD_IN_NS} {
        foreach line [lrange [block $text $parameter] 1 end] {
            regexp {([0-9.]+) ?[:;]$} $line -> value
            lappend values [expr {double($value)}]
        }
    }
    set expected [lrepeat 5 [pins::setup]]
    foreach corner {ss ff sf fs tt} {
        lappend expected [pins::hold $corner]
    }
    expr {[lmap value $values {format %.4g $value}] eq [lmap value $expected {format %.4g $value}]}
} 1

test params-1.5 {the file says that it is generated and from what} {
    set lines [split [params::text [runs good] {tt ss ff sf fs}] \n]
    list [string match "*Generated by scripts/model_params.tcl*" [lindex $lines 3]] \
         [string match "*Do not*" [lindex $lines 3]] \
         [string match "*extracted slice*" [join [lrange $lines 4 8]]]
} {1 1 1}

# ----------------------------------------------------------------------------
# Bad runs
# ----------------------------------------------------------------------------

test params-2.1 {a missing corner fails} -body {
    set folder [runs nocorner]
    file delete -force [file join $folder spec model sf]
    params::text $folder {tt ss ff sf fs}
} -returnCodes error -match glob -result {*no model bench log for corner sf}

test params-2.2 {a missing figure fails} -body {
    params::text [runs nofigure {ff {lsearch -all -inline -not $lines latch_ns*}}] {tt ss ff sf fs}
} -returnCodes error -match glob -result {*ff/command.log: no latch_ns}

test params-2.3 {a garbled value fails} -body {
    params::text [runs garbled {ss {lreplace $lines 2 2 "wordline_ns = nan"}}] {tt ss ff sf fs}
} -returnCodes error -match glob -result {*ss/command.log: wordline_ns has the value "nan"}

test params-2.4 {a figure printed twice fails} -body {
    params::text [runs twice {tt {linsert $lines 0 "decode_ns = 0.3"}}] {tt ss ff sf fs}
} -returnCodes error -match glob -result {*tt/command.log: decode_ns is printed twice}

test params-2.5 {a list that does not start with tt fails} -body {
    params::text [runs order] {ss tt ff sf fs}
} -returnCodes error -result {the corner list must start with tt, the default, not "ss"}

test params-2.8 {a corner that meas/pins.tcl has no hold for fails} -body {
    set folder [runs extra]
    file mkdir [file join $folder spec model tt_hot]
    file copy -force [file join $folder spec model tt command.log] [file join $folder spec model tt_hot]
    params::text $folder {tt tt_hot}
} -returnCodes error -result {no input hold for corner "tt_hot"}

test params-2.9 {a missing output hold fails} -body {
    params::text [runs nohold {sf {lsearch -all -inline -not $lines hold_ns*}}] {tt ss ff sf fs}
} -returnCodes error -match glob -result {*sf/command.log: no hold_ns}

test params-2.10 {a corner of the access bench without an access run fails} -body {
    set folder [runs noaccess]
    file delete -force {*}[glob [file join $folder spec access ff_temp_*]]
    params::text $folder {tt ss ff sf fs}
} -returnCodes error -match glob -result {*spec/access: no access bench run at corner ff}

test params-2.11 {an access log without a hold fails} -body {
    set folder [runs accessnohold]
    access $folder ss_temp_70 ""
    params::text $folder {tt ss ff sf fs}
} -returnCodes error -match glob -result {*ss_temp_70/post.log: no hold_ns}

test params-2.12 {an access run without its log fails} -body {
    set folder [runs accessnolog]
    file delete [file join $folder spec access ff_temp_70 post.log]
    params::text $folder {tt ss ff sf fs}
} -returnCodes error -match glob -result {*ff_temp_70/post.log: no access bench log}

test params-2.13 {a garbled access hold fails} -body {
    set folder [runs accessgarbled]
    access $folder ff_temp_0 nan
    params::text $folder {tt ss ff sf fs}
} -returnCodes error -match glob -result {*ff_temp_0/post.log: hold_ns is "nan"}

test params-2.6 {the command fails and writes nothing on a missing run} {
    set output [file join $work none.svh]
    set code [catch {
        exec [info nameofexecutable] [file join $root scripts model_params.tcl] \
            -runs [file join $work nowhere] -o $output 2>@1
    } message]
    list $code [file exists $output] [string match "*no model bench log for corner tt*" $message]
} {1 0 1}

test params-2.7 {the command writes the file from a good run} {
    set output [file join $work good.svh]
    exec [info nameofexecutable] [file join $root scripts model_params.tcl] \
        -runs [runs good] -o $output
    expr {[file size $output] > 0}
} 1

cleanupTests
