# Port budgets follow the built tree, so the SDC is read again before the repair that the stock CTS step skips.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
