# Port delays count from the mean clock arrival at the registers, which is
# known only now, so the SDC is read again before timing repair.
set ::clock_tree_built 1
source $::env(ROSTRX_SEQ_SDC)
repair_timing_helper
detailed_placement
