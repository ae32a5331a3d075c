# Repair after the clock tree

# read the constraints again, now with the tree's latency
set ::clock_tree_built 1
source $::env(SCORIA_SDC_FILE)

# repair and legalise
repair_timing_helper
detailed_placement
