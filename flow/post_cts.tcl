# Hold repair after the tree

repair_timing_helper -hold
detailed_placement
check_placement -verbose
