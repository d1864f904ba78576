# worst setup and hold slack of the routed hg_cal at one library corner
read_liberty $::env(HG_LIBERTY)
read_db $::env(HG_RESULTS)/6_final.odb
read_sdc $::env(HG_SDC)
set_propagated_clock [all_clocks]

# The flow extracts one nominal SPEF, and both library corners are timed on it.
read_spef $::env(HG_RESULTS)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
