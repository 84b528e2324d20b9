# after the tree: port budgets from its mean arrival, then the flow's own timing repair
set ::clock_tree_built 1
read_sdc $::env(MDLL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
