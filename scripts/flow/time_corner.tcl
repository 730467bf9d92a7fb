# Routed select_ctrl timing at one corner

# Load the corner's library and the routed block
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the slacks for the caller
puts [format "corner slack setup %.4f" [worst_slack -max]]
puts [format "corner slack hold %.4f" [worst_slack -min]]
