* Behavioural stand-ins for the lane's leaf cells, never part of the signoff lane deck

* digital primitives
.model standin_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model standin_dac dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.model standin_inv d_inverter(rise_delay=10p fall_delay=10p)
.model standin_and d_and(rise_delay=10p fall_delay=10p)
.model standin_or d_or(rise_delay=10p fall_delay=10p)
.model standin_flop d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=10p
+ fall_delay=10p ic=0)
.model standin_latch d_dlatch(data_delay=20p enable_delay=20p set_delay=20p reset_delay=20p
+ rise_delay=10p fall_delay=10p ic=0)

* resistive output stage that draws its current from vdd, with c from 0 (low) to 1 (high)
.subckt standin_drive c out vdd vss gon=10m
bup vdd out i = {gon}*v(c)*v(vdd,out)
bdn out vss i = {gon}*(1-v(c))*v(out,vss)
.ends standin_drive

* ckbuf: en is sampled while ck is low, so ckq never gives a runt pulse
.subckt ckbuf ck en ckq ckqb vdd vss
cin_ck ck vss 8f
cin_en en vss 2f
ain [ck en] [ckd end] standin_adc
ackn ckd ckn standin_inv
agate end ckn null null enl enlb standin_latch
aand [ckd enl] q standin_and
aqb q qb standin_inv
aout [q qb] [cq cqb] standin_dac
xq cq ckq vdd vss standin_drive gon=20m
xqb cqb ckqb vdd vss standin_drive gon=5m
.ends ckbuf

.subckt ckdiv ck rstb ck312 vdd vss
cin_ck ck vss 4f
cin_rstb rstb vss 2f
ain [ck rstb] [ckd rstbd] standin_adc
arst rstbd rst standin_inv
aflop qb ckd null rst q qb standin_flop
aout [q] [cq] standin_dac
xq cq ck312 vdd vss standin_drive gon=20m
.ends ckdiv

* ckmon: ripple divide-by-8 of one gated phase
.subckt ckmon ck rstb mon vdd vss
cin_ck ck vss 4f
cin_rstb rstb vss 2f
ain [ck rstb] [ckd rstbd] standin_adc
arst rstbd rst standin_inv
aflop1 q1b ckd null rst q1 q1b standin_flop
aflop2 q2b q1b null rst q2 q2b standin_flop
aflop3 q3b q2b null rst q3 q3b standin_flop
aout [q3] [cmon] standin_dac
xmon cmon mon vdd vss standin_drive gon=20m
.ends ckmon

* the kit's and2 that holds ckmon in reset while ck_en is low
.subckt sg13g2_and2_1 x a b vdd vss
cin_a a vss 2f
cin_b b vss 2f
ain [a b] [ad bd] standin_adc
aand [ad bd] xd standin_and
aout [xd] [cx] standin_dac
xout cx x vdd vss standin_drive gon=5m
.ends sg13g2_and2_1

* ser16to8: wclk toggles on clk, the word is taken on the edge where wclk falls,
* and the held high byte follows on the next edge
.subckt ser16to8 clk rstb word_0 word_1 word_2 word_3 word_4 word_5 word_6 word_7
+ word_8 word_9 word_10 word_11 word_12 word_13 word_14 word_15
+ wclk d8_0 d8_1 d8_2 d8_3 d8_4 d8_5 d8_6 d8_7 vdd vss
cin_clk clk vss 20f
cin_rstb rstb vss 20f
ain [clk rstb word_0 word_1 word_2 word_3 word_4 word_5 word_6 word_7
+ word_8 word_9 word_10 word_11 word_12 word_13 word_14 word_15]
+ [ckd rstbd w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15] standin_adc
arst rstbd rst standin_inv
awclk wclkbd ckd null rst wclkd wclkbd standin_flop
ahigh0 w8 ckd null rst hb0 null standin_flop
ahigh1 w9 ckd null rst hb1 null standin_flop
ahigh2 w10 ckd null rst hb2 null standin_flop
ahigh3 w11 ckd null rst hb3 null standin_flop
ahigh4 w12 ckd null rst hb4 null standin_flop
ahigh5 w13 ckd null rst hb5 null standin_flop
ahigh6 w14 ckd null rst hb6 null standin_flop
ahigh7 w15 ckd null rst hb7 null standin_flop
alow0 [wclkd w0] lo0 standin_and
ahold0 [wclkbd hb0] hi0 standin_and
asel0 [lo0 hi0] n0 standin_or
abyte0 n0 ckd null rst q0 null standin_flop
alow1 [wclkd w1] lo1 standin_and
ahold1 [wclkbd hb1] hi1 standin_and
asel1 [lo1 hi1] n1 standin_or
abyte1 n1 ckd null rst q1 null standin_flop
alow2 [wclkd w2] lo2 standin_and
ahold2 [wclkbd hb2] hi2 standin_and
asel2 [lo2 hi2] n2 standin_or
abyte2 n2 ckd null rst q2 null standin_flop
alow3 [wclkd w3] lo3 standin_and
ahold3 [wclkbd hb3] hi3 standin_and
asel3 [lo3 hi3] n3 standin_or
abyte3 n3 ckd null rst q3 null standin_flop
alow4 [wclkd w4] lo4 standin_and
ahold4 [wclkbd hb4] hi4 standin_and
asel4 [lo4 hi4] n4 standin_or
abyte4 n4 ckd null rst q4 null standin_flop
alow5 [wclkd w5] lo5 standin_and
ahold5 [wclkbd hb5] hi5 standin_and
asel5 [lo5 hi5] n5 standin_or
abyte5 n5 ckd null rst q5 null standin_flop
alow6 [wclkd w6] lo6 standin_and
ahold6 [wclkbd hb6] hi6 standin_and
asel6 [lo6 hi6] n6 standin_or
abyte6 n6 ckd null rst q6 null standin_flop
alow7 [wclkd w7] lo7 standin_and
ahold7 [wclkbd hb7] hi7 standin_and
asel7 [lo7 hi7] n7 standin_or
abyte7 n7 ckd null rst q7 null standin_flop
aout [wclkd q0 q1 q2 q3 q4 q5 q6 q7] [cw c0 c1 c2 c3 c4 c5 c6 c7] standin_dac
xwclk cw wclk vdd vss standin_drive gon=5m
xd8_0 c0 d8_0 vdd vss standin_drive gon=5m
xd8_1 c1 d8_1 vdd vss standin_drive gon=5m
xd8_2 c2 d8_2 vdd vss standin_drive gon=5m
xd8_3 c3 d8_3 vdd vss standin_drive gon=5m
xd8_4 c4 d8_4 vdd vss standin_drive gon=5m
xd8_5 c5 d8_5 vdd vss standin_drive gon=5m
xd8_6 c6 d8_6 vdd vss standin_drive gon=5m
xd8_7 c7 d8_7 vdd vss standin_drive gon=5m
.ends ser16to8

* retime: d8 taken on the fall of ck312, the high nibble held on ckq_3, and each output
* flop clocked two phases after the start of its window. The nibble select is ck312 taken
* on ckq_2 and passed along the phases so that each output flop sees it settled. The main
* flop of window k takes the bit before its own from the same bytes, and the post flop takes
* the main flop of window k-1.
.subckt retime d8_0 d8_1 d8_2 d8_3 d8_4 d8_5 d8_6 d8_7 ckq_0 ckq_1 ckq_2 ckq_3 ck312
+ dr_0 dr_1 dr_2 dr_3 dm_0 dm_1 dm_2 dm_3 dp_0 dp_1 dp_2 dp_3 vdd vss
cin_d8_0 d8_0 vss 2f
cin_d8_1 d8_1 vss 2f
cin_d8_2 d8_2 vss 2f
cin_d8_3 d8_3 vss 2f
cin_d8_4 d8_4 vss 2f
cin_d8_5 d8_5 vss 2f
cin_d8_6 d8_6 vss 2f
cin_d8_7 d8_7 vss 2f
cin_ckq_0 ckq_0 vss 10f
cin_ckq_1 ckq_1 vss 10f
cin_ckq_2 ckq_2 vss 10f
cin_ckq_3 ckq_3 vss 10f
cin_ck312 ck312 vss 10f
ain [d8_0 d8_1 d8_2 d8_3 d8_4 d8_5 d8_6 d8_7 ckq_0 ckq_1 ckq_2 ckq_3 ck312] [e0 e1 e2 e3
+ e4 e5 e6 e7 k0 k1 k2 k3 c312] standin_adc
ack312b c312 c312b standin_inv
acap0 e0 c312b null null r0 null standin_flop
acap1 e1 c312b null null r1 null standin_flop
acap2 e2 c312b null null r2 null standin_flop
acap3 e3 c312b null null r3 null standin_flop
acap4 e4 c312b null null r4 null standin_flop
acap5 e5 c312b null null r5 null standin_flop
acap6 e6 c312b null null r6 null standin_flop
acap7 e7 c312b null null r7 null standin_flop
ahold0 r4 k3 null null b0 null standin_flop
ahold1 r5 k3 null null b1 null standin_flop
ahold2 r6 k3 null null b2 null standin_flop
ahold3 r7 k3 null null b3 null standin_flop
as2 c312 k2 null null s2 null standin_flop
as3 s2 k3 null null s3 null standin_flop
as0 s3 k0 null null s0 null standin_flop
as1 s0 k1 null null s1 s1b standin_flop
asd s1 k2 null null sd sdb standin_flop
amlo0 [s1 r0] ma0 standin_and
amhi0 [s1b b0] mb0 standin_and
amsel0 [ma0 mb0] md0 standin_or
amflop0 md0 k2 null null m0 null standin_flop
aplo0 [s1 b3] pa0 standin_and
aphi0 [s1b r3] pb0 standin_and
apsel0 [pa0 pb0] pd0 standin_or
apflop0 pd0 k2 null null p0 null standin_flop
amlo1 [s1 r1] ma1 standin_and
amhi1 [s1b b1] mb1 standin_and
amsel1 [ma1 mb1] md1 standin_or
amflop1 md1 k3 null null m1 null standin_flop
aplo1 [s1 r0] pa1 standin_and
aphi1 [s1b b0] pb1 standin_and
apsel1 [pa1 pb1] pd1 standin_or
apflop1 pd1 k3 null null p1 null standin_flop
amlo2 [s1 r2] ma2 standin_and
amhi2 [s1b b2] mb2 standin_and
amsel2 [ma2 mb2] md2 standin_or
amflop2 md2 k0 null null m2 null standin_flop
aplo2 [s1 r1] pa2 standin_and
aphi2 [s1b b1] pb2 standin_and
apsel2 [pa2 pb2] pd2 standin_or
apflop2 pd2 k0 null null p2 null standin_flop
amlo3 [sd r3] ma3 standin_and
amhi3 [sdb b3] mb3 standin_and
amsel3 [ma3 mb3] md3 standin_or
amflop3 md3 k1 null null m3 null standin_flop
aplo3 [sd r2] pa3 standin_and
aphi3 [sdb b2] pb3 standin_and
apsel3 [pa3 pb3] pd3 standin_or
apflop3 pd3 k1 null null p3 null standin_flop
aqflop0 p3 k2 null null q0 null standin_flop
aqflop1 p0 k3 null null q1 null standin_flop
aqflop2 p1 k0 null null q2 null standin_flop
aqflop3 p2 k1 null null q3 null standin_flop
aout [m0 m1 m2 m3 p0 p1 p2 p3 q0 q1 q2 q3] [cm0 cm1 cm2 cm3 cp0 cp1 cp2 cp3 cq0 cq1 cq2 cq3]
+ standin_dac
xdr_0 cm0 dr_0 vdd vss standin_drive gon=5m
xdr_1 cm1 dr_1 vdd vss standin_drive gon=5m
xdr_2 cm2 dr_2 vdd vss standin_drive gon=5m
xdr_3 cm3 dr_3 vdd vss standin_drive gon=5m
xdm_0 cp0 dm_0 vdd vss standin_drive gon=5m
xdm_1 cp1 dm_1 vdd vss standin_drive gon=5m
xdm_2 cp2 dm_2 vdd vss standin_drive gon=5m
xdm_3 cp3 dm_3 vdd vss standin_drive gon=5m
xdp_0 cq0 dp_0 vdd vss standin_drive gon=5m
xdp_1 cq1 dp_1 vdd vss standin_drive gon=5m
xdp_2 cq2 dp_2 vdd vss standin_drive gon=5m
xdp_3 cq3 dp_3 vdd vss standin_drive gon=5m
.ends retime

* mux4: window k is ckq_k and ckq_(k+3); park forces y = yb = 0
.subckt mux4 d_0 d_1 d_2 d_3 ckq_0 ckq_1 ckq_2 ckq_3 park y yb vdd vss
cin_d_0 d_0 vss 5f
cin_d_1 d_1 vss 5f
cin_d_2 d_2 vss 5f
cin_d_3 d_3 vss 5f
cin_ckq_0 ckq_0 vss 15f
cin_ckq_1 ckq_1 vss 15f
cin_ckq_2 ckq_2 vss 15f
cin_ckq_3 ckq_3 vss 15f
cin_park park vss 2f
ain [d_0 d_1 d_2 d_3 ckq_0 ckq_1 ckq_2 ckq_3 park] [e0 e1 e2 e3 k0 k1 k2 k3 pk] standin_adc
apark pk run standin_inv
ainv0 e0 eb0 standin_inv
ainv1 e1 eb1 standin_inv
ainv2 e2 eb2 standin_inv
ainv3 e3 eb3 standin_inv
atrue0 [run k0 k3 e0] t0 standin_and
acomp0 [run k0 k3 eb0] f0 standin_and
atrue1 [run k1 k0 e1] t1 standin_and
acomp1 [run k1 k0 eb1] f1 standin_and
atrue2 [run k2 k1 e2] t2 standin_and
acomp2 [run k2 k1 eb2] f2 standin_and
atrue3 [run k3 k2 e3] t3 standin_and
acomp3 [run k3 k2 eb3] f3 standin_and
ay [t0 t1 t2 t3] yd standin_or
ayb [f0 f1 f2 f3] ybd standin_or
aout [yd ybd] [cy cyb] standin_dac
xy cy y vdd vss standin_drive gon=50m
xyb cyb yb vdd vss standin_drive gon=50m
.ends mux4

* predrv: analog, so that a multiplier scales its drive and its load together
* Both selects low is the main cursor, and sel_post wins if both are ever high.
.subckt predrv am ap ar sel_post sel_pre in vdd vss
cin_am am vss 3f
cin_ap ap vss 3f
cin_ar ar vss 3f
cin_sel_post sel_post vss 1f
cin_sel_pre sel_pre vss 1f
bup vdd in i = 50m*v(vdd,in)/(1+exp((v(x)-0.5*v(vdd,vss))/0.04))
bdn in vss i = 50m*v(in,vss)/(1+exp((0.5*v(vdd,vss)-v(x))/0.04))
bx x 0 v = v(sel_post,vss) > 0.5*v(vdd,vss) ? v(ap,vss)
+ : (v(sel_pre,vss) > 0.5*v(vdd,vss) ? v(ar,vss) : v(am,vss))
.ends predrv

* slice: 1200 ohm each way at code 16, 1.5 % of that a code step
.subckt slice in pad pub_0 pub_1 pub_2 pub_3 pub_4 pd_0 pd_1 pd_2 pd_3 pd_4 vdd vss
cin in vss 20f
cpad pad vss 5f
bcpu cpu 0 v = 1*(v(pub_0,vss) < 0.5*v(vdd,vss))
+ + 2*(v(pub_1,vss) < 0.5*v(vdd,vss))
+ + 4*(v(pub_2,vss) < 0.5*v(vdd,vss))
+ + 8*(v(pub_3,vss) < 0.5*v(vdd,vss))
+ + 16*(v(pub_4,vss) < 0.5*v(vdd,vss))
bcpd cpd 0 v = 1*(v(pd_0,vss) > 0.5*v(vdd,vss))
+ + 2*(v(pd_1,vss) > 0.5*v(vdd,vss))
+ + 4*(v(pd_2,vss) > 0.5*v(vdd,vss))
+ + 8*(v(pd_3,vss) > 0.5*v(vdd,vss))
+ + 16*(v(pd_4,vss) > 0.5*v(vdd,vss))
bup vdd pad i = (1+0.015*(v(cpu)-16))/1200*v(vdd,pad)/(1+exp((v(in,vss)-0.5*v(vdd,vss))/0.04))
bdn pad vss i = (1+0.015*(v(cpd)-16))/1200*v(pad,vss)/(1+exp((0.5*v(vdd,vss)-v(in,vss))/0.04))
.ends slice

* slice_half: 2400 ohm each way at code 16, 1.5 % of that a code step
.subckt slice_half in pad pub_0 pub_1 pub_2 pub_3 pub_4 pd_0 pd_1 pd_2 pd_3 pd_4 vdd vss
cin in vss 10f
cpad pad vss 2f
bcpu cpu 0 v = 1*(v(pub_0,vss) < 0.5*v(vdd,vss))
+ + 2*(v(pub_1,vss) < 0.5*v(vdd,vss))
+ + 4*(v(pub_2,vss) < 0.5*v(vdd,vss))
+ + 8*(v(pub_3,vss) < 0.5*v(vdd,vss))
+ + 16*(v(pub_4,vss) < 0.5*v(vdd,vss))
bcpd cpd 0 v = 1*(v(pd_0,vss) > 0.5*v(vdd,vss))
+ + 2*(v(pd_1,vss) > 0.5*v(vdd,vss))
+ + 4*(v(pd_2,vss) > 0.5*v(vdd,vss))
+ + 8*(v(pd_3,vss) > 0.5*v(vdd,vss))
+ + 16*(v(pd_4,vss) > 0.5*v(vdd,vss))
bup vdd pad i = (1+0.015*(v(cpu)-16))/2400*v(vdd,pad)/(1+exp((v(in,vss)-0.5*v(vdd,vss))/0.04))
bdn pad vss i = (1+0.015*(v(cpd)-16))/2400*v(pad,vss)/(1+exp((0.5*v(vdd,vss)-v(in,vss))/0.04))
.ends slice_half

.subckt pad pad vdd vss
cpad pad vss 200f
.ends pad
