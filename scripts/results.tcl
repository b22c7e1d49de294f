# ============================================================================
# results.tcl : results table of a sign-off run
# ============================================================================

package require csv
package require json

source [file join [file dirname [file dirname [file normalize [info script]]]] meas textfile.tcl]

namespace eval results {
    variable usage "usage: results.tcl -run NAME ?-limits FILE? ?-config FILE? ?-rst FILE? ?-readme FILE? ?-tables FILE? ?-pins FILE? ?FOLDER?"
    variable begin "<!-- results: begin -->"
    variable end   "<!-- results: end -->"
    variable counts {bits checks outputs violations reads}
}

# ----------------------------------------------------------------------------
# Sources of each row
# ----------------------------------------------------------------------------
# A row is known by its figure, BENCH.NAME, and never by its own name. The
# patterns are matched in order, so the model's error is taken first.

proc results::source {figure} {
    switch -glob -- $figure {
        model.tcq_error_pct { return "model, against the extracted slice" }
        model.*             { return "model, from block benches" }
        march.*             -
        access.*            -
        standby.*           -
        power.*             { return "extracted slice in the array" }
        dynmargin.*         { return "extracted slice" }
        wake.*              { return "extracted slice in the one-column level" }
        wmargin.*           { return "schematic" }
        logic.*             { return "Icarus" }
        flow.*              { return "OpenROAD flow" }
    }
    return ""
}

proc results::figure_of {spec} {
    if {[dict exists $spec figure]} {
        return [dict get $spec figure]
    }
    return ""
}

# Rows whose runs take no corner of the configuration
proc results::cornerless {figure} {
    switch -glob -- $figure {
        logic.* { return "Icarus, no corner" }
        flow.*  { return "the flow's own slow and fast corners" }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Limits file
# ----------------------------------------------------------------------------
# Only single-line keys of [[corner]], [[spec]] and [[goal]] are read, which
# is all that those tables hold in the limits file and the configuration.

proc results::read_limits {path} {
    if {![file isfile $path]} {
        error "$path: no such limits file"
    }
    set lines [split [textfile::read $path] \n]

    set records {}
    set current ""
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> kind]} {
            if {$current ne ""} {
                lappend records $current
            }
            set current [dict create kind $kind]
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$current ne ""} {
                lappend records $current
            }
            set current ""
            continue
        }
        if {$current eq "" || [dict get $current kind] ni {corner spec goal}} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path: unreadable line \"$line\""
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        }
        dict set current $key $value
    }
    if {$current ne ""} {
        lappend records $current
    }

    set limits [dict create corners {} rows {} goals {}]
    foreach record $records {
        switch -- [dict get $record kind] {
            corner { dict set limits corners [dict get $record name] $record }
            spec   { dict lappend limits rows $record }
            goal   { dict lappend limits goals $record }
        }
    }
    if {[llength [dict get $limits rows]] == 0} {
        error "$path: no \[\[spec\]\] row"
    }
    foreach row [dict get $limits rows] {
        foreach key {name about unit} {
            if {![dict exists $row $key]} {
                error "$path: a \[\[spec\]\] row has no $key"
            }
        }
    }
    return $limits
}

# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------
# Returns a dict from row name to a list of {where value unit}.

proc results::read_values {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set text [textfile::read $path]

    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: header is not row,where,value,unit,netlist"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit
        if {$row eq "" || $where eq ""} {
            error "$path: line $number has no row or no corner"
        }
        if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf}} {
            error "$path: line $number: \"$value\" is not a number"
        }
        dict lappend values $row [list $where $value $unit]
    }
    if {[dict size $values] == 0} {
        error "$path: no figure"
    }
    return $values
}

# ----------------------------------------------------------------------------
# table.md
# ----------------------------------------------------------------------------
# Returns a dict from the row's about text to its cells.

proc results::read_table {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set lines [split [string trimright [textfile::read $path] \n] \n]

    set header {Row Limit Worst Unit Where Least Greatest Status}
    set cells [lmap cell [lrange [split [lindex $lines 0] |] 1 end-1] {string trim $cell}]
    if {$cells ne $header} {
        error "$path: header is not \"[join $header { | }]\""
    }
    if {![regexp {^\|(-+\|)+$} [lindex $lines 1]]} {
        error "$path: no rule under the header"
    }

    set table [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {![regexp {^\|.*\|$} $line]} {
            error "$path: line $number is not a table row"
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "$path: line $number has [llength $cells] cells, not 8"
        }
        set entry [dict create]
        foreach key $header cell $cells {
            dict set entry $key $cell
        }
        if {[dict get $entry Status] eq ""} {
            error "$path: line $number has no status"
        }
        dict set table [dict get $entry Row] $entry
    }
    return $table
}

# ----------------------------------------------------------------------------
# Goals in report.json
# ----------------------------------------------------------------------------

proc results::read_goals {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set text [textfile::read $path]
    if {[catch {json::json2dict $text} report]} {
        error "$path: not JSON ($report)"
    }
    if {![dict exists $report figures]} {
        error "$path: no figures"
    }

    set goals [dict create]
    if {[dict exists $report checks goals items]} {
        foreach item [dict get $report checks goals items] {
            dict set goals [dict get $item name] status [dict get $item status]
        }
    }
    dict for {name value} [dict get $report figures] {
        if {[dict exists $goals $name]} {
            dict set goals $name value $value
        }
    }
    return $goals
}

# ----------------------------------------------------------------------------
# Formatting
# ----------------------------------------------------------------------------
# Four significant digits, with trailing zeros kept, and counts as integers.

proc results::number {value unit} {
    variable counts
    if {$unit in $counts && $value == round($value)} {
        return [expr {round($value)}]
    }
    if {$value == 0} {
        return 0
    }
    set decimals [expr {max(0, 3 - int(floor(log10(abs($value)))))}]
    return [format "%.${decimals}f" $value]
}

proc results::where {text corners} {
    set tail ""
    regexp {^([^,]+)(, .*)$} $text -> text tail
    set sample ""
    regexp {^(.*?) (sample \d+)$} $text -> text sample
    set words [split [string trim $text]]
    set corner [lindex $words 0]
    if {![dict exists $corners $corner]} {
        error "corner \"$corner\" is not in the limits file"
    }
    set vdd  [dict get $corners $corner vdd]
    set temp [dict get $corners $corner temp]
    foreach word [lrange $words 1 end] {
        if {![regexp {^vdd=(.+)$} $word -> vdd] && ![regexp {^temp=(.+)$} $word -> temp]} {
            error "corner \"$text\" has an unknown setting \"$word\""
        }
    }
    set vdd  [expr {double($vdd)}]
    set temp [expr {$temp == round($temp) ? round($temp) : $temp}]
    set parts [list $corner [format "%.2f V" $vdd] "$temp C"]
    if {$sample ne ""} {
        lappend parts $sample
    }
    return "[join $parts {, }]$tail"
}

proc results::limit {text unit} {
    if {![regexp {^(at most|at least) (\S+)$} $text -> sense value]} {
        error "limit \"$text\" is not \"at most\" or \"at least\" a value"
    }
    return "$sense $value $unit"
}

proc results::status {text} {
    if {[string match "met*" $text]} {
        if {[string match "*(stretch)*" $text]} {
            return "met (stretch)"
        }
        return "met"
    }
    if {$text eq "not measured"} {
        return "not measured, pending"
    }
    return "not met"
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Every row of the limits file must be in the run's table, and every figure
# that the table names must be in values.csv.

proc results::rows {folder limits run} {
    set values [read_values [file join $folder spec values.csv]]
    set table  [read_table  [file join $folder spec table.md]]
    set corners [dict get $limits corners]

    set rows {}
    foreach spec [dict get $limits rows] {
        set name  [dict get $spec name]
        set about [dict get $spec about]
        set unit  [dict get $spec unit]
        if {![dict exists $table $about]} {
            error "row $name (\"$about\") is not in the run's table"
        }
        set entry [dict get $table $about]
        set figureName [figure_of $spec]
        if {[set from [source $figureName]] eq ""} {
            error "row $name has no known source"
        }
        set row [dict create name $name about $about \
            limit [limit [dict get $entry Limit] $unit] \
            source $from unit $unit]

        set status [status [dict get $entry Status]]
        if {$status eq "not measured, pending"} {
            if {[dict exists $values $name]} {
                error "row $name is not measured in the table but has figures"
            }
            dict set row figure "not measured"
            dict set row where  "none"
            dict set row run    "none"
            dict set row status $status
            lappend rows $row
            continue
        }

        if {![dict exists $values $name]} {
            error "row $name has no figure in values.csv"
        }
        set worst [dict get $entry Where]
        set found ""
        set others {}
        foreach figure [dict get $values $name] {
            lassign $figure at value
            if {$at eq $worst && $found eq ""} {
                set found $value
            } else {
                lappend others $figure
            }
        }
        if {$found eq ""} {
            error "row $name: the table's worst at \"$worst\" is not in values.csv"
        }

        set place [cornerless $figureName]
        if {$place eq ""} {
            set place [where $worst $corners]
        }
        set text "[number $found $unit] $unit"
        if {[llength $others] > 0 && [llength $others] <= 4} {
            set listed {}
            foreach figure $others {
                lassign $figure at value
                lappend listed "[number $value $unit] ([where $at $corners])"
            }
            append text "; also [join $listed {; }]"
        } elseif {[llength $others] > 4} {
            set all [lmap figure [dict get $values $name] {lindex $figure 1}]
            set least    [tcl::mathfunc::min {*}$all]
            set greatest [tcl::mathfunc::max {*}$all]
            append text "; [llength $all] runs from [number $least $unit] to\
                [number $greatest $unit]"
        }
        dict set row figure $text
        dict set row where  $place
        dict set row run    $run
        dict set row status $status
        lappend rows $row
    }
    return [goals $rows $folder $limits $run]
}

# Goals follow the last row that they are made from.
proc results::goals {rows folder limits run} {
    if {[llength [dict get $limits goals]] == 0} {
        return $rows
    }
    set report [read_goals [file join $folder report.json]]

    foreach goal [dict get $limits goals] {
        set name [dict get $goal figure]
        set used [regexp -all -inline {spec\.(\w+)} [dict get $goal value]]
        set used [lmap {match row} $used {set row}]
        if {[llength $used] == 0} {
            error "goal $name is made from no row"
        }

        set last -1
        set measured 1
        set where ""
        set unit ""
        set from ""
        foreach wanted $used {
            set index -1
            for {set i 0} {$i < [llength $rows]} {incr i} {
                if {[dict get [lindex $rows $i] name] eq $wanted} {
                    set index $i
                }
            }
            if {$index < 0} {
                error "goal $name uses row $wanted, which is not in the limits file"
            }
            set last [expr {max($last, $index)}]
            set row [lindex $rows $index]
            if {[dict get $row figure] eq "not measured"} {
                set measured 0
            }
            if {$unit eq ""} {
                set unit  [dict get $row unit]
                set where [dict get $row where]
                set from  [dict get $row source]
            }
        }
        if {[dict exists $goal min]} {
            set limit "at least [dict get $goal min] $unit"
        } elseif {[dict exists $goal max]} {
            set limit "at most [dict get $goal max] $unit"
        } else {
            error "goal $name has no min or max"
        }

        set row [dict create name $name about [dict get $goal value] limit $limit \
            source $from unit $unit]
        if {!$measured} {
            dict set row figure "not measured"
            dict set row where  "none"
            dict set row run    "none"
            dict set row status "not measured, pending"
        } else {
            if {![dict exists $report $name value] || ![dict exists $report $name status]} {
                error "goal $name is not in report.json"
            }
            set value [dict get $report $name value]
            if {![string is double -strict $value]} {
                error "goal $name: \"$value\" is not a number"
            }
            regsub {, (mean|sigma) of } $where {, } where
            dict set row figure "[number $value $unit] $unit"
            dict set row where  $where
            dict set row run    $run
            dict set row status [expr {[dict get $report $name status] eq "pass" ? "met" : "not met"}]
        }
        set rows [linsert $rows [expr {$last + 1}] $row]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# reStructuredText table
# ----------------------------------------------------------------------------

proc results::rst_table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach cells $rows {
        set i 0
        foreach cell $cells {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach cells [linsert $rows 0 $header] {
        set padded {}
        foreach cell $cells width $widths {
            lappend padded [format "%-${width}s" $cell]
        }
        lappend lines [string trimright [join $padded "  "]]
        if {[llength $lines] == 2} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return [join $lines \n]
}

proc results::rst {rows run} {
    set header {Row Limit Figure Where Run Source Status}
    set cells [lmap row $rows {
        list [dict get $row name] [dict get $row limit] [dict get $row figure] \
            [dict get $row where] [dict get $row run] [dict get $row source] \
            [dict get $row status]
    }]
    set text [join [list \
        ".. Generated by scripts/results.tcl (make results) from the sign-off run" \
        "   \"$run\". Do not edit by hand." \
        "" \
        "The following table is generated by \`\`make results\`\` (scripts/results.tcl)" \
        "from the sign-off run named in its Run column, and must not be edited by" \
        "hand. Each figure is the worst over the row's corners and samples, followed" \
        "by the other corners' figures or the range of the samples. A row that the" \
        "run did not measure is pending and is never counted as met." \
        "" \
        [rst_table $header $cells] \
        ""] \n]
    return $text
}

# ----------------------------------------------------------------------------
# README section
# ----------------------------------------------------------------------------

proc results::markdown {rows run} {
    set lines [list \
        "This table is generated by \`make results\` (scripts/results.tcl) from the" \
        "sign-off run \"$run\". Do not edit it by hand." \
        "" \
        "| Row | Limit | Figure | Where | Source | Status |" \
        "|---|---|---|---|---|---|"]
    foreach row $rows {
        set cells {}
        foreach key {name limit figure where source status} {
            lappend cells [dict get $row $key]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

proc results::replace_section {text section} {
    variable begin
    variable end
    set first [string first $begin $text]
    set last  [string first $end $text]
    if {$first < 0 || $last < 0} {
        error "the README has no \"$begin\" and \"$end\" lines"
    }
    if {$last < $first} {
        error "the README's \"$end\" line comes before its \"$begin\" line"
    }
    if {[string first $begin $text [expr {$first + 1}]] >= 0 ||
        [string first $end $text [expr {$last + 1}]] >= 0} {
        error "the README has more than one results section"
    }
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    set tail [string range $text $last end]
    return "$head\n$section\n$tail"
}

# ----------------------------------------------------------------------------
# Runs of a bench
# ----------------------------------------------------------------------------
# The runs of a bench are the places in values.csv of every row whose figure
# is on that bench, whatever the row's name. Each run's folder is its place
# with every character other than a word character, ".", "+" and "-" made
# "_", as the sign-off tool names it.

proc results::bench_runs {folder bench limits values table} {
    set places {}
    set checks [dict create]
    foreach spec [dict get $limits rows] {
        if {![regexp {^(\w+)\.(\w+)$} [figure_of $spec] -> measured quantity] || $measured ne $bench} {
            continue
        }
        set name [dict get $spec name]
        set status [status [dict get $table [dict get $spec about] Status]]
        if {$status eq "not measured, pending" || ![dict exists $values $name]} {
            error "row $name of the $bench bench was not measured, and the datasheet needs its runs"
        }
        foreach figure [dict get $values $name] {
            lassign $figure where value
            if {[string first , $where] >= 0} {
                error "row $name gives \"$where\", which is not one run of the $bench bench"
            }
            dict lappend checks $where [list $name $quantity $value]
            if {$where ni $places} {
                lappend places $where
            }
        }
    }
    if {[llength $places] == 0} {
        error "no row of the run uses the $bench bench"
    }

    set runs {}
    foreach where $places {
        set path [file join $folder spec $bench [regsub -all {[^\w.+-]} $where _]]
        set figures [printed $path]
        foreach check [dict get $checks $where] {
            lassign $check name quantity value
            set logged [value [dict create path $path figures $figures] $quantity $bench]
            if {abs($logged - $value) > 1e-9 * max(abs($logged), abs($value))} {
                error "$path: $quantity is $logged in the log and $value in values.csv (row $name)"
            }
        }
        lappend runs [dict create where $where path $path figures $figures]
    }
    return $runs
}

# Lines "name = value" of the run's logs, as the sign-off tool reads them. A
# later line and a later log override an earlier one.
proc results::printed {path} {
    set logs {}
    foreach name {run.log post.log command.log} {
        if {[file isfile [file join $path $name]]} {
            lappend logs [file join $path $name]
        }
    }
    if {[llength $logs] == 0} {
        error "$path: no run.log or command.log"
    }
    set figures [dict create]
    foreach log $logs {
        set text [textfile::read $log]
        foreach line [split $text \n] {
            if {[regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
                dict set figures [string tolower $name] $value
            }
        }
    }
    return $figures
}

proc results::value {run name table} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} {
        error "[dict get $run path]: no figure $name, which the datasheet's $table table needs"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf +inf}} {
        error "[dict get $run path]: $name is \"$value\", not a number"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Pin timing
# ----------------------------------------------------------------------------
# The file is read in an interpreter of its own, so that it cannot change
# this one.

proc results::read_pins {path corners} {
    if {![file isfile $path]} {
        error "$path: no such pin timing file"
    }
    set reader [interp create]
    set code [catch {
        $reader eval [list source $path]
        list [$reader eval {set ::pins::setup_ns}] [$reader eval {set ::pins::hold_ns}] \
            [$reader eval {set ::pins::supply}]
    } result]
    interp delete $reader
    if {$code} {
        error "$path: $result"
    }
    lassign $result setup hold supply
    if {![string is double -strict $setup] || $setup <= 0} {
        error "$path: setup_ns \"$setup\" is not a time"
    }
    if {[catch {dict size $hold}] || [catch {dict size $supply}]} {
        error "$path: hold_ns and supply must be lists of corner and value"
    }

    set holds {}
    dict for {corner entry} $corners {
        if {![dict exists $hold $corner]} {
            error "$path: no input hold for corner $corner"
        }
        set value [dict get $hold $corner]
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: the input hold of corner $corner is \"$value\", not a time"
        }
        if {![dict exists $supply $corner] || [dict get $supply $corner] != [dict get $entry vdd]} {
            error "$path: corner $corner is not at [dict get $entry vdd] V, as in the limits file"
        }
        lappend holds $corner $value
    }
    return [dict create setup $setup hold $holds]
}

# ----------------------------------------------------------------------------
# Datasheet tables
# ----------------------------------------------------------------------------
# Each table is written between a begin and an end comment line, and the
# datasheet includes it by those lines.

proc results::wrap {text} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc results::block {name paragraphs header cells {after ""}} {
    set parts [list ".. begin $name" "" [wrap [join $paragraphs " "]] "" [rst_table $header $cells]]
    if {$after ne ""} {
        lappend parts "" [wrap $after]
    }
    lappend parts "" ".. end $name"
    return [join $parts \n]
}

# One row a run: its place, then each figure of the bench with its unit.
proc results::per_run {runs corners bench figures} {
    set cells {}
    foreach entry $runs {
        set row [list [where [dict get $entry where] $corners]]
        foreach {figure unit} $figures {
            lappend row [number [value $entry $figure $bench] $unit]
        }
        lappend cells $row
    }
    return $cells
}

proc results::sheet_pins {pins corners run} {
    set cells [list [list "Input setup" "every corner" [dict get $pins setup]]]
    dict for {corner hold} [dict get $pins hold] {
        lappend cells [list "Input hold" [where $corner $corners] $hold]
    }
    block pins [list \
        "The following table gives the input setup and hold at the pins at each" \
        "corner of the sign-off run \"$run\". They are limits of the design, not" \
        "figures that the run simulated."] \
        {Parameter Corner {Value (ns)}} $cells
}

proc results::sheet_access {runs corners run} {
    set cells {}
    set least ""
    foreach entry $runs {
        set hold [value $entry hold_ns access]
        lappend cells [list [where [dict get $entry where] $corners] \
            [number [value $entry tcq_ns access] ns] [number $hold ns]]
        if {$least eq "" || $hold < $least} {
            set least $hold
            set binding [dict get $entry where]
        }
    }
    block access [list \
        "The following table gives the clock to data out and the output hold of" \
        "the access testbench at each corner and temperature of the sign-off run" \
        "\"$run\", from the extracted slice in the array."] \
        {Corner {Clock to data out (ns)} {Output hold (ns)}} $cells \
        "The output hold of the macro is the least of these, [number $least ns] ns,\
        from the access run at [where $binding $corners]."
}

proc results::sheet_march {runs corners run} {
    set cells [per_run $runs $corners march {tcq_max_ns ns bit_errors bits reads_scored reads}]
    block march [list \
        "The following table gives the slowest clock to output of the march's" \
        "reads, its bit errors and the reads that it scored, at each corner and" \
        "mismatch sample of the sign-off run \"$run\", from the extracted slice in" \
        "the array."] \
        {Corner {Clock to output (ns)} {Bit errors} {Reads scored}} $cells
}

proc results::sheet_model {runs corners run} {
    set cells [per_run $runs $corners model {tcq_rise_ns ns tcq_fall_ns ns tcq_ns ns tcq_error_pct %}]
    block model [list \
        "The following table gives the clock to data out of the timed model," \
        "from its block testbenches, against the whole-macro reference read on" \
        "the extracted slice in the array, from the model testbench at each" \
        "corner of the sign-off run \"$run\". The error is that of the larger of" \
        "TCQ_RISE and TCQ_FALL."] \
        {Corner {Model TCQ_RISE (ns)} {Model TCQ_FALL (ns)} {Transistors (ns)} {Error (%)}} $cells
}

# Entries are the names E of the figures idd_E_settled_na, in the order
# printed. Every other figure idd_E_... of an entry needs a column here.
namespace eval results {
    variable entry_columns {
        na         {{1 us after entry (nA)} nA}
        settled_na {{Settled (nA)} nA}
        drift_pct  {{Drift (%)} %}
    }
}

proc results::sheet_standby {runs corners run} {
    variable entry_columns
    set cells {}
    set lost {}
    foreach entry $runs {
        set figures [dict get $entry figures]
        set entries {}
        foreach name [dict keys $figures] {
            if {[regexp {^idd_(\w+)_settled_na$} $name -> state]} {
                lappend entries $state
            }
        }
        if {[llength $entries] == 0} {
            error "[dict get $entry path]: no standby entry (idd_ENTRY_settled_na)"
        }
        foreach name [dict keys $figures] {
            foreach state $entries {
                if {[string match idd_${state}_* $name] &&
                    ![dict exists $entry_columns [string range $name [string length idd_${state}_] end]]} {
                    error "[dict get $entry path]: $name has no column in the datasheet's standby table"
                }
            }
        }
        set place [where [dict get $entry where] $corners]
        foreach state $entries {
            set row [list $place $state]
            dict for {suffix column} $entry_columns {
                lappend row [number [value $entry idd_${state}_$suffix standby] [lindex $column 1]]
            }
            lappend cells $row
        }
        lappend lost "[number [value $entry retention_errors standby] bits] bits lost at $place"
    }
    set header [list Corner Entry {*}[lmap {suffix column} $entry_columns {lindex $column 0}]]
    block standby [list \
        "The following table gives the whole-macro standby current of each entry" \
        "at each corner of the sign-off run \"$run\", from the extracted slice in" \
        "the array."] \
        $header $cells \
        "Every word was read back after the entries, with [join $lost {, and }]."
}

proc results::sheet_power {runs corners run} {
    set cells [per_run $runs $corners power {power_mw mW}]
    block power [list \
        "The following table gives the supply power of the power testbench in" \
        "the sign-off run \"$run\", from the extracted slice in the array."] \
        {Corner {Supply power (mW)}} $cells
}

proc results::sheet_energy {runs corners run} {
    set cells [per_run $runs $corners model {read_energy_pj pJ standby_na nA}]
    block energy [list \
        "The following table gives the read energy of one port and the standby" \
        "block sum of the timed model at each corner of the sign-off run" \
        "\"$run\". Both are model figures from its block testbenches, not from a" \
        "whole-macro run."] \
        {Corner {Read energy, one port (pJ)} {Standby, block sum (nA)}} $cells
}

proc results::sheet_wake {runs corners run} {
    set cells [per_run $runs $corners wake {wake_ns ns wake_lead_ns ns}]
    block wake [list \
        "The following table gives the wake and the lead of fen over the clock" \
        "edge at the pins, at each corner of the sign-off run \"$run\", from the" \
        "extracted slice in the one-column level."] \
        {Corner {Wake (ns)} {fen lead (ns)}} $cells
}

# Every table is made before any is written, so a missing figure leaves
# the file as it was.
proc results::sheet {folder limits run pins} {
    set values  [read_values [file join $folder spec values.csv]]
    set table   [read_table  [file join $folder spec table.md]]
    set corners [dict get $limits corners]
    set runs [dict create]
    foreach bench {access march model standby power wake} {
        dict set runs $bench [bench_runs $folder $bench $limits $values $table]
    }

    set blocks [list [sheet_pins [read_pins $pins $corners] $corners $run]]
    foreach {name bench} {access access march march model model standby standby
                          power power energy model wake wake} {
        lappend blocks [sheet_$name [dict get $runs $bench] $corners $run]
    }
    set text [join [list \
        ".. Generated by scripts/results.tcl (make results) from the sign-off run" \
        "   \"$run\". Do not edit by hand. The datasheet includes each table by" \
        "   its begin and end lines." \
        "" \
        [join $blocks \n\n] \
        ""] \n]
    return $text
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# Every file is written only once every row and table has been read, so a
# failed run leaves them as they were. An empty -tables leaves the
# datasheet tables out.

proc results::main {argv} {
    variable usage
    set run    ""
    set limits signoff/diereg.limits.toml
    set config signoff/diereg.toml
    set rst    doc/results.rst
    set readme README.md
    set tables doc/datasheet_tables.rst
    set pins   meas/pins.tcl
    set folder build/signoff/diereg
    set rest {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set option [lindex $argv $i]
        switch -- $option {
            -run - -limits - -config - -rst - -readme - -tables - -pins {
                if {$i + 1 >= [llength $argv]} {
                    error "option $option has no value\n$usage"
                }
                set [string range $option 1 end] [lindex $argv [incr i]]
            }
            default {
                if {[string index $option 0] eq "-"} {
                    error "unknown option $option\n$usage"
                }
                lappend rest $option
            }
        }
    }
    if {[llength $rest] > 1} {
        error $usage
    }
    if {[llength $rest] == 1} {
        set folder [lindex $rest 0]
    }
    if {[string trim $run] eq ""} {
        error "the run must be named with -run\n$usage"
    }
    if {![file isdirectory $folder]} {
        error "$folder: no such run folder"
    }

    # The configuration's own rows follow the locked ones, with the same corners
    set table [read_limits $limits]
    if {$config ne ""} {
        foreach row [dict get [read_limits $config] rows] {
            dict lappend table rows $row
        }
    }
    set rows [rows $folder $table $run]
    if {$tables ne ""} {
        set sheet [sheet $folder $table $run $pins]
    }

    if {![file isfile $readme]} {
        error "$readme: no such file"
    }
    set text [textfile::read $readme]
    set text [replace_section $text [markdown $rows $run]]

    set channel [open $rst w]
    puts -nonewline $channel [rst $rows $run]
    close $channel
    set channel [open $readme w]
    puts -nonewline $channel $text
    close $channel
    if {$tables ne ""} {
        set channel [open $tables w]
        puts -nonewline $channel $sheet
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {results::main $argv} message]} {
        puts stderr "results: $message"
        exit 1
    }
}
