# Environment: STA_ODB, STA_SPEF, STA_LIB, STA_SDC, STA_CORNER.
read_db $::env(STA_ODB)
read_liberty $::env(STA_LIB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay

puts "corner $::env(STA_CORNER)"
puts "liberty $::env(STA_LIB)"
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_tns -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
