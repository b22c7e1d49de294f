# ============================================================================
# textfile.tcl : whole-file reader of logs, netlists and waveforms
# ============================================================================

namespace eval textfile {}

proc textfile::read {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {![file readable $path] || [catch {open $path r} channel]} {
        error "$path: not readable"
    }
    set text [::read $channel]
    close $channel
    return $text
}
