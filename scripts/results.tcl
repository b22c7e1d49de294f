# ============================================================================
# results.tcl : results table of a sign-off run
# ============================================================================

package require csv
package require json

namespace eval results {
    variable usage "usage: results.tcl -run NAME ?-limits FILE? ?-config FILE? ?-rst FILE? ?-readme FILE? ?FOLDER?"
    variable begin "<!-- results: begin -->"
    variable end   "<!-- results: end -->"
    variable counts {bits checks outputs violations}
}

# ----------------------------------------------------------------------------
# Sources of each row
# ----------------------------------------------------------------------------
# Each pattern is matched in order, so model_tcq is taken before the rest.

proc results::source {name} {
    switch -glob -- $name {
        model_tcq      { return "model, against the extracted slice" }
        model_tcq_limit { return "model, from block benches" }
        march*         -
        tcq            -
        standby*       -
        power          { return "extracted slice in the array" }
        dyn_margin*    { return "extracted slice" }
        wake           { return "extracted slice in the one-column level" }
        write_margin*  { return "schematic" }
        logic_*        { return "Icarus" }
        flow_*         { return "OpenROAD flow" }
    }
    error "row $name has no known source"
}

# Rows whose runs take no corner of the configuration
proc results::cornerless {name} {
    switch -glob -- $name {
        logic_* { return "Icarus, no corner" }
        flow_*  { return "the flow's own slow and fast corners" }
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
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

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
    set channel [open $path r]
    set text [read $channel]
    close $channel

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
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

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
    set channel [open $path r]
    set text [read $channel]
    close $channel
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
        set row [dict create name $name about $about \
            limit [limit [dict get $entry Limit] $unit] \
            source [source $name] unit $unit]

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

        set place [cornerless $name]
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
            source [source [lindex $used 0]] unit $unit]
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
# Command line
# ----------------------------------------------------------------------------
# Both files are written only once every row has been read, so a failed run
# leaves them as they were.

proc results::main {argv} {
    variable usage
    set run    ""
    set limits signoff/diereg.limits.toml
    set config signoff/diereg.toml
    set rst    doc/results.rst
    set readme README.md
    set folder build/signoff/diereg
    set rest {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set option [lindex $argv $i]
        switch -- $option {
            -run - -limits - -config - -rst - -readme {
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

    if {![file isfile $readme]} {
        error "$readme: no such file"
    }
    set channel [open $readme r]
    set text [read $channel]
    close $channel
    set text [replace_section $text [markdown $rows $run]]

    set channel [open $rst w]
    puts -nonewline $channel [rst $rows $run]
    close $channel
    set channel [open $readme w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {results::main $argv} message]} {
        puts stderr "results: $message"
        exit 1
    }
}
