read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design gopowersense_sequencer
read_spef $::env(FLOW_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(FLOW_SDC)

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts "setup_slack_ns = [worst_slack -max]"
puts "hold_slack_ns = [worst_slack -min]"
