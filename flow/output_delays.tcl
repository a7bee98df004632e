# Port delays of the routed tx_digital at one library, with no derate, for the wake bench
source [file join [file dirname [info script]] open_routed.tcl]

# outputs to the lane; arrivals count from the ck312 rise at the port, so ck_en, launched on
# the fall, carries the half period of 1.6 ns
set lane_outputs [get_ports {ck_en park d8[*]}]
puts "output_delays rise"
report_checks -path_delay max -rise_to $lane_outputs -format end -digits 4 -group_path_count 20
puts "output_delays fall"
report_checks -path_delay max -fall_to $lane_outputs -format end -digits 4 -group_path_count 20

# The gated-clock monitor's first synchroniser flop: its D path and setup from the port, then
# its clock latency on the launch side of the next flop.
set path [lindex [find_timing_paths -path_delay max -from [get_ports ckmon]] 0]
set first [get_property [get_property $path endpoint] full_name]
set first [string range $first 0 [string last / $first]]CLK
puts "output_delays monitor"
report_checks -path_delay max -from [get_ports ckmon] -format full_clock_expanded -digits 4
report_checks -path_delay max -from [get_pins $first] -format full_clock_expanded -digits 4
