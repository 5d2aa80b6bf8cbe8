# Routed timing at one corner

# Load the routed design
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Power uses the timer's default switching activity on the inputs, which is
# far above that of a controller that mostly waits.
report_power

# Print the figures
set setup_slack [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold_slack [sta::time_sta_ui [sta::worst_slack_cmd min]]
set power_w [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "corner_setup_slack_ns = %.3f" $setup_slack]
puts [format "corner_hold_slack_ns = %.3f" $hold_slack]
puts [format "corner_power_mw = %.4f" [expr {$power_w * 1e3}]]
