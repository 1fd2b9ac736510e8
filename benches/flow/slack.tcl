# One corner per session, as sign-off loads them
set sta_recovery_removal_checks_enabled 1
read_liberty $::env(TIMER_LIB)
read_db $::env(TIMER_ODB)
read_sdc $::env(TIMER_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
# The kit's flow has one nominal extraction rule set. Its resistance and
# capacitance are scaled by TIMER_RC, 1.11 for the slow corner and 0.89 for the
# fast one, which is the RC spread that sign-off takes for IHP.
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(TIMER_RCX)
adjust_rc -res_factor $::env(TIMER_RC) -cc_factor $::env(TIMER_RC) -gndc_factor $::env(TIMER_RC)
write_spef $::env(TIMER_SPEF)
read_spef $::env(TIMER_SPEF)

# REPORTS
set_timing_derate -early 0.95
set_timing_derate -late 1.05
check_setup -verbose
report_checks -path_delay $::env(TIMER_CHECK) -group_path_count 3 -format full_clock_expanded
report_check_types -violators
report_worst_slack -$::env(TIMER_CHECK) -digits 4
