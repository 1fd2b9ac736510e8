# One corner per session, as sign-off loads them
set sta_recovery_removal_checks_enabled 1
read_liberty $::env(TIMER_LIB)
read_db $::env(TIMER_ODB)
read_sdc $::env(TIMER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMER_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay $::env(TIMER_CHECK) -group_path_count 3 -format full_clock_expanded
report_check_types -violators
report_worst_slack -$::env(TIMER_CHECK) -digits 4
