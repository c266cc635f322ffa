read_liberty $::env(LIBERTY)
read_db $::env(DESIGN_ODB)

# the spef is read before the sdc for its clock arrival, and again after it,
# because OpenSTA misses a port load that is set after the spef
read_spef $::env(PARASITICS)
set ::clock_tree_built 1
read_sdc $::env(CONSTRAINTS)
set_propagated_clock [all_clocks]
read_spef $::env(PARASITICS)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup [format %.4f [worst_slack -max]]"
puts "hold [format %.4f [worst_slack -min]]"
