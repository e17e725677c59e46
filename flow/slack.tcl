# ONE CORNER
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# PATHS
report_checks -path_delay max -format full_clock_expanded -digits 4 > $::env(REPORT).max
report_checks -path_delay min -format full_clock_expanded -digits 4 > $::env(REPORT).min
check_setup -verbose > $::env(REPORT).setup

# WORST SLACKS
report_worst_slack -max -digits 4 > $::env(REPORT)
report_worst_slack -min -digits 4 >> $::env(REPORT)
