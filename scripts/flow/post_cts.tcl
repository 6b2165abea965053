# jiaport_ctrl timing repair after the clock tree

# Read the constraints with the tree built
set ::clock_tree_built 1
source $::env(CTRL_SDC)
estimate_parasitics -placement

# Repair setup and hold, then legalise
# Lift the 20% cap on added buffers: every input behind the DIN clock gate needs a hold delay.
repair_timing_helper -max_buffer_percent 100
detailed_placement
check_placement -verbose
