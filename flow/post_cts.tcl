# Timing repair after the tree, done here in place of the stock step
# (SKIP_CTS_REPAIR_TIMING) so that the output stage is held again first.
# SDC_FILE is no longer set at this stage, so the SDC comes as PHASELOOP_SDC.
set ::clock_tree_built 1
source $::env(PHASELOOP_SDC)
source [file join [file dirname [info script]] output_stage.tcl]
output_stage 1

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
