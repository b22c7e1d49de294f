# ============================================================================
# all.tcl : runs every tcltest file and sums the results
# ============================================================================

set here [file dirname [file normalize [info script]]]
set totals [dict create passed 0 failed 0 skipped 0]

# Each file runs in its own tclsh, so a crash fails that file alone.
foreach file [lsort [glob -directory $here *.test]] {
    set code [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    set pattern {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)}
    if {![regexp $pattern $output -> total passed skipped failed]} {
        puts "[file tail $file]: no result line, counted as one failure"
        dict incr totals failed
        continue
    }
    dict incr totals passed  $passed
    dict incr totals skipped $skipped
    dict incr totals failed  $failed
    if {$code && $failed == 0} {
        puts "[file tail $file]: exited with an error, counted as one failure"
        dict incr totals failed
    }
}

set summary "[dict get $totals passed] passed, [dict get $totals failed] failed"
if {[dict get $totals skipped]} {
    append summary ", [dict get $totals skipped] skipped"
}
puts $summary
exit [expr {[dict get $totals failed] > 0}]
