read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
# The kit's rules for OpenRCX, maximum at the slow corner and minimum at the fast one.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RCX_RULES)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay min_max -group_path_count 2 -format full -digits 4 > $::env(CORNER_REPORT)
