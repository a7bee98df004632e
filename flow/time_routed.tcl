# Routed tx_digital at one library, with a 5 % derate early and late on cells and nets
set derate 0.05

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)

# parasitics
# The kit's extraction rules are nominal, so the wires are scaled to the library's corner.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
adjust_rc -res_factor $::env(FLOW_RC_SCALE) -cc_factor $::env(FLOW_RC_SCALE) \
    -gndc_factor $::env(FLOW_RC_SCALE)
write_spef $::env(FLOW_SPEF)

# constraints
# The SDC takes its port budgets from the built tree, and its loads are only timed right once
# the parasitics are read again after it.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]
foreach side {early late} factor [list [expr {1 - $derate}] [expr {1 + $derate}]] {
    set_timing_derate -$side -cell_delay $factor
    set_timing_derate -$side -net_delay $factor
}

# reports
puts "flow_section checks"
check_setup -verbose
puts "flow_section clocks"
report_clock_properties
puts "flow_section setup"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
puts "flow_section hold"
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4
puts "flow_section constraints"
write_sdc $::env(FLOW_SDC_OUT)
puts "flow_section antennas"
check_antennas
puts "flow_section end"
