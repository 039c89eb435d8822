# Routed timing at one corner

# Load the routed block with this corner's library alone
read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Extract with the kit's rules for this corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(REPORT_DIR)/$::env(CORNER).spef
read_spef $::env(REPORT_DIR)/$::env(CORNER).spef

# Write the checks and the worst paths
set corner $::env(CORNER)
check_setup -verbose > $::env(REPORT_DIR)/$corner.check_setup.rpt
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 3 > $::env(REPORT_DIR)/$corner.setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 3 > $::env(REPORT_DIR)/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
    > $::env(REPORT_DIR)/$corner.electrical.rpt

# Print the figures of this corner
puts "$corner setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "$corner hold_slack_ns = [format %.3f [worst_slack -min]]"
puts "$corner electrical_violations = [expr {[sta::max_slew_violation_count] \
    + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
