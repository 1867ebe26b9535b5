# one corner a session, on the routed block with its extracted parasitics
set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators

puts "setup"
report_worst_slack -max -digits 4
puts "hold"
report_worst_slack -min -digits 4
report_power -digits 6
