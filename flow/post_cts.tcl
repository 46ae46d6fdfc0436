# After the clock tree (the flow's own repair is skipped, SKIP_CTS_REPAIR_TIMING): read the
# constraints again with the tree built, so that clocks are propagated, then repair setup and
# hold at both corners and legalise.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
