* ckbuf: quarter-rate clock buffer with glitch-free enable

.subckt ckbuf ck en ckq ckqb vdd vss

* clock inverse
xmcknn ckn ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ four latch gates and two keepers
xmcknp ckn ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
cw_ckn ckn vss 0.5f

* enable resync latch, transparent while ck is high
* en is asynchronous, so it is first held over the high phase. The gate latch then takes it
* after ck falls and has the whole low phase to settle before the next rising edge.
xmran resync ck en vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ off the clock path, minimum
xmrap resync ckn en vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmrbn resyncb resync vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmrbp resyncb resync vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmrkn1 rkn resyncb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ keeper, on while ck is low
xmrkn2 resync ckn rkn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmrkp1 rkp resyncb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmrkp2 resync ck rkp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* gate latch, transparent while ck is low
xmgan hold ckn resyncb vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgap hold ck resyncb vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgbn enl hold vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgbp enl hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmgkn1 gkn enl vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ keeper, on while ck is high
xmgkn2 hold ck gkn vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgkp1 gkp enl vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgkp2 hold ckn gkp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
cw_enl enl vss 0.5f

* clock gate and ckq driver
* The edge devices are eight instances each. The kit draws dL once per instance, so the
* split averages the draws and narrows the delay spread between the four buffers.
xmnan1a ckqn ck naxa vss sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u  $ ck next to the output, enl settled below it
xmnan2a naxa enl vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u  $ grown with the driver, which alone gained only 6 ps at ss
xmnap1a ckqn ck vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.319p ad=0.319p ps=2.78u pd=2.78u  $ sets the falling ckq against the two-high pull-down
xmnan1b ckqn ck naxb vss sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xmnan2b naxb enl vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xmnap1b ckqn ck vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.319p ad=0.319p ps=2.78u pd=2.78u
xmnan1c ckqn ck naxc vss sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xmnan2c naxc enl vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xmnap1c ckqn ck vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.319p ad=0.319p ps=2.78u pd=2.78u
xmnan1d ckqn ck naxd vss sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xmnan2d naxd enl vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xmnap1d ckqn ck vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.319p ad=0.319p ps=2.78u pd=2.78u
xmnan1e ckqn ck naxe vss sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xmnan2e naxe enl vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xmnap1e ckqn ck vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.319p ad=0.319p ps=2.78u pd=2.78u
xmnan1f ckqn ck naxf vss sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xmnan2f naxf enl vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xmnap1f ckqn ck vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.319p ad=0.319p ps=2.78u pd=2.78u
xmnan1g ckqn ck naxg vss sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xmnan2g naxg enl vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xmnap1g ckqn ck vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.319p ad=0.319p ps=2.78u pd=2.78u
xmnan1h ckqn ck naxh vss sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xmnan2h naxh enl vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
xmnap1h ckqn ck vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.319p ad=0.319p ps=2.78u pd=2.78u
xmnap2 ckqn enl vdd vdd sg13_lv_pmos w=0.62u l=0.13u as=0.1798p ad=0.1798p ps=1.82u pd=1.82u  $ holds ckqn high while gated
cw_ckqn ckqn vss 1f
xmdrvan ckq ckqn vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ 125 to 150 fF: three mux4 pins (25 to 32 each as drawn), retime and ckmon pins, wire 40
xmdrvap ckq ckqn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmdrvbn ckq ckqn vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmdrvbp ckq ckqn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmdrvcn ckq ckqn vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmdrvcp ckq ckqn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmdrvdn ckq ckqn vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmdrvdp ckq ckqn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmdrven ckq ckqn vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmdrvep ckq ckqn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmdrvfn ckq ckqn vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmdrvfp ckq ckqn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmdrvgn ckq ckqn vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmdrvgp ckq ckqn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmdrvhn ckq ckqn vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmdrvhp ckq ckqn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
cw_ckq ckq vss 2f

* ckqb, kept off the ckq path
xmcban ckqbx ckqn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ small, loads ckqn by 1 fF
xmcbap ckqbx ckqn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmcbbn ckqb ckqbx vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmcbbp ckqb ckqbx vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
cw_ckqb ckqb vss 0.5f

.ends ckbuf
