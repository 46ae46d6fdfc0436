# Repair after the clock tree

# The flow's own post-tree repair is skipped (SKIP_CTS_REPAIR_TIMING), so the SDC is read again
# here with the tree built, which propagates the clocks, before repairing both corners.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
