# Repair against the built tree

# Read the constraints again
set ::clock_tree_built 1
read_sdc $::env(TAC_SDC_FILE)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
