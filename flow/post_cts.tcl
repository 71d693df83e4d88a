# Setup and hold repair after the tree

repair_timing_helper -setup
repair_timing_helper -hold
detailed_placement
check_placement -verbose
