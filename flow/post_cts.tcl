# port delays are measured from the clock arrival at the registers, which only exists now
set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# timing repair
repair_timing_helper
detailed_placement
check_placement -verbose
