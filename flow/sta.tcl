read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(STA_LIB)

# CONSTRAINTS
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
# The SPEF is read after the SDC, because port loads set later are not timed until it is read again
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RC_RULES)
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)

# REPORTS
puts "corner $::env(STA_CORNER)"
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_parasitic_annotation
report_tns
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
