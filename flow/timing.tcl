# One routed block at one corner, its own session
# Each corner is timed alone, because with both loaded a generated clock's
# latency mixes them (slow data against a fast clock).

read_liberty $::env(LEEWARD_LIBERTY)
read_db $::env(LEEWARD_ODB)
read_sdc $::env(LEEWARD_SDC)

# Parasitics from the kit's rules for this corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(LEEWARD_RC_RULES)
write_spef $::env(LEEWARD_SPEF)
read_spef $::env(LEEWARD_SPEF)
set_propagated_clock [all_clocks]

# Checks
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
