# Worst setup and hold slack of the routed sequencer at one Liberty corner
read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIBERTY)
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_check_types -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
