* predrv: main/post/pre select and inverter pre-driver of one slice

.subckt predrv am ap ar sel_post sel_pre in vdd vss

* select decode
* The main path is enabled by a NOR of the two selects, so it keeps its two-high stacks and
* the new cursor costs it only one more pair of drains on x.
xmnp1 main_on sel_post vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ static
xmnp2 main_on sel_pre vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmnp3 nor_mid sel_post vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmnp4 main_on sel_pre nor_mid vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmoffn main_off main_on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmoffp main_off main_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmpostn post_off sel_post vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmpostp post_off sel_post vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmpren pre_off sel_pre vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmprep pre_off sel_pre vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* select, main, post and pre
* The select devices sit next to the output, so the idle inputs never reach it.
xmma main_p am vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u  $ small: 25 of these load one mux4 output
xmmb x main_off main_p vdd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmmc x main_on main_n vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmmd main_n am vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmpa post_p ap vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmpb x post_off post_p vdd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmpc x sel_post post_n vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmpd post_n ap vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmra pre_p ar vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u  $ as the post path: same mux4 load, same edge
xmrb x pre_off pre_p vdd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xmrc x sel_pre pre_n vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmrd pre_n ar vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
cw_x x vss 0.7f

* pre-driver
xmin xb x vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.522p ad=0.522p ps=4.18u pd=4.18u
xmip xb x vdd vdd sg13_lv_pmos w=3.8u l=0.13u ng=2 ad=0.551p as=1.102p pd=4.38u ps=8.76u
cw_xb xb vss 0.5f
xmon in xb vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.725p as=1.45p pd=5.58u ps=11.16u  $ 60 ps edge into 50 fF of slice gates at ss, 5 ps to spare
xmop in xb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.45p as=2.175p pd=11.16u ps=16.74u
cw_in in vss 1f

.ends predrv
