# one library corner a session, on the routed database and its extraction
foreach lib $::env(SEQ_LIBS) {
  read_liberty $lib
}
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 2 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded -digits 3
check_setup -verbose -unconstrained_endpoints

puts "setup_slack = [format %.4f [worst_slack -max]]"
puts "hold_slack = [format %.4f [worst_slack -min]]"
