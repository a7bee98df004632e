# tx_digital constraints
source /opt/signoff/sdc.tcl

# clocks
create_clock -name ck312 -period 3.2 [get_ports ck312]

# The word clock is ck312 / 2 from a toggle flop, forwarded to the core on the wclk port.
create_generated_clock -name wclk -source [get_ports ck312] -divide_by 2 [get_ports wclk]

# The comparator clock is high for counts 57 and 58 of the 64-count calibration frame.
create_generated_clock -name cal_clk -source [get_ports ck312] -edges {1 5 129} [get_ports cal_clk]

# The word clock as it returns from the core's launch flops. Its phase against ck312 is set by
# the core's tree, so it is treated as asynchronous and reaches only a synchroniser.
create_clock -name wclk_ret -period 6.4 [get_ports wclk_ret]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# register bus and loopback byte, from flops on ck312 outside
set bus_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*] lb8[*]}]
set outside [at_mean_arrival ck312]
set_input_delay {*}$outside -max 0.8 $bus_inputs
set_input_delay {*}$outside -min 0.1 $bus_inputs
set_output_delay {*}$outside -max 0.8 [get_ports {reg_rdata[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {reg_rdata[*]}]

# codes, phases and enables to the analog blocks
set analog_outputs [get_ports {cal_en cal_win1 cal_win2 cal_rst rep_pub[*] rep_pd[*] rep_halfb
    rep_half pub[*] pd[*] post_sel[*] pre_sel[*] park}]
set_output_delay {*}$outside -max 1.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# ck_en leaves from a flop on the fall of ck312, with the same budget from that edge.
set_output_delay {*}$outside -clock_fall -max 1.0 [get_ports ck_en]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports ck_en]

# The core launches the word on the rise of wclk and it is taken on the next ck312 edge.
set_input_delay -clock wclk -max 1.2 [get_ports {word[*]}]
set_input_delay -clock wclk -min 0.2 [get_ports {word[*]}]

# The retimer takes d8 on the fall of ck312 at its own ck312 pin, outside this block's tree, so
# the launch carries the tree's latency and the capture none.
set_output_delay -clock ck312 -clock_fall -max 0.25 [get_ports {d8[*]}]
set_output_delay -clock ck312 -clock_fall -min -0.10 [get_ports {d8[*]}]

# The StrongARMs decide within 5 ns of the rise of cal_clk, and the sequencer reads their
# synchronised outputs at count 63, five ck312 cycles after that rise. Hold stays on the
# launching edge.
set comparator_inputs [get_ports {cmp_pu cmp_pd cmp_valid_pu cmp_valid_pd}]
set_input_delay -clock cal_clk -max 5.0 $comparator_inputs
set_input_delay -clock cal_clk -min 0.0 $comparator_inputs
set_multicycle_path -setup 5 -from [get_clocks cal_clk] -to [get_clocks ck312]
set_multicycle_path -hold -end 4 -from [get_clocks cal_clk] -to [get_clocks ck312]

# Asynchronous inputs (reset, gated-clock monitor, returned word clock) reach only synchronisers,
# so each path keeps a bound of one ck312 period and no hold check.
set async_inputs [get_ports {rstb ckmon wclk_ret}]
set_input_delay -clock ck312 0.0 [get_ports {rstb ckmon}]
set_max_delay [get_property [get_clocks ck312] period] -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
