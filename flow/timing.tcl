# Routed timing at one corner

read_db $::env(TAC_ODB)
read_liberty $::env(TAC_LIBERTY)

# Extract the routed wires
define_process_corner -ext_model_index 0 $::env(TAC_CORNER)
extract_parasitics -ext_model_file $::env(TAC_RC_RULES)
write_spef $::env(TAC_SPEF)
read_spef $::env(TAC_SPEF)

# Constraints with the tree in place
set ::clock_tree_built 1
read_sdc $::env(TAC_SDC_FILE)

# Apply the derate again so that it never depends on the constraints file
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Write the report
sta::redirect_file_begin $::env(TAC_REPORT)
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4
sta::redirect_file_end
