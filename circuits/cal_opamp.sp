* cal_opamp: two-stage Miller op-amp that holds a calibration replica at its reference
.subckt cal_opamp inp inn out ibias en vdd vss

* enable inverter
xen_p enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias stack on ibias
* The upper device is wide so that it sits in weak inversion: ncas lands about 0.28 V above
* nbias, which leaves the sink 0.25 V and keeps the cascode saturated down to out near 0.35 V.
xbias_on ibias en ncas vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbias_casc ibias ncas nbias vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* 2 x 2.75u/1u units carry the 10 uA; every NMOS current source is built from this unit
xbias nbias nbias vss vss sg13_lv_nmos w=2.75u l=1u m=2 as=0.935p ad=0.935p ps=6.18u pd=6.18u

* first stage
* 25 uA tail
xtail tail nbias vss vss sg13_lv_nmos w=2.75u l=1u m=5 as=0.935p ad=0.935p ps=6.18u pd=6.18u
* 54u/1.5u: 80 um2 a side for 0.6 mV sigma of offset, weak inversion keeps Vgs near 0.2 V
* so the tail keeps 0.3 V at 0.54 V common mode and 125 C
xin_n mir inn tail vss sg13_lv_nmos w=54u l=1.5u ng=2 as=18.36p ad=10.26p ps=109.4u pd=54.76u
xin_p first inp tail vss sg13_lv_nmos w=54u l=1.5u ng=2 as=18.36p ad=10.26p ps=109.4u pd=54.76u
* 11u/0.75u: short for a fast mirror pole, 0.5 mV sigma of offset, Vsg under 0.5 V at ss
xload_d mir mir vdd vdd sg13_lv_pmos w=11u l=0.75u as=3.74p ad=3.74p ps=22.68u pd=22.68u
xload first mir vdd vdd sg13_lv_pmos w=11u l=0.75u as=3.74p ad=3.74p ps=22.68u pd=22.68u

* second stage
* 64u/0.36u: 1.5 mS for the 1 pF gate load, sized against the sink for near zero offset at tt
xdrive out first vdd vdd sg13_lv_pmos w=64u l=0.36u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
* 120 uA sink, cascoded because the NMOS output conductance alone caps the gain near 50 dB
xsink_c out ncas sink vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xsink sink nbias vss vss sg13_lv_nmos w=2.75u l=1u m=25 as=0.935p ad=0.935p ps=6.18u pd=6.18u

* Miller compensation
* 1.2 kohm, about twice 1/gm of xdrive: left half plane zero near 75 MHz at tt
xrz first comp vss rppd w=1u l=4.4u
* 4.2 pF: with the pass gates of tx_cal, 3.5 pF left 50 to 54 deg of loop margin at ff
xcc comp out cap_cmim w=53u l=53u

* power-down: bias gates to vss, second stage off, out held at vss
xcas_off ncas enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbias_off nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfirst_off first en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout_off out enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load
cw_first first vss 10f
cw_mir mir vss 5f
cw_tail tail vss 5f
cw_comp comp vss 5f
cw_out out vss 20f
cw_nbias nbias vss 10f
cw_ncas ncas vss 10f
cw_sink sink vss 5f

.ends cal_opamp
