# Timing repair once the trees are built

# The flow has unset SDC_FILE by now, so the constraints come in under a name of our own. Sourcing
# them again after the tree makes both clocks propagated for the repair.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
