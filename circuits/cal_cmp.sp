* cal_cmp: StrongARM comparator with pmos inputs for a low common mode, an SR latch and a valid flag

.subckt cal_cmp inp inn clk q valid vdd vss

* clock
xmcn clkb clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmcp clkb clk vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* tail and input pair
* 24u x 0.8u inputs: under 1 mV of offset sigma with the kit's dL, and gain ahead of the latch
xmt ts clkb vdd vdd sg13_lv_pmos w=24u l=0.13u as=6.96p ad=6.96p ps=48.58u pd=48.58u
xm1 x1 inp ts vdd sg13_lv_pmos w=24u l=0.8u as=6.96p ad=6.96p ps=48.58u pd=48.58u
xm2 x2 inn ts vdd sg13_lv_pmos w=24u l=0.8u as=6.96p ad=6.96p ps=48.58u pd=48.58u

* regenerative pairs, outputs reset low
* Long, so their Vt and dL mismatch, divided by the input pair's gain, stays near 1 mV sigma
xm3 o1 o2 x1 vdd sg13_lv_pmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xm4 o2 o1 x2 vdd sg13_lv_pmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xm5 o1 o2 vss vss sg13_lv_nmos w=6u l=0.8u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xm6 o2 o1 vss vss sg13_lv_nmos w=6u l=0.8u as=1.74p ad=1.74p ps=12.58u pd=12.58u

* reset
xmr1 x1 clkb vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmr2 x2 clkb vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmr3 o1 clkb vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmr4 o2 clkb vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
cw_o1 o1 vss 2f
cw_o2 o2 vss 2f

* NOR latch, set by o2 (inp above inn)
xml1 qb o2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xml2 qb qi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xml3 qb qi nl1 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xml4 nl1 o2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xml5 qi o1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xml6 qi qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xml7 qi qb nl2 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xml8 nl2 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* output buffer
xmq1 qn qi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmq2 qn qi vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmq3 q qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmq4 q qn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
cw_q q vss 3f

* decided: one StrongARM output high while the other is low
* The inverters trip below the NANDs, so two equal outputs never read as a decision, whatever
* their level. Each output sees one inverter and one NAND input, so o1 and o2 stay
* equally loaded.
xmd1n n1 o1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ trips at 0.52 V at tt, the NAND at 0.59 V
xmd1p n1 o1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmd2n n2 o2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmd2p n2 o2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xma1n1 a1 o1 na1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ minimum, so each output carries only a few fF more
xma1n2 na1 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xma1p1 a1 o1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xma1p2 a1 n2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xma2n1 a2 o2 na2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xma2n2 na2 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xma2p1 a2 o2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xma2p2 a2 n1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmdcn1 dec a1 ndc vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmdcn2 ndc a2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmdcp1 dec a1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmdcp2 dec a2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
cw_dec dec vss 1f

* clear while clk is high and nothing is decided yet
* It takes clkb, the node that resets o1 and o2, so it is off before dec can fall at the
* end of a compare and the flag holds through the low phase.
xmcl1 clr clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmcl2 clr dec vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmcl3 clr dec ncl vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmcl4 ncl clkb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* NOR latch, set by dec, cleared by clr
xmv1 vb dec vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as the q latch
xmv2 vb vi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmv3 vb vi nv1 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmv4 nv1 dec vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmv5 vi clr vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmv6 vi vb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmv7 vi vb nv2 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmv8 nv2 clr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* valid buffer, as for q
xmw1 vn vi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmw2 vn vi vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmw3 valid vn vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ a synchroniser flop and wire, as q
xmw4 valid vn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
cw_valid valid vss 3f

.ends cal_cmp
