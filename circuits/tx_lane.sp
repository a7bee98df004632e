* tx_lane: one transmit lane, leaves connected

.subckt tx_lane word_0 word_1 word_2 word_3 word_4 word_5 word_6 word_7
+ word_8 word_9 word_10 word_11 word_12 word_13 word_14 word_15
+ ck0 ck90 ck180 ck270 rstb ck_en park
+ pub_0 pub_1 pub_2 pub_3 pub_4 pd_0 pd_1 pd_2 pd_3 pd_4
+ pad_p pad_n wclk mon
+ vdd_ckbuf vdd_ckdiv vdd_ckmon vdd_ser16to8 vdd_retime vdd_mux4 vdd_driver vss

* Each group of cells has its own supply port, so a bench can sense each group's current.
* The pads' ESD diodes sit on the driver's supply.

* quarter-rate clock buffers, gated
xckbuf_0 ck0 ck_en ckq_0 ckqb_0 vdd_ckbuf vss ckbuf
xckbuf_1 ck90 ck_en ckq_1 ckqb_1 vdd_ckbuf vss ckbuf
xckbuf_2 ck180 ck_en ckq_2 ckqb_2 vdd_ckbuf vss ckbuf
xckbuf_3 ck270 ck_en ckq_3 ckqb_3 vdd_ckbuf vss ckbuf

* gated-clock monitor on ckq_0
* ckmon is held in reset while ck_en is low, so at wake mon toggles on the first ckq rise
* instead of waiting up to four for its divider. Each other phase carries a ckmon held in
* reset, so the four buffers see the same pin.
xmon_reset mon_rstb rstb ck_en vdd_ckmon vss sg13g2_and2_1
xckmon ckq_0 mon_rstb mon vdd_ckmon vss ckmon
xckmon_dummy_1 ckq_1 vss mon_dummy_1 vdd_ckmon vss ckmon
xckmon_dummy_2 ckq_2 vss mon_dummy_2 vdd_ckmon vss ckmon
xckmon_dummy_3 ckq_3 vss mon_dummy_3 vdd_ckmon vss ckmon

* divider clock, always on
xckbuf_div ck0 vdd_ckbuf ckdiv_in ckdiv_inb vdd_ckbuf vss ckbuf
xckdiv ckdiv_in rstb ck312 vdd_ckdiv vss ckdiv

* 16:8 on ck312
xser ck312 rstb word_0 word_1 word_2 word_3 word_4 word_5 word_6 word_7
+ word_8 word_9 word_10 word_11 word_12 word_13 word_14 word_15
+ wclk d8_0 d8_1 d8_2 d8_3 d8_4 d8_5 d8_6 d8_7 vdd_ser16to8 vss ser16to8

* 8:4 retiming, three nibble streams
xretime d8_0 d8_1 d8_2 d8_3 d8_4 d8_5 d8_6 d8_7 ckq_0 ckq_1 ckq_2 ckq_3 ck312
+ dr_0 dr_1 dr_2 dr_3 dm_0 dm_1 dm_2 dm_3 dp_0 dp_1 dp_2 dp_3 vdd_retime vss retime

* pre-cursor, main and post-cursor muxes
xmux_pre dr_0 dr_1 dr_2 dr_3 ckq_0 ckq_1 ckq_2 ckq_3 park yr yrb vdd_mux4 vss mux4
xmux_main dm_0 dm_1 dm_2 dm_3 ckq_0 ckq_1 ckq_2 ckq_3 park ym ymb vdd_mux4 vss mux4
xmux_post dp_0 dp_1 dp_2 dp_3 ckq_0 ckq_1 ckq_2 ckq_3 park yp ypb vdd_mux4 vss mux4

* pre-drivers and slices
xdriver ym ymb yp ypb yr yrb pad_p pad_n pub_0 pub_1 pub_2 pub_3 pub_4
+ pd_0 pd_1 pd_2 pd_3 pd_4 vdd_driver vss tx_driver

* pads
xpad_p pad_p vdd_driver vss pad
xpad_n pad_n vdd_driver vss pad

* clock wires from the lane's edge to the buffers
cw_ck0 ck0 vss 10f
cw_ck90 ck90 vss 10f
cw_ck180 ck180 vss 10f
cw_ck270 ck270 vss 10f

* Each phase runs past the retimer, the three muxes and its ckmon.
cw_ckq_0 ckq_0 vss 40f
cw_ckq_1 ckq_1 vss 40f
cw_ckq_2 ckq_2 vss 40f
cw_ckq_3 ckq_3 vss 40f
cw_ckdiv_in ckdiv_in vss 5f

* mon back to the logic, and the dummies' unused outputs
cw_mon mon vss 30f
cw_mon_dummy_1 mon_dummy_1 vss 1f
cw_mon_dummy_2 mon_dummy_2 vss 1f
cw_mon_dummy_3 mon_dummy_3 vss 1f

* ck312 spans the 16:8's flops and the retimer
cw_ck312 ck312 vss 40f

* 16:8 to retimer
cw_d8_0 d8_0 vss 8f
cw_d8_1 d8_1 vss 8f
cw_d8_2 d8_2 vss 8f
cw_d8_3 d8_3 vss 8f
cw_d8_4 d8_4 vss 8f
cw_d8_5 d8_5 vss 8f
cw_d8_6 d8_6 vss 8f
cw_d8_7 d8_7 vss 8f

* retimer to muxes
cw_dr_0 dr_0 vss 5f
cw_dr_1 dr_1 vss 5f
cw_dr_2 dr_2 vss 5f
cw_dr_3 dr_3 vss 5f
cw_dm_0 dm_0 vss 5f
cw_dm_1 dm_1 vss 5f
cw_dm_2 dm_2 vss 5f
cw_dm_3 dm_3 vss 5f
cw_dp_0 dp_0 vss 5f
cw_dp_1 dp_1 vss 5f
cw_dp_2 dp_2 vss 5f
cw_dp_3 dp_3 vss 5f

* Mux outputs to the first pre-driver; tx_driver carries the run along its 25 pre-drivers.
cw_ym ym vss 15f
cw_ymb ymb vss 15f
cw_yp yp vss 15f
cw_ypb ypb vss 15f
cw_yr yr vss 15f
cw_yrb yrb vss 15f

.ends tx_lane
