# ==========================================================================
# post_cts.tcl  Timing repair once the clock tree is built
# ==========================================================================
# The SDC is read again with the tree marked built, so that the clock is
# propagated for the repair. SDC_FILE is unset in this step.
set ::clock_tree_built 1
read_sdc $::env(NINROW_SDC)

repair_timing_helper

source $::env(NINROW_ROOT)/flow/padding.tcl
detailed_placement
check_placement -verbose
