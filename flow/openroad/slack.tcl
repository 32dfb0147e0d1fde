# Worst slack of the routed sar_ctrl at one Liberty corner
read_liberty $::env(SAFTEMP_LIBERTY)
read_db $::env(SAFTEMP_RESULTS)/6_final.odb
read_spef $::env(SAFTEMP_RESULTS)/6_final.spef

# Constraints
# The port budgets follow the built tree. A load that is set once the timer has reduced the parasitics is missed
# until the SPEF is read again, so we read it again after the SDC, as sign-off does.
set ::clock_tree_built 1
read_sdc $::env(SAFTEMP_SDC)
set_propagated_clock [all_clocks]
sta::set_gated_clk_checks_enabled 1
read_spef $::env(SAFTEMP_RESULTS)/6_final.spef

# Reports
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
