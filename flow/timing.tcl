# Routed sequencer at one library corner, with the flow's extracted parasitics
read_liberty $::env(KOTIX_LIBERTY)
read_db $::env(KOTIX_RESULTS)/6_final.odb
read_sdc $::env(KOTIX_SDC)
read_spef $::env(KOTIX_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Reports
report_parasitic_annotation -report_unannotated
set constrained [check_setup -verbose]
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min_max -group_path_count 100 -endpoint_path_count 1 -format end -digits 3

# Figures
puts "constrained = $constrained"
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
