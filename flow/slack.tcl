# ============================================================================
# slack.tcl : routed control logic timed at one Liberty corner
# ============================================================================

foreach name {FLOW_RESULTS FLOW_LIB FLOW_SDC} {
    if {![info exists ::env($name)]} {
        puts stderr "slack.tcl: $name is not set"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)

# Design, constraints and parasitics
read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_parasitic_annotation

# Slack and size
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_design_area
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
