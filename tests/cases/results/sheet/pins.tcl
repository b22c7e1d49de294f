# ============================================================================
# pins.tcl : pin timing of the datasheet tables' test run
# ============================================================================

namespace eval pins {
    variable setup_ns 1.50
    variable hold_ns {
        tt 0.25
        ss 0.35
        sf 0.40
        ff 0.15
    }
    variable supply {
        tt 1.80
        ss 1.62
        sf 1.62
        ff 1.98
    }
}
