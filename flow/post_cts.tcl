# Timing repair after the clock tree

# Time the register clock at both ends
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)

# Repair and legalise
# The code inputs reach 64 registers and need nearly 3 ns of hold delay at the fast
# corner, which takes more buffers than the default 20 % of the instance count.
estimate_parasitics -placement
repair_timing_helper -max_buffer_percent 100
detailed_placement
check_placement -verbose
