# Routed tx_digital at one library, with a 5 % derate early and late on cells and nets
set derate 0.05

source [file join [file dirname [info script]] open_routed.tcl]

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
