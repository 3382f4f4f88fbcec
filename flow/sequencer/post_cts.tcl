# SDC_FILE is unset at this stage, so the constraints come in under their own name.
# Reading them again once the tree is built puts the port delays on the propagated clock.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
