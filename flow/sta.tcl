# ============================================================================
# sta.tcl  Routed timing of rate_search at one corner
# ============================================================================
# OpenSTA script. Environment: LIB (the corner's Liberty), RESULTS (the
# flow's results folder), SDC. Prints setup_ns and hold_ns.

read_liberty $::env(LIB)
read_verilog $::env(RESULTS)/6_final.v
link_design rate_search
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# Sign-off derate on cell delays, as in the SDC
set_timing_derate -cell_delay -early 0.95
set_timing_derate -cell_delay -late 1.05

# Every endpoint constrained, every net annotated
check_setup -verbose
report_parasitic_annotation -report_unannotated

report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_clock_min_period

puts "setup_ns = [format %.4f [worst_slack -max]]"
puts "hold_ns = [format %.4f [worst_slack -min]]"
