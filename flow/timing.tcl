# One corner a session: the corner's Liberty, the routed block, its own constraints and the
# flow's extracted parasitics.
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

report_units
check_setup -verbose
report_parasitic_annotation -report_unannotated

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# WORST PATHS
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
