# The stock repair after the tree is skipped, and is run here with the SDC
# read again, so that port delays are timed against the built tree. SDC_FILE
# is no longer set at this step.
set ::clock_tree_built 1
source $::env(LUZAR_SDC)
repair_timing_helper
detailed_placement
