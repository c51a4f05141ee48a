set corner $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)

read_liberty $::env(TIMING_LIB)
read_db $results/6_final.odb
read_sdc $::env(PROJECT_ROOT)/flow/sprig_ready.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# reports
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -fields {slew capacitance fanout}
report_checks -path_delay min -fields {slew capacitance fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
set antenna_nets [check_antennas]

# figures
puts "setup_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "antenna_nets = $antenna_nets"
