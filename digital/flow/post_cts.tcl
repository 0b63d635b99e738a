# After the clock tree: the port budgets move to the tree's mean arrival ('signoff help closing'),
# then the flow repairs timing and legalises again.
set ::clock_tree_built 1
source $::env(SAR_LOGIC_SDC)
repair_timing_helper
detailed_placement
