read_liberty $::env(CONTROLLER_LIBERTY)
read_db $::env(CONTROLLER_RESULTS)/6_final.odb
read_spef $::env(CONTROLLER_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops]} {
  error "the routed controller has unclocked or unconstrained timing"
}
report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3

puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
