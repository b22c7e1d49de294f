# ============================================================================
# march43.tcl : the 43-cycle march pattern before the port B stack reads
# ============================================================================

# Written for the march coverage test, from the march of commit c861450.
# Port B never reads word 15 as AAAA nor word 0 as 5555, and both ports read
# word 0 at the closing edge.
proc march43 {} {
    set zero 0x5555
    set one  0xAAAA
    set cycles [list [pattern::cycle rst_n 0] [pattern::cycle ra 0 rb 15]]

    # Read 0, write 1 ascending
    for {set word 0} {$word < 16} {incr word} {
        set before [expr {$word == 0 ? 15 : $word - 1}]
        lappend cycles [pattern::cycle ra $word rb $before wa $word wd $one we 1]
    }

    # Read 1, write 0 descending
    for {set word 15} {$word >= 0} {incr word -1} {
        set before [expr {$word == 15 ? 0 : $word + 1}]
        lappend cycles [pattern::cycle ra $word rb $before wa $word wd $zero we 1]
    }

    # Read 0 on both ports
    for {set i 0} {$i < 8} {incr i} {
        lappend cycles [pattern::cycle ra [expr {2 * $i}] rb [expr {2 * $i + 1}]]
    }

    lappend cycles [pattern::cycle score 0]
    return [dict create name march43 mode limits init [lrepeat 16 [expr {$zero}]] idle "" \
                layout array wake "" start {} op 0 cycles $cycles]
}
