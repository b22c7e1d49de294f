# ============================================================================
# pins.tcl : input setup and hold at the macro pins
# ============================================================================

# A hold grows with gate delay as the clock path does, so it is given for
# each corner: at most 80 % of the fastest clock to output of a kit dfxtp_1
# at either process of that supply and temperature (flopcq bench), and at
# the flow's Liberty corners 80 % of the Liberty's own figure (0.523 ns at
# ss_100C_1v60, 0.166 ns at ff_n40C_1v95). rst_n has the same figures as
# recovery and removal times.
namespace eval pins {
    variable setup_ns 1.35
    variable hold_ns {
        tt 0.21
        ss 0.31
        sf 0.31
        ff 0.13
        fs 0.13
    }
    variable liberty_hold_ns {
        slow 0.42
        fast 0.13
    }
    variable supply {
        tt 1.80
        ss 1.62
        sf 1.62
        ff 1.98
        fs 1.98
    }
}

proc pins::hold {corner} {
    variable hold_ns
    if {![dict exists $hold_ns $corner]} {
        error "no input hold for corner \"$corner\""
    }
    return [dict get $hold_ns $corner]
}

proc pins::liberty_hold {corner} {
    variable liberty_hold_ns
    if {![dict exists $liberty_hold_ns $corner]} {
        error "no input hold for Liberty corner \"$corner\""
    }
    return [dict get $liberty_hold_ns $corner]
}

proc pins::setup {} {
    variable setup_ns
    return $setup_ns
}
