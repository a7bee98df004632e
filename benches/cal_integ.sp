* cal_integ: swing of iref on the integrating cap over one 76.8 ns window, and the reset

xdut iref en win1 win2 rst gpd gpu gvs xpd xpu xvs vpuref ibpd ibpu ibvs vpd hpd vpu hpu vdd vss cal_integ

* comparators as the next stage
xcmppd hpd vpd clk qpd valid_pd vdd vss cal_cmp
xcmppu vpu hpu clk qpu valid_pu vdd vss cal_cmp

vsupply vdd 0 {vdd}
vground vss 0 0
iiref vdd iref {iref}

* pass devices off, their nodes and the op-amp bias inputs held where the loop keeps them
vgpd gpd_source 0 {vdd}
rgpd gpd_source gpd 100
vgpu gpu_source 0 0
rgpu gpu_source gpu 100
vgvs gvs_source 0 {vdd}
rgvs gvs_source gvs 100
vxpd xpd 0 {vref}
vxpu xpu 0 {vdd-vref}
vxvs xvs 0 {vref}
vpuref vpuref 0 {vdd-vref}
vibpd ibpd 0 0.5
vibpu ibpu 0 0.5
vibvs ibvs 0 0.5

* phases on the ck312 grid as the search runs them
ven en_source 0 {vdd}
ren en_source en 100
vwin1 win1_source 0 pwl(0 0 50p {vdd} 76.8n {vdd} 76.85n 0)
rwin1 win1_source win1 100
vwin2 win2_source 0 pwl(0 0 102.4n 0 102.45n {vdd} 179.2n {vdd} 179.25n 0)
rwin2 win2_source win2 100
vclk clk_source 0 pwl(0 0 182.4n 0 182.45n {vdd} 188.8n {vdd} 188.85n 0)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 {vdd} 50p 0 188.8n 0 188.85n {vdd})
rrst rst_source rst 100

.control
set num_threads=1
tran 0.1n 204.8n

* iref sourced into the pull-down loop's cap in the first window
meas tran v_start find v(vpd) at=0
meas tran v_top find v(vpd) at=78n
let integ_swing_v = v_top - v_start
let integ_start_v = v_start
print integ_swing_v integ_start_v

* The second window has no replica current here, so the reset starts from the full swing.
meas tran v_left find v(vpd) at=204.5n
meas tran v_hold find v(hpd) at=204.5n
let integ_reset_mv = 1000 * abs(v_left - v_hold)
print integ_reset_mv
.endc

.end
