* mux4: quarter-rate 4:1 mux with park and first pre-driver stages

.subckt mux4 d_0 d_1 d_2 d_3 ckq_0 ckq_1 ckq_2 ckq_3 park y yb vdd vss

* window gates
* Window k is ckq_k and ckq_(k+3). One set of windows and one merge serve both outputs,
* which part after the NOR, so each ckq pin drives two windows where it drove four.
* The opening clock sits next to the output, so it finds the stack below already discharged.
* Every PMOS here and below is a one-finger instance. The kit draws length mismatch once per
* instance, and it dominates a PMOS of this size, so the split averages it.
xmw0a0 win_0 ckq_0 win_0_s1a vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ two stacks of three, so a ckq pin sees the NMOS gate it saw with four windows
xmw0b0 win_0_s1a ckq_3 win_0_s2a vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw0c0 win_0_s2a d_0 vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw0a1 win_0 ckq_0 win_0_s1b vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw0b1 win_0_s1b ckq_3 win_0_s2b vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw0c1 win_0_s2b d_0 vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw0e0 win_0 ckq_3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ closing edge, eight fingers
xmw0e1 win_0 ckq_3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw0e2 win_0 ckq_3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw0e3 win_0 ckq_3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw0e4 win_0 ckq_3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw0e5 win_0 ckq_3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw0e6 win_0 ckq_3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw0e7 win_0 ckq_3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw0d0 win_0 ckq_0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw0d1 win_0 ckq_0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw0f0 win_0 d_0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ restores the window after it opens on a 0 and shares charge with the stack
xmw0f1 win_0 d_0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u

xmw1a0 win_1 ckq_1 win_1_s1a vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw1b0 win_1_s1a ckq_0 win_1_s2a vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw1c0 win_1_s2a d_1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw1a1 win_1 ckq_1 win_1_s1b vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw1b1 win_1_s1b ckq_0 win_1_s2b vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw1c1 win_1_s2b d_1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw1e0 win_1 ckq_0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw1e1 win_1 ckq_0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw1e2 win_1 ckq_0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw1e3 win_1 ckq_0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw1e4 win_1 ckq_0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw1e5 win_1 ckq_0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw1e6 win_1 ckq_0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw1e7 win_1 ckq_0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw1d0 win_1 ckq_1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw1d1 win_1 ckq_1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw1f0 win_1 d_1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw1f1 win_1 d_1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u

xmw2a0 win_2 ckq_2 win_2_s1a vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw2b0 win_2_s1a ckq_1 win_2_s2a vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw2c0 win_2_s2a d_2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw2a1 win_2 ckq_2 win_2_s1b vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw2b1 win_2_s1b ckq_1 win_2_s2b vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw2c1 win_2_s2b d_2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw2e0 win_2 ckq_1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw2e1 win_2 ckq_1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw2e2 win_2 ckq_1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw2e3 win_2 ckq_1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw2e4 win_2 ckq_1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw2e5 win_2 ckq_1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw2e6 win_2 ckq_1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw2e7 win_2 ckq_1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw2d0 win_2 ckq_2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw2d1 win_2 ckq_2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw2f0 win_2 d_2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw2f1 win_2 d_2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u

xmw3a0 win_3 ckq_3 win_3_s1a vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw3b0 win_3_s1a ckq_2 win_3_s2a vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw3c0 win_3_s2a d_3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw3a1 win_3 ckq_3 win_3_s1b vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw3b1 win_3_s1b ckq_2 win_3_s2b vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw3c1 win_3_s2b d_3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmw3e0 win_3 ckq_2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw3e1 win_3 ckq_2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw3e2 win_3 ckq_2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw3e3 win_3 ckq_2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw3e4 win_3 ckq_2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw3e5 win_3 ckq_2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw3e6 win_3 ckq_2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw3e7 win_3 ckq_2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw3d0 win_3 ckq_3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw3d1 win_3 ckq_3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw3f0 win_3 d_3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmw3f1 win_3 d_3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u

* pair merge, windows 0 and 2 on pair_0, 1 and 3 on pair_1
* Each pair joins windows two UI apart, so every handover from one window to the next passes
* through the NOR and every window edge meets the same stages. Each nand stack is built twice
* with the inputs swapped, so every window sees the same stack position.
xma0a pair_0 win_0 pair_0_s1 vss sg13_lv_nmos w=3.2u l=0.13u as=0.928p ad=0.928p ps=6.98u pd=6.98u  $ two stacks of two, each window in both places
xma0b pair_0_s1 win_2 vss vss sg13_lv_nmos w=3.2u l=0.13u as=0.928p ad=0.928p ps=6.98u pd=6.98u
xma0c pair_0 win_2 pair_0_s2 vss sg13_lv_nmos w=3.2u l=0.13u as=0.928p ad=0.928p ps=6.98u pd=6.98u
xma0d pair_0_s2 win_0 vss vss sg13_lv_nmos w=3.2u l=0.13u as=0.928p ad=0.928p ps=6.98u pd=6.98u
xma0f0 pair_0 win_0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma0f1 pair_0 win_0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma0f2 pair_0 win_0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma0f3 pair_0 win_0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma0f4 pair_0 win_0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma0f5 pair_0 win_0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma0g0 pair_0 win_2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma0g1 pair_0 win_2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma0g2 pair_0 win_2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma0g3 pair_0 win_2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma0g4 pair_0 win_2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma0g5 pair_0 win_2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

xma1a pair_1 win_1 pair_1_s1 vss sg13_lv_nmos w=3.2u l=0.13u as=0.928p ad=0.928p ps=6.98u pd=6.98u
xma1b pair_1_s1 win_3 vss vss sg13_lv_nmos w=3.2u l=0.13u as=0.928p ad=0.928p ps=6.98u pd=6.98u
xma1c pair_1 win_3 pair_1_s2 vss sg13_lv_nmos w=3.2u l=0.13u as=0.928p ad=0.928p ps=6.98u pd=6.98u
xma1d pair_1_s2 win_1 vss vss sg13_lv_nmos w=3.2u l=0.13u as=0.928p ad=0.928p ps=6.98u pd=6.98u
xma1f0 pair_1 win_1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma1f1 pair_1 win_1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma1f2 pair_1 win_1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma1f3 pair_1 win_1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma1f4 pair_1 win_1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma1f5 pair_1 win_1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma1g0 pair_1 win_3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma1g1 pair_1 win_3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma1g2 pair_1 win_3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma1g3 pair_1 win_3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma1g4 pair_1 win_3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xma1g5 pair_1 win_3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* pair nor
* The stacks on nor_s1_* have pair_0 next to the output and those on nor_s2_* pair_1.
xmoa0 nor pair_0 vss vss sg13_lv_nmos w=3.6u l=0.13u as=1.044p ad=1.044p ps=7.78u pd=7.78u
xmoa1 nor pair_0 vss vss sg13_lv_nmos w=3.6u l=0.13u as=1.044p ad=1.044p ps=7.78u pd=7.78u
xmob0 nor pair_1 vss vss sg13_lv_nmos w=3.6u l=0.13u as=1.044p ad=1.044p ps=7.78u pd=7.78u
xmob1 nor pair_1 vss vss sg13_lv_nmos w=3.6u l=0.13u as=1.044p ad=1.044p ps=7.78u pd=7.78u
xmoc0 nor pair_0 nor_s1_0 vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u  $ six stacks of two each way, inputs swapped
xmod0 nor_s1_0 pair_1 vdd vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmoc1 nor pair_0 nor_s1_0 vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmod1 nor_s1_0 pair_1 vdd vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmoc2 nor pair_0 nor_s1_1 vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmod2 nor_s1_1 pair_1 vdd vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmoc3 nor pair_0 nor_s1_1 vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmod3 nor_s1_1 pair_1 vdd vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmoc4 nor pair_0 nor_s1_2 vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmod4 nor_s1_2 pair_1 vdd vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmoc5 nor pair_0 nor_s1_2 vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmod5 nor_s1_2 pair_1 vdd vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmoe0 nor pair_1 nor_s2_0 vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmof0 nor_s2_0 pair_0 vdd vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmoe1 nor pair_1 nor_s2_0 vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmof1 nor_s2_0 pair_0 vdd vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmoe2 nor pair_1 nor_s2_1 vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmof2 nor_s2_1 pair_0 vdd vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmoe3 nor pair_1 nor_s2_1 vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmof3 nor_s2_1 pair_0 vdd vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmoe4 nor pair_1 nor_s2_2 vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmof4 nor_s2_2 pair_0 vdd vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmoe5 nor pair_1 nor_s2_2 vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u
xmof5 nor_s2_2 pair_0 vdd vdd sg13_lv_pmos w=1.33u l=0.13u as=0.3857p ad=0.3857p ps=3.24u pd=3.24u

* split to y and yb
* y takes the NOR through a pass gate and an inverter, yb through a nand and an inverter, so
* both are two stages from it. Park turns the pass gate off and pulls t high, and holds u high
* through the nand, so y = yb = 0. Each side has its own park inverter at its end of the cell.
xmta0 t park_t nor vss sg13_lv_nmos w=0.33u l=0.13u as=0.0957p ad=0.0957p ps=1.24u pd=1.24u  $ sized with the nand so that t and u cross together at ss
xmta1 t park_t nor vss sg13_lv_nmos w=0.33u l=0.13u as=0.0957p ad=0.0957p ps=1.24u pd=1.24u
xmta2 t park_t nor vss sg13_lv_nmos w=0.33u l=0.13u as=0.0957p ad=0.0957p ps=1.24u pd=1.24u
xmta3 t park_t nor vss sg13_lv_nmos w=0.33u l=0.13u as=0.0957p ad=0.0957p ps=1.24u pd=1.24u
xmta4 t park_t nor vss sg13_lv_nmos w=0.33u l=0.13u as=0.0957p ad=0.0957p ps=1.24u pd=1.24u
xmta5 t park_t nor vss sg13_lv_nmos w=0.33u l=0.13u as=0.0957p ad=0.0957p ps=1.24u pd=1.24u
xmtb0 t park nor vdd sg13_lv_pmos w=0.59u l=0.13u as=0.1711p ad=0.1711p ps=1.76u pd=1.76u
xmtb1 t park nor vdd sg13_lv_pmos w=0.59u l=0.13u as=0.1711p ad=0.1711p ps=1.76u pd=1.76u
xmtb2 t park nor vdd sg13_lv_pmos w=0.59u l=0.13u as=0.1711p ad=0.1711p ps=1.76u pd=1.76u
xmtb3 t park nor vdd sg13_lv_pmos w=0.59u l=0.13u as=0.1711p ad=0.1711p ps=1.76u pd=1.76u
xmtb4 t park nor vdd sg13_lv_pmos w=0.59u l=0.13u as=0.1711p ad=0.1711p ps=1.76u pd=1.76u
xmtb5 t park nor vdd sg13_lv_pmos w=0.59u l=0.13u as=0.1711p ad=0.1711p ps=1.76u pd=1.76u
xmtc t park_t vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ park only, 1 um so that y falls 0.4 ns after park at ss, not 1 ns
xmua0 u nor u_s0 vss sg13_lv_nmos w=0.92u l=0.13u as=0.2668p ad=0.2668p ps=2.42u pd=2.42u
xmub0 u_s0 park_u vss vss sg13_lv_nmos w=0.92u l=0.13u as=0.2668p ad=0.2668p ps=2.42u pd=2.42u
xmua1 u nor u_s1 vss sg13_lv_nmos w=0.92u l=0.13u as=0.2668p ad=0.2668p ps=2.42u pd=2.42u
xmub1 u_s1 park_u vss vss sg13_lv_nmos w=0.92u l=0.13u as=0.2668p ad=0.2668p ps=2.42u pd=2.42u
xmua2 u nor u_s2 vss sg13_lv_nmos w=0.92u l=0.13u as=0.2668p ad=0.2668p ps=2.42u pd=2.42u
xmub2 u_s2 park_u vss vss sg13_lv_nmos w=0.92u l=0.13u as=0.2668p ad=0.2668p ps=2.42u pd=2.42u
xmua3 u nor u_s3 vss sg13_lv_nmos w=0.92u l=0.13u as=0.2668p ad=0.2668p ps=2.42u pd=2.42u
xmub3 u_s3 park_u vss vss sg13_lv_nmos w=0.92u l=0.13u as=0.2668p ad=0.2668p ps=2.42u pd=2.42u
xmua4 u nor u_s4 vss sg13_lv_nmos w=0.92u l=0.13u as=0.2668p ad=0.2668p ps=2.42u pd=2.42u
xmub4 u_s4 park_u vss vss sg13_lv_nmos w=0.92u l=0.13u as=0.2668p ad=0.2668p ps=2.42u pd=2.42u
xmua5 u nor u_s5 vss sg13_lv_nmos w=0.92u l=0.13u as=0.2668p ad=0.2668p ps=2.42u pd=2.42u
xmub5 u_s5 park_u vss vss sg13_lv_nmos w=0.92u l=0.13u as=0.2668p ad=0.2668p ps=2.42u pd=2.42u
xmua6 u nor u_s6 vss sg13_lv_nmos w=0.92u l=0.13u as=0.2668p ad=0.2668p ps=2.42u pd=2.42u
xmub6 u_s6 park_u vss vss sg13_lv_nmos w=0.92u l=0.13u as=0.2668p ad=0.2668p ps=2.42u pd=2.42u
xmua7 u nor u_s7 vss sg13_lv_nmos w=0.92u l=0.13u as=0.2668p ad=0.2668p ps=2.42u pd=2.42u
xmub7 u_s7 park_u vss vss sg13_lv_nmos w=0.92u l=0.13u as=0.2668p ad=0.2668p ps=2.42u pd=2.42u
xmuc0 u nor vdd vdd sg13_lv_pmos w=0.47u l=0.13u as=0.1363p ad=0.1363p ps=1.52u pd=1.52u
xmuc1 u nor vdd vdd sg13_lv_pmos w=0.47u l=0.13u as=0.1363p ad=0.1363p ps=1.52u pd=1.52u
xmuc2 u nor vdd vdd sg13_lv_pmos w=0.47u l=0.13u as=0.1363p ad=0.1363p ps=1.52u pd=1.52u
xmuc3 u nor vdd vdd sg13_lv_pmos w=0.47u l=0.13u as=0.1363p ad=0.1363p ps=1.52u pd=1.52u
xmuc4 u nor vdd vdd sg13_lv_pmos w=0.47u l=0.13u as=0.1363p ad=0.1363p ps=1.52u pd=1.52u
xmuc5 u nor vdd vdd sg13_lv_pmos w=0.47u l=0.13u as=0.1363p ad=0.1363p ps=1.52u pd=1.52u
xmuc6 u nor vdd vdd sg13_lv_pmos w=0.47u l=0.13u as=0.1363p ad=0.1363p ps=1.52u pd=1.52u
xmuc7 u nor vdd vdd sg13_lv_pmos w=0.47u l=0.13u as=0.1363p ad=0.1363p ps=1.52u pd=1.52u
xmud u park_u vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ park only, static
xmpta park_t park vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmptb park_t park vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmpua park_u park vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmpub park_u park vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* output inverters
xmfya0 y t vss vss sg13_lv_nmos w=1.75u l=0.13u as=0.5075p ad=0.5075p ps=4.08u pd=4.08u  $ 25 pre-driver inputs and 50 fF of wire
xmfya1 y t vss vss sg13_lv_nmos w=1.75u l=0.13u as=0.5075p ad=0.5075p ps=4.08u pd=4.08u
xmfya2 y t vss vss sg13_lv_nmos w=1.75u l=0.13u as=0.5075p ad=0.5075p ps=4.08u pd=4.08u
xmfya3 y t vss vss sg13_lv_nmos w=1.75u l=0.13u as=0.5075p ad=0.5075p ps=4.08u pd=4.08u
xmfyb0 y t vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u  $ sets the rise of both outputs against their fall
xmfyb1 y t vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfyb2 y t vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfyb3 y t vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfyb4 y t vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfyb5 y t vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfyb6 y t vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfyb7 y t vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfyb8 y t vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfyb9 y t vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfyb10 y t vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfyb11 y t vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u

xmfyba0 yb u vss vss sg13_lv_nmos w=1.75u l=0.13u as=0.5075p ad=0.5075p ps=4.08u pd=4.08u
xmfyba1 yb u vss vss sg13_lv_nmos w=1.75u l=0.13u as=0.5075p ad=0.5075p ps=4.08u pd=4.08u
xmfyba2 yb u vss vss sg13_lv_nmos w=1.75u l=0.13u as=0.5075p ad=0.5075p ps=4.08u pd=4.08u
xmfyba3 yb u vss vss sg13_lv_nmos w=1.75u l=0.13u as=0.5075p ad=0.5075p ps=4.08u pd=4.08u
xmfybb0 yb u vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfybb1 yb u vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfybb2 yb u vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfybb3 yb u vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfybb4 yb u vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfybb5 yb u vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfybb6 yb u vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfybb7 yb u vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfybb8 yb u vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfybb9 yb u vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfybb10 yb u vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u
xmfybb11 yb u vdd vdd sg13_lv_pmos w=0.74u l=0.13u as=0.2146p ad=0.2146p ps=2.06u pd=2.06u

.ends mux4
