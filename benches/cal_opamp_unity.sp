* cal_opamp as a unity-gain follower at both loop common modes: input offset

* supplies and references
vdd vdd 0 {vdd}
vsup_pd vdd_pd 0 {vdd}
vsup_pu vdd_pu 0 {vdd}
vref_src vref_r 0 {vref}
rref_pd vref_r inp_pd 100
vrefu_src vrefu_r 0 {vdd-vref}
rref_pu vrefu_r inp_pu 100
ven en_r 0 {vdd}
ren en_r en 100

* 10 uA bias for each op-amp from iref
iref_src bias_ref 0 {iref}
xbias_ref bias_ref bias_ref vdd vdd sg13_lv_pmos w=4u l=1u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbias_pd ibias_pd bias_ref vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbias_pu ibias_pu bias_ref vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* followers at vref and at vdd - vref
xamp_pd inp_pd out_pd out_pd ibias_pd en vdd_pd 0 cal_opamp
xamp_pu inp_pu out_pu out_pu ibias_pu en vdd_pu 0 cal_opamp

* loads: the gates of the pass devices and their copies in cal_integ, channels held on
xgate_pd vdd out_pd vdd vdd sg13_lv_pmos w=6u l=1u m=24 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xgate_pu 0 out_pu 0 0 sg13_lv_nmos w=4u l=2u m=18 as=1.16p ad=1.16p ps=8.58u pd=8.58u
cw_out_pd out_pd 0 20f
cw_out_pu out_pu 0 20f

.control
set num_threads=1
op
let offset_pd = (v(out_pd) - v(inp_pd)) * 1000
let offset_pu = (v(out_pu) - v(inp_pu)) * 1000
echo "opamp_offset_mv = $&offset_pd"
echo "opamp_offset_pd_mv = $&offset_pd"
echo "opamp_offset_pu_mv = $&offset_pu"
.endc

.end
