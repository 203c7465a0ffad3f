# ------------------------------------------------------------------------------
# sta.tcl    slow and fast slack of the routed controller
# ------------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)
set libs    $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

# ------------------------------------------------------------------------------
# Design and corners
# ------------------------------------------------------------------------------

define_corners slow fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib

read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The flow extracts one RC corner, so both corners read the same SPEF.
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set ::sta_recovery_removal_checks_enabled 1

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

foreach corner {slow fast} {
    foreach {check min_max} {setup -max hold -min} {
        set slack [sta::worst_slack $min_max -corner $corner]
        puts [format "slack %s %s %.4f" $check $corner $slack]
    }
}

# ------------------------------------------------------------------------------
# Worst paths
# ------------------------------------------------------------------------------

foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}

# asynchronous reset arcs
report_checks -path_group asynchronous -path_delay min_max -corner slow -digits 3
report_checks -path_group asynchronous -path_delay min_max -corner fast -digits 3
