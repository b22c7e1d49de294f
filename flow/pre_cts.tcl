# ============================================================================
# pre_cts.tcl : input delay cells placed ahead of the clock tree
# ============================================================================

source $::env(PROJECT_ROOT)/flow/input_delay.tcl

# OpenROAD appends its own count to each name
set count 0
foreach {field cell} $input_delay {
    set ports [get_ports -quiet $field]
    if {[llength $ports] == 0} {
        set ports [get_ports "$field\[*\]"]
    }
    foreach port $ports {
        incr count
        insert_buffer -buffer_cell $cell -net [get_full_name $port] -buffer_name indelay$count
    }
}
