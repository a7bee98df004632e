* mux4: quarter-rate 4:1 mux with park and first pre-driver stages

.subckt mux4 d_0 d_1 d_2 d_3 ckq_0 ckq_1 ckq_2 ckq_3 park y yb vdd vss

* data inverters for the yb side
xmdn0 db_0 d_0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ settles well inside the 150 ps ahead of its window
xmdp0 db_0 d_0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmdn1 db_1 d_1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmdp1 db_1 d_1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmdn2 db_2 d_2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmdp2 db_2 d_2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmdn3 db_3 d_3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmdp3 db_3 d_3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* window gates, y side
* Window k is ckq_k and ckq_(k+3). The opening clock sits next to the output, so it finds the
* stack below already discharged.
* The closing PMOS here, and the pair, NOR and output PMOS below, are split into separate
* instances of one finger each. The kit draws length mismatch once per instance, and it
* dominates a PMOS of this size, so the split averages it.
xmwy0a win_y_0 ckq_0 win_y_0_s1 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ three in series, four gates on each ckq pin
xmwy0b win_y_0_s1 ckq_3 win_y_0_s2 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwy0c win_y_0_s2 d_0 vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwy0d win_y_0 ckq_0 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
xmwy0e0 win_y_0 ckq_3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=1.93u pd=1.93u
xmwy0e1 win_y_0 ckq_3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=1.93u pd=1.93u
xmwy0f win_y_0 d_0 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u

xmwy1a win_y_1 ckq_1 win_y_1_s1 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwy1b win_y_1_s1 ckq_0 win_y_1_s2 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwy1c win_y_1_s2 d_1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwy1d win_y_1 ckq_1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
xmwy1e0 win_y_1 ckq_0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=1.93u pd=1.93u
xmwy1e1 win_y_1 ckq_0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=1.93u pd=1.93u
xmwy1f win_y_1 d_1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u

xmwy2a win_y_2 ckq_2 win_y_2_s1 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwy2b win_y_2_s1 ckq_1 win_y_2_s2 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwy2c win_y_2_s2 d_2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwy2d win_y_2 ckq_2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
xmwy2e0 win_y_2 ckq_1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=1.93u pd=1.93u
xmwy2e1 win_y_2 ckq_1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=1.93u pd=1.93u
xmwy2f win_y_2 d_2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u

xmwy3a win_y_3 ckq_3 win_y_3_s1 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwy3b win_y_3_s1 ckq_2 win_y_3_s2 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwy3c win_y_3_s2 d_3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwy3d win_y_3 ckq_3 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
xmwy3e0 win_y_3 ckq_2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=1.93u pd=1.93u
xmwy3e1 win_y_3 ckq_2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=1.93u pd=1.93u
xmwy3f win_y_3 d_3 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u

* pair merge with park, y side
* Each nand stack is built twice with the inputs swapped, so every window sees the same
* stack position. Park cuts the shared pmos supply and pulls both pair nodes low.
xmay0a pair_y_0 win_y_0 pair_y_0_s1 vss sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.97u pd=3.97u  $ two stacks of two, each window in both places
xmay0b pair_y_0_s1 win_y_1 vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.97u pd=3.97u
xmay0c pair_y_0 win_y_1 pair_y_0_s2 vss sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.97u pd=3.97u
xmay0d pair_y_0_s2 win_y_0 vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.97u pd=3.97u
xmay0e pair_y_0 park vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ park only, static
xmay0f0 pair_y_0 win_y_0 supply_y vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmay0f1 pair_y_0 win_y_0 supply_y vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmay0f2 pair_y_0 win_y_0 supply_y vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmay0g0 pair_y_0 win_y_1 supply_y vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmay0g1 pair_y_0 win_y_1 supply_y vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmay0g2 pair_y_0 win_y_1 supply_y vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmay1a pair_y_1 win_y_2 pair_y_1_s1 vss sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.97u pd=3.97u
xmay1b pair_y_1_s1 win_y_3 vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.97u pd=3.97u
xmay1c pair_y_1 win_y_3 pair_y_1_s2 vss sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.97u pd=3.97u
xmay1d pair_y_1_s2 win_y_2 vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.97u pd=3.97u
xmay1e pair_y_1 park vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmay1f0 pair_y_1 win_y_2 supply_y vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmay1f1 pair_y_1 win_y_2 supply_y vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmay1f2 pair_y_1 win_y_2 supply_y vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmay1g0 pair_y_1 win_y_3 supply_y vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmay1g1 pair_y_1 win_y_3 supply_y vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmay1g2 pair_y_1 win_y_3 supply_y vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmapy supply_y park vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.2u  $ wide, so park costs the opening edge little

* pair nor and output inverter, y side
xmoya nor_y pair_y_0 vss vss sg13_lv_nmos w=3.6u l=0.13u as=1.04p ad=1.04p ps=8.36u pd=8.36u
xmoyb nor_y pair_y_1 vss vss sg13_lv_nmos w=3.6u l=0.13u as=1.04p ad=1.04p ps=8.36u pd=8.36u
xmoyc0 nor_y pair_y_0 nor_y_s1 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.32u pd=3.32u  $ two stacks of two, inputs swapped
xmoyc1 nor_y pair_y_0 nor_y_s1 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.32u pd=3.32u
xmoyd0 nor_y_s1 pair_y_1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.32u pd=3.32u
xmoyd1 nor_y_s1 pair_y_1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.32u pd=3.32u
xmoye0 nor_y pair_y_1 nor_y_s2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.32u pd=3.32u
xmoye1 nor_y pair_y_1 nor_y_s2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.32u pd=3.32u
xmoyf0 nor_y_s2 pair_y_0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.32u pd=3.32u
xmoyf1 nor_y_s2 pair_y_0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.32u pd=3.32u
xmfya y nor_y vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.03p ad=1.01p ps=15.6u pd=7.81u  $ 25 pre-driver inputs and 50 fF of wire
xmfyb0 y nor_y vdd vdd sg13_lv_pmos w=1.16u l=0.13u as=0.253p ad=0.169p ps=1.9u pd=1.27u  $ sets the opening path against the closing one for skew and duty
xmfyb1 y nor_y vdd vdd sg13_lv_pmos w=1.16u l=0.13u as=0.253p ad=0.169p ps=1.9u pd=1.27u
xmfyb2 y nor_y vdd vdd sg13_lv_pmos w=1.16u l=0.13u as=0.253p ad=0.169p ps=1.9u pd=1.27u
xmfyb3 y nor_y vdd vdd sg13_lv_pmos w=1.16u l=0.13u as=0.253p ad=0.169p ps=1.9u pd=1.27u
xmfyb4 y nor_y vdd vdd sg13_lv_pmos w=1.16u l=0.13u as=0.253p ad=0.169p ps=1.9u pd=1.27u
xmfyb5 y nor_y vdd vdd sg13_lv_pmos w=1.16u l=0.13u as=0.253p ad=0.169p ps=1.9u pd=1.27u
xmfyb6 y nor_y vdd vdd sg13_lv_pmos w=1.16u l=0.13u as=0.253p ad=0.169p ps=1.9u pd=1.27u
xmfyb7 y nor_y vdd vdd sg13_lv_pmos w=1.16u l=0.13u as=0.253p ad=0.169p ps=1.9u pd=1.27u

* window gates, yb side
xmwyb0a win_yb_0 ckq_0 win_yb_0_s1 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ three in series, four gates on each ckq pin
xmwyb0b win_yb_0_s1 ckq_3 win_yb_0_s2 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwyb0c win_yb_0_s2 db_0 vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwyb0d win_yb_0 ckq_0 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
xmwyb0e0 win_yb_0 ckq_3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=1.93u pd=1.93u
xmwyb0e1 win_yb_0 ckq_3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=1.93u pd=1.93u
xmwyb0f win_yb_0 db_0 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u

xmwyb1a win_yb_1 ckq_1 win_yb_1_s1 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwyb1b win_yb_1_s1 ckq_0 win_yb_1_s2 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwyb1c win_yb_1_s2 db_1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwyb1d win_yb_1 ckq_1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
xmwyb1e0 win_yb_1 ckq_0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=1.93u pd=1.93u
xmwyb1e1 win_yb_1 ckq_0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=1.93u pd=1.93u
xmwyb1f win_yb_1 db_1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u

xmwyb2a win_yb_2 ckq_2 win_yb_2_s1 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwyb2b win_yb_2_s1 ckq_1 win_yb_2_s2 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwyb2c win_yb_2_s2 db_2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwyb2d win_yb_2 ckq_2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
xmwyb2e0 win_yb_2 ckq_1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=1.93u pd=1.93u
xmwyb2e1 win_yb_2 ckq_1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=1.93u pd=1.93u
xmwyb2f win_yb_2 db_2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u

xmwyb3a win_yb_3 ckq_3 win_yb_3_s1 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwyb3b win_yb_3_s1 ckq_2 win_yb_3_s2 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwyb3c win_yb_3_s2 db_3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmwyb3d win_yb_3 ckq_3 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
xmwyb3e0 win_yb_3 ckq_2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=1.93u pd=1.93u
xmwyb3e1 win_yb_3 ckq_2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=1.93u pd=1.93u
xmwyb3f win_yb_3 db_3 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u

* pair merge with park, yb side
xmayb0a pair_yb_0 win_yb_0 pair_yb_0_s1 vss sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.97u pd=3.97u  $ two stacks of two, each window in both places
xmayb0b pair_yb_0_s1 win_yb_1 vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.97u pd=3.97u
xmayb0c pair_yb_0 win_yb_1 pair_yb_0_s2 vss sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.97u pd=3.97u
xmayb0d pair_yb_0_s2 win_yb_0 vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.97u pd=3.97u
xmayb0e pair_yb_0 park vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ park only, static
xmayb0f0 pair_yb_0 win_yb_0 supply_yb vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmayb0f1 pair_yb_0 win_yb_0 supply_yb vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmayb0f2 pair_yb_0 win_yb_0 supply_yb vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmayb0g0 pair_yb_0 win_yb_1 supply_yb vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmayb0g1 pair_yb_0 win_yb_1 supply_yb vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmayb0g2 pair_yb_0 win_yb_1 supply_yb vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmayb1a pair_yb_1 win_yb_2 pair_yb_1_s1 vss sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.97u pd=3.97u
xmayb1b pair_yb_1_s1 win_yb_3 vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.97u pd=3.97u
xmayb1c pair_yb_1 win_yb_3 pair_yb_1_s2 vss sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.97u pd=3.97u
xmayb1d pair_yb_1_s2 win_yb_2 vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.97u pd=3.97u
xmayb1e pair_yb_1 park vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmayb1f0 pair_yb_1 win_yb_2 supply_yb vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmayb1f1 pair_yb_1 win_yb_2 supply_yb vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmayb1f2 pair_yb_1 win_yb_2 supply_yb vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmayb1g0 pair_yb_1 win_yb_3 supply_yb vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmayb1g1 pair_yb_1 win_yb_3 supply_yb vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmayb1g2 pair_yb_1 win_yb_3 supply_yb vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.32u pd=2.32u
xmapyb supply_yb park vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.2u  $ wide, so park costs the opening edge little

* pair nor and output inverter, yb side
xmoyba nor_yb pair_yb_0 vss vss sg13_lv_nmos w=3.6u l=0.13u as=1.04p ad=1.04p ps=8.36u pd=8.36u
xmoybb nor_yb pair_yb_1 vss vss sg13_lv_nmos w=3.6u l=0.13u as=1.04p ad=1.04p ps=8.36u pd=8.36u
xmoybc0 nor_yb pair_yb_0 nor_yb_s1 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.32u pd=3.32u  $ two stacks of two, inputs swapped
xmoybc1 nor_yb pair_yb_0 nor_yb_s1 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.32u pd=3.32u
xmoybd0 nor_yb_s1 pair_yb_1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.32u pd=3.32u
xmoybd1 nor_yb_s1 pair_yb_1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.32u pd=3.32u
xmoybe0 nor_yb pair_yb_1 nor_yb_s2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.32u pd=3.32u
xmoybe1 nor_yb pair_yb_1 nor_yb_s2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.32u pd=3.32u
xmoybf0 nor_yb_s2 pair_yb_0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.32u pd=3.32u
xmoybf1 nor_yb_s2 pair_yb_0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.32u pd=3.32u
xmfyba yb nor_yb vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.03p ad=1.01p ps=15.6u pd=7.81u  $ 25 pre-driver inputs and 50 fF of wire
xmfybb0 yb nor_yb vdd vdd sg13_lv_pmos w=1.16u l=0.13u as=0.253p ad=0.169p ps=1.9u pd=1.27u
xmfybb1 yb nor_yb vdd vdd sg13_lv_pmos w=1.16u l=0.13u as=0.253p ad=0.169p ps=1.9u pd=1.27u
xmfybb2 yb nor_yb vdd vdd sg13_lv_pmos w=1.16u l=0.13u as=0.253p ad=0.169p ps=1.9u pd=1.27u
xmfybb3 yb nor_yb vdd vdd sg13_lv_pmos w=1.16u l=0.13u as=0.253p ad=0.169p ps=1.9u pd=1.27u
xmfybb4 yb nor_yb vdd vdd sg13_lv_pmos w=1.16u l=0.13u as=0.253p ad=0.169p ps=1.9u pd=1.27u
xmfybb5 yb nor_yb vdd vdd sg13_lv_pmos w=1.16u l=0.13u as=0.253p ad=0.169p ps=1.9u pd=1.27u
xmfybb6 yb nor_yb vdd vdd sg13_lv_pmos w=1.16u l=0.13u as=0.253p ad=0.169p ps=1.9u pd=1.27u
xmfybb7 yb nor_yb vdd vdd sg13_lv_pmos w=1.16u l=0.13u as=0.253p ad=0.169p ps=1.9u pd=1.27u

.ends mux4
