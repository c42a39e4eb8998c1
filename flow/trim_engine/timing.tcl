# Routed timing at one corner
read_liberty $::env(TRIM_LIBERTY)
read_db $::env(TRIM_RESULTS)/6_final.odb
read_sdc $::env(TRIM_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TRIM_RESULTS)/6_final.spef

# Report the annotation, the worst paths, then the figures
report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "trim_timing setup_slack [format %.4f [worst_slack -max]]"
puts "trim_timing hold_slack [format %.4f [worst_slack -min]]"
