# Port budgets against the built tree, for the repairs after it
set ::clock_tree_built 1
source $::env(SECTICK_SDC)
