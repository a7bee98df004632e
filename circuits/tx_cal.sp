* tx_cal: impedance calibration, one integrating loop for each replica

.subckt tx_cal vref iref en win1 win2 rst clk pub_0 pub_1 pub_2 pub_3 pub_4 pd_0 pd_1 pd_2 pd_3 pd_4
+ halfb half qpu qpd valid_pu valid_pd vdd vss

* replicas
xreplica pub_0 pub_1 pub_2 pub_3 pub_4 pd_0 pd_1 pd_2 pd_3 pd_4 halfb half xpu xpd vdd vss cal_replica

* op-amps: pull-down, pull-up, level shift
xoppd xpd vref gpd ibpd en vdd vss cal_opamp
xoppu xpu vpuref gpu ibpu en vdd vss cal_opamp
xopvs vsense vref vgate ibvs en vdd vss cal_opamp

* vdd - vref for the pull-up
xvshift vsense vpuref vdd vss cal_vshift

* mirrors, integrators and reset
xinteg iref en win1 win2 rst gpd gpu vgate xpd xpu vsense vpuref ibpd ibpu ibvs vpd hpd vpu hpu vdd vss cal_integ

* comparators: the cap ends below its hold when the replica conducts more than the target
xcmppd hpd vpd clk qpd valid_pd vdd vss cal_cmp
xcmppu hpu vpu clk qpu valid_pu vdd vss cal_cmp

* wires
cw_xpd xpd vss 15f
cw_xpu xpu vss 15f
cw_gpd gpd vss 10f
cw_gpu gpu vss 10f
cw_vref vref vss 20f
cw_vpuref vpuref vss 10f
cw_hpd hpd vss 10f
cw_hpu hpu vss 10f
cw_vpd vpd vss 10f
cw_vpu vpu vss 10f
cw_win1 win1 vss 10f
cw_win2 win2 vss 10f
cw_rst rst vss 10f
cw_clk clk vss 10f

.ends tx_cal
