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
        -limits [file join $::cases limits.toml] -config "" -tables "" \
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
        -limits [file join $::cases limits.toml] -config "" -tables "" \
        -rst [file join $::folder results.rst] -readme [file join $::folder README.md] \
        -run "case run" $::folder]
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

# ----------------------------------------------------------------------------
# Datasheet tables
# ----------------------------------------------------------------------------
# The sheet case holds a run of every bench that the datasheet reads, with
# the output hold on a row of its own name. Its limits and pin timing are
# copied beside the run, so that a change script can edit them.

set sheet [file join $cases sheet]

proc sheet {change args} {
    set folder [file join $::work sheet[incr ::count]]
    file copy [file join $::sheet run] $folder
    file copy [file join $::cases README.md] [file join $folder README.md]
    file copy [file join $::sheet limits.toml] [file join $folder limits.toml]
    file copy [file join $::sheet pins.tcl] [file join $folder pins.tcl]
    spit [file join $folder tables.rst] "stale tables\n"
    set ::folder $folder
    eval $change
    set command [list [info nameofexecutable] [file join $::root scripts results.tcl] \
        -limits [file join $folder limits.toml] -config "" \
        -pins [file join $folder pins.tcl] -tables [file join $folder tables.rst] \
        -rst [file join $folder results.rst] -readme [file join $folder README.md] \
        -run "case run" {*}$args $folder]
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code [regsub {\nchild process exited abnormally$} $output ""]]
}

# Text of one table, from its begin line to its end line
proc block {name} {
    set text [slurp [file join $::folder tables.rst]]
    if {![regexp "\\.\\. begin $name\n(.*?)\n\\.\\. end $name\n" $text -> body]} {
        return "no block $name"
    }
    return [string trim $body]
}

# Lines of a table that start with the given corner
proc lines {name corner} {
    lmap line [split [block $name] \n] {
        if {![string match "$corner*" $line]} continue
        regsub -all {\s{2,}} $line " | "
    }
}

# Sentence under a table, on one line
proc after {name} {
    set body [block $name]
    string trim [regsub -all {\s+} [string range $body [expr {[string last "==" $body] + 2}] end] " "]
}

# Sets a figure in a run's log and in values.csv together
proc figure {bench place name value {row ""}} {
    edit [list spec $bench [regsub -all {[^\w.+-]} $place _] post.log] "^$name = .*\$" "$name = $value"
    if {$row ne ""} {
        edit {spec values.csv} "^$row,$place,.*\$" "$row,$place,$value,ns,configured"
    }
}

test results-4.1 {every table is written once, in order, under the generated note} -body {
    sheet {}
    set text [slurp [file join $::folder tables.rst]]
    set order {}
    foreach name {pins access march model standby power energy wake} {
        lappend order [regexp -all -line "^\\.\\. begin $name\$" $text] \
            [string first ".. begin $name" $text]
    }
    set starts [lmap {count first} $order {set first}]
    list [string match ".. Generated by scripts/results.tcl (make results) from the sign-off run\n   \"case run\". Do not edit by hand.*" $text] \
        [lmap {count first} $order {set count}] [expr {$starts eq [lsort -integer $starts]}]
} -result {1 {1 1 1 1 1 1 1 1} 1}

test results-4.2 {each table's sentence names the run once and its source} -body {
    sheet {}
    set found {}
    foreach name {pins access march model standby power energy wake} {
        set body [regsub -all {\s+} [block $name] " "]
        lappend found [regexp -all {"case run"} $body] \
            [regexp {extracted slice in the (array|one-column level)|model figures|timed model|limits of the design} $body]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test results-4.3 {pin timing from the pin file, at the limits file's corners} -body {
    sheet {}
    list [lines pins "Input setup"] [lines pins "Input hold"] [string match *sf* [block pins]]
} -result {{{Input setup | every corner | 1.50}} {{Input hold | tt, 1.80 V, 25 C | 0.25} {Input hold | ss, 1.62 V, 0 C | 0.35} {Input hold | ff, 1.98 V, 70 C | 0.15}} 0}

test results-4.4 {access runs of both rows, whatever the hold row's name} -body {
    sheet {}
    list [lines access ss] [lines access ff] [row outputs_kept]
} -result {{{ss, 1.62 V, 0 C | 2.198 | 0.9060} {ss, 1.62 V, 70 C | 2.072 | 0.8720}} {{ff, 1.98 V, 0 C | 1.015 | 0.5310} {ff, 1.98 V, 70 C | 1.062 | 0.5520}} {| outputs_kept | at least 0.1 ns | 0.5310 ns; also 0.9060 (ss, 1.62 V, 0 C); 0.8720 (ss, 1.62 V, 70 C); 0.5520 (ff, 1.98 V, 70 C) | ff, 1.98 V, 0 C | extracted slice in the array | met |}}

test results-4.5 {the least output hold in a later run than a larger one} -body {
    sheet {}
    after access
} -result {The output hold of the macro is the least of these, 0.5310 ns, from the access run at ff, 1.98 V, 0 C.}

test results-4.6 {the least output hold in an earlier run than a larger one} -body {
    sheet {
        figure access "ss temp=70" hold_ns 0.4000 outputs_kept
        edit {spec table.md} {\| 0.531 \| ns \| ff temp=0 \| 0.531 \|} {| 0.4 | ns | ss temp=70 | 0.4 |}
    }
    list [lines access "ss, 1.62 V, 70 C"] [after access]
} -result {{{ss, 1.62 V, 70 C | 2.072 | 0.4000}} {The output hold of the macro is the least of these, 0.4000 ns, from the access run at ss, 1.62 V, 70 C.}}

test results-4.7 {march at each corner and mismatch sample} -body {
    sheet {}
    list [lines march tt] [lines march ss] [lines march ff]
} -result {{{tt, 1.80 V, 25 C | 1.377 | 0 | 68}} {{ss, 1.62 V, 0 C | 2.267 | 1 | 68}} {{ff, 1.98 V, 70 C | 1.029 | 0 | 68} {ff, 1.98 V, 70 C, sample 1 | 1.035 | 0 | 68} {ff, 1.98 V, 70 C, sample 2 | 1.041 | 0 | 68}}}

test results-4.8 {model against transistors, read energy and standby sum} -body {
    sheet {}
    list [lines model ss] [lines energy ff]
} -result {{{ss, 1.62 V, 0 C | 2.190 | 1.025 | 2.151 | 1.813}} {{ff, 1.98 V, 70 C | 7.749 | 30.01}}}

test results-4.9 {standby entries in the order printed, and the bits lost} -body {
    sheet {}
    list [lines standby ff] [after standby]
} -result {{{ff, 1.98 V, 70 C | read | 44.06 | 25.79 | 2.300} {ff, 1.98 V, 70 C | write | 36.53 | 25.14 | 1.950} {ff, 1.98 V, 70 C | reset | 41.68 | 25.12 | 2.010}} {Every word was read back after the entries, with 0 bits lost at ff, 1.98 V, 70 C.}}

test results-4.10 {power and wake, each from its own bench} -body {
    sheet {}
    list [lines power tt] [lines wake ss]
} -result {{{tt, 1.80 V, 25 C | 1.390}} {{ss, 1.62 V, 0 C | 3.314 | 1.134}}}

test results-4.11 {the project's pin file holds every corner of its limits} -body {
    set reader [interp create]
    $reader eval [list source [file join $root scripts results.tcl]]
    set corners [dict get [$reader eval [list results::read_limits \
        [file join $root signoff diereg.limits.toml]]] corners]
    set pins [$reader eval [list results::read_pins [file join $root meas pins.tcl] $corners]]
    interp delete $reader
    list [string is double -strict [dict get $pins setup]] [dict keys [dict get $pins hold]]
} -result {1 {tt ss ff sf fs}}

# ----------------------------------------------------------------------------
# Datasheet tables from missing and garbled inputs
# ----------------------------------------------------------------------------
# Each must fail and leave the tables, the README and the results table as
# they were.

proc sheet_fails {change} {
    lassign [sheet $change] code output
    set untouched [expr {[slurp [file join $::folder tables.rst]] eq "stale tables\n"
        && [string match "*stale table*" [slurp [file join $::folder README.md]]]
        && ![file exists [file join $::folder results.rst]]}]
    list $code $untouched $output
}

test results-5.1 {a figure that a table needs and the run lacks} -body {
    sheet_fails {edit {spec access ff_temp_0 post.log} {^tcq_ns = .*\n} {}}
} -match glob -result {1 1 {results: */spec/access/ff_temp_0: no figure tcq_ns, which the datasheet's access table needs}}

test results-5.2 {a run folder of a row missing} -body {
    sheet_fails {file delete -force [file join $::folder spec wake ss]}
} -match glob -result {1 1 {results: */spec/wake/ss: no run.log or command.log}}

test results-5.3 {a bench that no row of the run uses} -body {
    sheet_fails {edit limits.toml {^\[\[spec\]\]\nname    = "power"\n(.*\n){4}about   = "Supply power"\n} {}}
} -result {1 1 {results: no row of the run uses the power bench}}

test results-5.4 {a row of a datasheet bench not measured} -body {
    sheet_fails {
        edit {spec table.md} {^\| Wake, stretch goal \|.*$} {| Wake, stretch goal | at most 5 |  | ns |  |  |  | not measured |}
        edit {spec values.csv} {^wake,.*\nwake,.*\nwake,.*\n} {}
    }
} -result {1 1 {results: row wake of the wake bench was not measured, and the datasheet needs its runs}}

test results-5.5 {values.csv with a word for a number} -body {
    sheet_fails {edit {spec values.csv} {^outputs_kept,ff temp=70,0.552,} {outputs_kept,ff temp=70,short,}}
} -match glob -result {1 1 {results: *values.csv: line 12: "short" is not a number}}

test results-5.6 {a log with a word for a number} -body {
    sheet_fails {edit {spec access ss_temp_0 post.log} {^hold_ns = .*$} {hold_ns = fast}}
} -match glob -result {1 1 {results: */spec/access/ss_temp_0: hold_ns is "fast", not a number}}

test results-5.7 {a log that values.csv contradicts} -body {
    sheet_fails {edit {spec access ff_temp_70 post.log} {^hold_ns = .*$} {hold_ns = 0.5000}}
} -match glob -result {1 1 {results: */spec/access/ff_temp_70: hold_ns is 0.5000 in the log and 0.552 in values.csv (row outputs_kept)}}

test results-5.8 {a standby figure of an entry with no column} -body {
    sheet_fails {edit {spec standby ff post.log} {^idd_write_na = } "idd_write_peak_na = 50.0\nidd_write_na = "}
} -match glob -result {1 1 {results: */spec/standby/ff: idd_write_peak_na has no column in the datasheet's standby table}}

test results-5.9 {a standby run that names no entry} -body {
    sheet_fails {
        set path [file join $::folder spec standby ff post.log]
        spit $path [regsub -all -line {^idd_\w+_settled_na = .*\n} [slurp $path] {}]
    }
} -match glob -result {1 1 {results: */spec/standby/ff: no standby entry (idd_ENTRY_settled_na)}}

test results-5.10 {the bits lost missing from the standby run} -body {
    sheet_fails {edit {spec standby ff post.log} {^retention_errors = .*\n} {}}
} -match glob -result {1 1 {results: */spec/standby/ff: no figure retention_errors, which the datasheet's standby table needs}}

test results-5.11 {a pin file without a corner's hold} -body {
    sheet_fails {edit pins.tcl {^        ff 0.15\n} {}}
} -match glob -result {1 1 {results: */pins.tcl: no input hold for corner ff}}

test results-5.12 {a pin file whose corner has another supply} -body {
    sheet_fails {edit pins.tcl {^        ss 1.62$} {        ss 1.60}}
} -match glob -result {1 1 {results: */pins.tcl: corner ss is not at 1.62 V, as in the limits file}}

test results-5.13 {a pin file that does not load} -body {
    sheet_fails {spit [file join $::folder pins.tcl] "namespace eval pins \{\n"}
} -match glob -result {1 1 {results: */pins.tcl: missing close-brace*}}

test results-5.14 {no pin file} -body {
    sheet_fails {file delete [file join $::folder pins.tcl]}
} -match glob -result {1 1 {results: */pins.tcl: no such pin timing file}}

cleanupTests
