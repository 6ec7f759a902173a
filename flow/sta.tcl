# One Liberty corner a session, so that no clock latency mixes two corners.
set corner  $::env(KALMOD_CORNER)
set results $::env(KALMOD_RESULTS)

read_liberty $::env(KALMOD_LIB)
read_verilog $results/6_final.v
link_design kalmod_logic
read_sdc $::env(KALMOD_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_parasitic_annotation -report_unannotated
sta::set_recovery_removal_checks_enabled 1

# CONSTRAINTS
# An unclocked register or an unconstrained endpoint would hide a path from the slack.
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# PATHS
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
puts "kalmod setup $corner [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "kalmod hold $corner [sta::format_time [sta::worst_slack_cmd min] 4]"
exit
