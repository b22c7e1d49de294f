# ============================================================================
# results.test : results table from a hand-made run folder
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases results]
set work  [file join $root build tests results]
file delete -force $work
file mkdir $work

# Copy of the case, changed by a script, then the generator
proc generate {change args} {
    set folder [file join $::work case[incr ::count]]
    file copy [file join $::cases run] $folder
    file copy [file join $::cases README.md] [file join $folder README.md]
    set ::folder $folder
    eval $change
    set command [list [info nameofexecutable] [file join $::root scripts results.tcl] \
        -limits [file join $::cases limits.toml] -config "" \
        -rst [file join $folder results.rst] \
        -readme [file join $folder README.md] {*}$args $folder]
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code [regsub {\nchild process exited abnormally$} $output ""]]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Edit one file of the copied run in place
proc edit {name pattern replacement} {
    set path [file join $::folder {*}$name]
    spit $path [regsub -line -- $pattern [slurp $path] $replacement]
}

# README table row of one spec row
proc row {name} {
    set text [slurp [file join $::folder README.md]]
    if {![regexp -line "^\\| $name \\|.*\$" $text line]} {
        return "no row $name"
    }
    return $line
}

set run {-run "case run"}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test results-1.1 {a clean run is written} {
    lindex [generate {} {*}$run] 0
} 0

test results-1.2 {the worst of two corners comes first, the other after} {
    generate {} {*}$run
    row tcq
} {| tcq | at most 3.5 ns | 3.075 ns; also 2.160 (ss, 1.62 V, 0 C) | ss, 1.62 V, 70 C | extracted slice in the array | met |}

test results-1.3 {the same row with its corners in the other order} {
    generate {
        set path [file join $::folder spec values.csv]
        set lines [split [slurp $path] \n]
        set first [lsearch -glob $lines "tcq,ss temp=0,*"]
        set lines [lreplace $lines $first [expr {$first + 1}] \
            [lindex $lines [expr {$first + 1}]] [lindex $lines $first]]
        spit $path [join $lines \n]
    } {*}$run
    set text [slurp [file join $::folder spec values.csv]]
    list [expr {[string first "temp=70" $text] < [string first "temp=0" $text]}] [row tcq]
} {1 {| tcq | at most 3.5 ns | 3.075 ns; also 2.160 (ss, 1.62 V, 0 C) | ss, 1.62 V, 70 C | extracted slice in the array | met |}}

test results-1.4 {a least-is-worst row over six samples gives its range} {
    generate {} {*}$run
    row dyn_margin_mismatch
} {| dyn_margin_mismatch | at least 300 mV | 740.7 mV; 6 runs from 740.7 to 801.5 | ff, 1.98 V, 70 C, sample 2 | extracted slice | met |}

test results-1.5 {a failed row is not met} {
    generate {} {*}$run
    row march
} {| march | at most 0 bits | 2 bits; also 0 (tt, 1.80 V, 25 C); 0 (ff, 1.98 V, 70 C) | ss, 1.62 V, 0 C | extracted slice in the array | not met |}

test results-1.6 {a row not measured is pending, never met} {
    generate {} {*}$run
    row model_tcq
} {| model_tcq | at most 10 % | not measured | none | model, against the extracted slice | not measured, pending |}

test results-1.7 {the goal follows its last row, from report.json} {
    generate {} {*}$run
    set text [slurp [file join $::folder README.md]]
    list [row write_margin_4sigma_mv] \
        [expr {[string first "| write_margin_sigma |" $text] < [string first "| write_margin_4sigma_mv |" $text]}] \
        [expr {[string first "| write_margin_4sigma_mv |" $text] < [string first "| wake |" $text]}]
} {{| write_margin_4sigma_mv | at least 150 mV | 370.0 mV | ss, 1.62 V, 0 C, 50 samples | schematic | met |} 1 1}

test results-1.8 {rows without corners, stretch rows and the schematic} {
    generate {} {*}$run
    list [row logic_bench] [row wake] [row write_margin_mean]
} {{| logic_bench | at most 0 checks | 0 checks | Icarus, no corner | Icarus | met |} {| wake | at most 5 ns | 3.019 ns; also 1.850 (tt, 1.80 V, 25 C); 1.382 (ff, 1.98 V, 70 C) | ss, 1.62 V, 0 C | extracted slice in the one-column level | met (stretch) |} {| write_margin_mean | at least 150 mV | 513.4 mV | ss, 1.62 V, 0 C, mean of 50 samples | schematic | met |}}

test results-1.9 {the README keeps its text and names the generator and run} {
    generate {} {*}$run
    set text [slurp [file join $::folder README.md]]
    list [string match "# results case\n\nText before the table.\n\n<!-- results: begin -->\nThis table is generated by `make results` (scripts/results.tcl)*sign-off run \"case run\". Do not edit it by hand.*" $text] \
        [string match "*\n<!-- results: end -->\n\nText after the table.\n" $text] \
        [string match "*stale table*" $text]
} {1 1 0}

test results-1.10 {the rst table is generated and lists every row once} {
    generate {} {*}$run
    set text [slurp [file join $::folder results.rst]]
    set rows {}
    foreach name {march tcq dyn_margin_mismatch write_margin_mean write_margin_sigma
            write_margin_4sigma_mv wake model_tcq logic_bench} {
        lappend rows [regexp -all -line "^$name  " $text]
    }
    list [string match ".. Generated by scripts/results.tcl (make results)*\"case run\"*" $text] $rows
} {1 {1 1 1 1 1 1 1 1 1}}

test results-1.11 {a second run gives the same files} {
    generate {} {*}$run
    set first [slurp [file join $::folder README.md]]
    set command [list [info nameofexecutable] [file join $::root scripts results.tcl] \
        -limits [file join $::cases limits.toml] -config "" -rst [file join $::folder results.rst] \
        -readme [file join $::folder README.md] -run "case run" $::folder]
    exec {*}$command
    expr {$first eq [slurp [file join $::folder README.md]]}
} 1

# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------
# Each must fail and leave the README as it was.

proc fails {change args} {
    lassign [generate $change {*}$args] code output
    set untouched [string match "*stale table*" [slurp [file join $::folder README.md]]]
    list $code $untouched $output
}

test results-2.1 {values.csv missing} -body {
    fails {file delete [file join $::folder spec values.csv]} {*}$run
} -match glob -result {1 1 {results: */spec/values.csv: no such file}}

test results-2.2 {table.md missing} -body {
    fails {file delete [file join $::folder spec table.md]} {*}$run
} -match glob -result {1 1 {results: */spec/table.md: no such file}}

test results-2.3 {values.csv with a word for a number} -body {
    fails {edit {spec values.csv} {^tcq,ss temp=70,3.0746} {tcq,ss temp=70,fast}} {*}$run
} -match glob -result {1 1 {results: *values.csv: line 6: "fast" is not a number}}

test results-2.4 {values.csv with a row cut short} -body {
    fails {edit {spec values.csv} {,ns,schematic$} {}} {*}$run
} -match glob -result {1 1 {results: *values.csv: line 5 has 3 fields, not 5}}

test results-2.5 {values.csv with another header} -body {
    fails {edit {spec values.csv} {^row,where} {name,where}} {*}$run
} -match glob -result {1 1 {results: *values.csv: header is not row,where,value,unit,netlist}}

test results-2.6 {table.md with a row of seven cells} -body {
    fails {edit {spec table.md} {\| 2 \| bits \|} {| bits |}} {*}$run
} -match glob -result {1 1 {results: *table.md: line 3 has 7 cells, not 8}}

test results-2.7 {table.md with no header} -body {
    fails {edit {spec table.md} {^\| Row \|.*$} {}} {*}$run
} -match glob -result {1 1 {results: *table.md: header is not *}}

test results-2.8 {a row of the limits file missing from the run} -body {
    fails {edit {spec table.md} {^\| Wake, stretch goal \|.*\n} {}} {*}$run
} -match glob -result {1 1 {results: row wake ("Wake, stretch goal") is not in the run's table}}

test results-2.9 {a measured row with no figure in values.csv} -body {
    fails {edit {spec values.csv} {^wake,.*\nwake,.*\nwake,.*\n} {}} {*}$run
} -result {1 1 {results: row wake has no figure in values.csv}}

test results-2.10 {the table's worst corner missing from values.csv} -body {
    fails {edit {spec values.csv} {^tcq,ss temp=70,.*\n} {}} {*}$run
} -result {1 1 {results: row tcq: the table's worst at "ss temp=70" is not in values.csv}}

test results-2.11 {a goal missing from report.json} -body {
    fails {edit report.json {"write_margin_4sigma_mv": 370} {"other": 370}} {*}$run
} -result {1 1 {results: goal write_margin_4sigma_mv is not in report.json}}

test results-2.12 {report.json missing} -body {
    fails {file delete [file join $::folder report.json]} {*}$run
} -match glob -result {1 1 {results: */report.json: no such file}}

test results-2.13 {a README with no results section} -body {
    lassign [generate {spit [file join $::folder README.md] "# no section\n"} {*}$run] code output
    list $code $output [file exists [file join $::folder results.rst]]
} -result {1 {results: the README has no "<!-- results: begin -->" and "<!-- results: end -->" lines} 0}

test results-2.14 {a run with no name} -body {
    fails {}
} -match glob -result {1 1 {results: the run must be named with -run*}}

test results-2.15 {a missing run folder} -body {
    set command [list [info nameofexecutable] [file join $::root scripts results.tcl] \
        -run x [file join $::work nothing]]
    list [catch {exec {*}$command 2>@1} output] $output
} -match glob -result {1 {results: */nothing: no such run folder*}}

test results-2.16 {a corner that the limits file does not hold} -body {
    fails {edit {spec values.csv} {^march,ff,} {march,hot,}} {*}$run
} -result {1 1 {results: corner "hot" is not in the limits file}}

test results-2.17 {a status cell left empty} -body {
    fails {edit {spec table.md} {\| met on the schematic \(stretch\) \|$} {|  |}} {*}$run
} -match glob -result {1 1 {results: *table.md: line 8 has no status}}

test results-2.18 {a row with no known source} -body {
    fails {
        set limits [file join $::folder limits.toml]
        spit $limits "[slurp [file join $::cases limits.toml]]\n\[\[spec\]\]\nname = \"gain\"\nmax = 1\nunit = \"dB\"\nabout = \"Gain\"\n"
        edit {spec table.md} {\Z} "| Gain | at most 1 | 0.5 | dB | tt | 0.5 | 0.5 | met on the schematic |\n"
        edit {spec values.csv} {\Z} "gain,tt,0.5,dB,schematic\n"
    } {*}$run -limits [file join $::work case[expr {$::count + 1}] limits.toml]
} -result {1 1 {results: row gain has no known source}}

test results-3.1 {a configuration row missing from the run fails, past its bench's array} -body {
    set config [file join $work config.toml]
    set channel [open $config w]
    puts $channel "\[\[bench\]\]\nname = \"model\"\ncell = \[\n    \"a\", \"b\",\n\]\n"
    puts $channel "\[\[spec\]\]\nname = \"model_tcq_limit\"\nfigure = \"model.model_tcq_ns\"\nmax = 3.5\nunit = \"ns\"\nabout = \"Model clock to data out\""
    close $channel
    lassign [generate {} {*}$run -config $config] code output
    list $code [string match *model_tcq_limit* $output]
} -result {1 1}

cleanupTests
