# ROUTED BLOCK
read_db $::env(RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)

# The committed constraints, not the flow's copy
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# PARASITICS
# One extraction with the flow's rules serves both corners
read_spef -corner slow $::env(RESULTS)/6_final.spef
read_spef -corner fast $::env(RESULTS)/6_final.spef

# REPORTS
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "SLACK setup [format %.4f [sta::worst_slack -max]]"
puts "SLACK hold [format %.4f [sta::worst_slack -min]]"

# LEAKAGE
# The logic is co-simulated in the macro, so its leakage comes from Liberty.
foreach corner {slow fast} {
  puts "POWER $corner"
  report_power -corner $corner -digits 9
}
