# Worst setup and hold slack of the routed logic at one corner

read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)

set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)

# Every endpoint must be timed, or a slack could come from a partial check
puts "constraints_clean [check_setup -verbose]"

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_tns -digits 3

puts "corner $::env(CORNER)"
puts "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
