# ORFS has dropped SDC_FILE by this stage, so the SDC comes in under its own name
set ::clock_tree_built 1
read_sdc $::env(TCAM_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
