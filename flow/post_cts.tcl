# port budgets after the tree
# The flow has dropped SDC_FILE by now, so the path comes in SHAPER_SDC.
set ::clock_tree_built 1
source $::env(SHAPER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
