# REPAIR AGAINST THE BUILT TREE
# SDC_FILE is unset at this stage, so the SDC comes from a variable of our own. Read again, it
# takes its port budgets from the tree's mean arrival.
set ::clock_tree_built 1
source $::env(BANK_SEARCH_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
