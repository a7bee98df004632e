current_design tx_digital
create_clock -name ck312 -period 3.2000 [get_ports {ck312}]
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -net_delay -early 0.9000
set_timing_derate -cell_delay -late 1.0800
set_timing_derate -net_delay -late 1.0500
