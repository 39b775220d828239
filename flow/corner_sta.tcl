# Worst slacks of the final database at one corner, with only that corner's Liberty loaded

read_liberty $::env(WOOMIX_LIB)
read_db $::env(WOOMIX_ODB)

# the SDC before the SPEF, or its loads are not in the annotated timing
read_sdc $::env(WOOMIX_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(WOOMIX_SPEF)

report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max
report_checks -path_delay min

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
