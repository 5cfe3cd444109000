# Called with RESULTS_DIR, LIBERTY and SDC in the environment
read_db $::env(RESULTS_DIR)/6_final.odb
foreach liberty $::env(LIBERTY) {
  read_liberty $liberty
}
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
