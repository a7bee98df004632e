* cal_integ: replica pass devices, cascoded 1:5 and iref mirrors, steering, integrating caps and reset

.subckt cal_integ iref en win1 win2 rst gpd gpu gvs xpd xpu xvs vpuref ibpd ibpu ibvs vpd hpd vpu hpu vdd vss

* phase buffers
xmen1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmep1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmw1n1 w1b win1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmw1p1 w1b win1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmw1n2 w1d w1b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmw1p2 w1d w1b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmw2n1 w2b win2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmw2p1 w2b win2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmw2n2 w2d w2b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmw2p2 w2d w2b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmrsn1 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmrsp1 rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmrsn2 rstd rstb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmrsp2 rstd rstb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
cw_w1 w1d vss 5f
cw_w2 w2d vss 5f
cw_rst rstd vss 5f

* gate switches: a disabled op-amp pulls its output to vss, which would turn the pmos pass
* devices fully on; here they are cut off and pulled up instead
* The gate sits near 0.5 V, where the pmos half barely conducts. 24u/48u keeps the switch's
* pole with the 1.8 pF gate above 1 GHz at ff; at 8u/16u it took 13 deg of loop phase there.
xmgdn gpd en gpdi vss sg13_lv_nmos w=24u l=0.13u as=6.96p ad=6.96p ps=48.58u pd=48.58u
xmgdp gpd enb gpdi vdd sg13_lv_pmos w=48u l=0.13u as=13.92p ad=13.92p ps=96.58u pd=96.58u
xmgdu gpdi en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmgvn gvs en gvsi vss sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xmgvp gvs enb gvsi vdd sg13_lv_pmos w=12u l=0.13u as=3.48p ad=3.48p ps=24.58u pd=24.58u
xmgvu gvsi en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
cw_gpdi gpdi vss 10f
cw_gvsi gvsi vss 5f

* iref input, wide-swing cascode
* Mains 60u/3u: 0.2 V of overdrive at 100 uA and 180 um2 each for 0.3 % sigma of ratio.
* Cascodes 160u/1u: about 0.1 V across them in saturation, with little DIBL.
xmirc iref vcn nir vss sg13_lv_nmos w=10u l=1u m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmir nir iref vss vss sg13_lv_nmos w=10u l=3u m=6 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* nmos gate bus, grounded while disabled
xmgn iref en ng vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmgp iref enb ng vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmgo ng enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* iref keeps a path to vss while the cascode bias is off
xmgi iref enb vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
cw_ng ng vss 20f

* cascode bias currents, 10 uA from iref
xmbn pb ng vss vss sg13_lv_nmos w=10u l=3u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmbd pb pb vdd vdd sg13_lv_pmos w=2u l=2u m=5 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmb4 vcn pb vdd vdd sg13_lv_pmos w=2u l=2u m=3 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmb5 vcp ng vss vss sg13_lv_nmos w=6u l=3u as=1.74p ad=1.74p ps=12.58u pd=12.58u

* op-amp bias, constant gm: 10 uA into each op-amp at tt
* With a fixed bias the input pairs lose gm at 125 C and gain it at -40 C, so the loops cross
* over 3.7 times higher at ff than at ss. Here the current is about ln(4) n Vt / R, and xmgb1
* runs at the input pairs' current density, so their gm follows 1/R of the rppd instead.
xmgb1 nb nb vss vss sg13_lv_nmos w=43.2u l=1.5u as=12.53p ad=12.53p ps=86.98u pd=86.98u
xmgb2 pg nb sgb vss sg13_lv_nmos w=43.2u l=1.5u m=4 as=12.53p ad=12.53p ps=86.98u pd=86.98u
xrgb sgb vss vss rppd w=1u l=21u
xmgp1 nb pg vdd vdd sg13_lv_pmos w=2u l=2u m=3 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmgp2 pg pg vdd vdd sg13_lv_pmos w=2u l=2u m=3 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmb1 ibpd pg vdd vdd sg13_lv_pmos w=2u l=2u m=3 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmb2 ibpu pg vdd vdd sg13_lv_pmos w=2u l=2u m=3 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmb3 ibvs pg vdd vdd sg13_lv_pmos w=2u l=2u m=3 as=0.58p ad=0.58p ps=4.58u pd=4.58u
cw_nb nb vss 10f
cw_pg pg vss 10f
cw_sgb sgb vss 5f

* start-up: stc rises through the weak pull-up while the loop carries no current and pulls
* pg down into nb; xmgsn, at the loop's current density, holds it low once the loop runs
xmgst pg stc nb vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmgsp stc enb vdd vdd sg13_lv_pmos w=0.3u l=20u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmgsn stc nb vss vss sg13_lv_nmos w=10.8u l=1.5u as=3.13p ad=3.13p ps=22.18u pd=22.18u
cw_stc stc vss 2f

* power-down: loop and start-up off
xmgso stc enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmgpo pg en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmgno nb enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* cascode gate bias: a cascode-density diode on a resistor, so the main devices keep
* about 0.2 V across them at every corner
xmvcn vcn vcn nvcn vss sg13_lv_nmos w=9u l=1u as=2.61p ad=2.61p ps=18.58u pd=18.58u
xrvcn nvcn vss vss rppd w=1u l=65u
xmvcp vcp vcp nvcp vdd sg13_lv_pmos w=9u l=0.6u as=2.61p ad=2.61p ps=18.58u pd=18.58u
xrvcp vdd nvcp vss rppd w=1u l=65u
cw_vcn vcn vss 10f
cw_vcp vcp vss 10f

* pass cascode bias: the pass devices keep about 0.35 V across them
xmb6 vcq ng vss vss sg13_lv_nmos w=6u l=3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xmvcq vcq vcq nvcq vdd sg13_lv_pmos w=4u l=0.6u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xrvcq vdd nvcq vss rppd w=1u l=135u
xmb7 vcu pb vdd vdd sg13_lv_pmos w=2u l=2u m=3 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmvcu vcu vcu nvcu vss sg13_lv_nmos w=2u l=0.6u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrvcu nvcu vss vss rppd w=1u l=110u
cw_vcq vcq vss 10f
cw_vcu vcu vss 10f
* The pass cascodes' sources move with every code step and pull their gates through about
* 1 pF, and these nodes sit behind tens of kohm, so the loops coupled and settled for 40 ns.
* 4.8 pF to each cascode's own rail holds the gates.
xcvcq vdd vcq cap_cmim w=40u l=40u m=2
xcvcu vcu vss cap_cmim w=40u l=40u m=2

* pmos reference branch, iref 1:1
* PMOS mains 60u/1u, 0.15 V of overdrive at 100 uA; cascodes 160u/0.6u.
xmqc pr vcn nq vss sg13_lv_nmos w=10u l=1u m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmq nq ng vss vss sg13_lv_nmos w=10u l=3u m=6 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmprc pr vcp spr vdd sg13_lv_pmos w=10u l=0.6u m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmpr spr pr vdd vdd sg13_lv_pmos w=10u l=1u m=6 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* pull-down pass and its 1:5 copy into an nmos fold
* 120u/1u pass: 0.7 mA at ss within the op-amp's output range, 1.8 pF of gate with the
* copy. The 24 um2 copy keeps the 1:5 ratio to about 0.25 % sigma.
* Matched cascodes hold the copy's drain at the pass device's, so the two see the same
* Vds whatever the fold's input voltage.
xmpdp spd gpdi vdd vdd sg13_lv_pmos w=6u l=1u m=20 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xmpdq xpd vcq spd vdd sg13_lv_pmos w=10u l=0.6u m=20 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmpdc scd gpdi vdd vdd sg13_lv_pmos w=6u l=1u m=4 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xmpcq gfd vcq scd vdd sg13_lv_pmos w=10u l=0.6u m=4 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmfdc gfd vcn sfd vss sg13_lv_nmos w=10u l=1u m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmfd sfd gfd vss vss sg13_lv_nmos w=10u l=3u m=6 as=2.9p ad=2.9p ps=20.58u pd=20.58u
cw_spd spd vss 10f
cw_scd scd vss 5f

* pull-up pass and its 1:5 copy, folded twice so that the pull-up replica is also
* integrated in the second window, a whole window after its code changes
* 60u/2u pass: 0.7 mA at ss with xpu at 0.53 V, 1.8 pF of gate with the copy
xmpup spu gpu vss vss sg13_lv_nmos w=4u l=2u m=15 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmpuq xpu vcu spu vss sg13_lv_nmos w=10u l=0.6u m=10 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmpuc scu gpu vss vss sg13_lv_nmos w=4u l=2u m=3 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmpcu gfu vcu scu vss sg13_lv_nmos w=10u l=0.6u m=2 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmfuc gfu vcp sfu vdd sg13_lv_pmos w=10u l=0.6u m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmfu sfu gfu vdd vdd sg13_lv_pmos w=10u l=1u m=6 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmfu2 sf2 gfu vdd vdd sg13_lv_pmos w=10u l=1u m=6 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmfu2c gfn vcp sf2 vdd sg13_lv_pmos w=10u l=0.6u m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmfnc gfn vcn sfn vss sg13_lv_nmos w=10u l=1u m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmfn sfn gfn vss vss sg13_lv_nmos w=10u l=3u m=6 as=2.9p ad=2.9p ps=20.58u pd=20.58u
cw_spu spu vss 10f
cw_scu scu vss 5f
cw_gfu gfu vss 10f
cw_gfn gfn vss 10f

* level shift: vref/R1 copied 1:1 and drawn through R2 from vdd
* Built like the pull-down path, so the copy's drain follows the pass device's. 24u/1u a
* side: at 24u/2u the gate sat at 0.26 V at ss, where the op-amp's gain falls to 51 dB, and
* 48u/2u took the loop's margin at ff to 36 deg.
xmvsp svs gvsi vdd vdd sg13_lv_pmos w=6u l=1u m=4 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xmvsq xvs vcq svs vdd sg13_lv_pmos w=10u l=0.6u m=4 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmvsc scv gvsi vdd vdd sg13_lv_pmos w=6u l=1u m=4 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xmvsk gfv vcq scv vdd sg13_lv_pmos w=10u l=0.6u m=4 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmfvc gfv vcn sfv vss sg13_lv_nmos w=10u l=1u m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmfv sfv gfv vss vss sg13_lv_nmos w=10u l=3u m=6 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmov sov gfv vss vss sg13_lv_nmos w=10u l=3u m=6 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmovc vpuref vcn sov vss sg13_lv_nmos w=10u l=1u m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u
cw_svs svs vss 5f
cw_scv scv vss 5f

* pull-up loop: iref sourced in the first window, replica sunk in the second
xmo1 so1 pr vdd vdd sg13_lv_pmos w=10u l=1u m=6 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmo1c ou1 vcp so1 vdd sg13_lv_pmos w=10u l=0.6u m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmo2 so2 gfn vss vss sg13_lv_nmos w=10u l=3u m=6 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmo2c ou2 vcn so2 vss sg13_lv_nmos w=10u l=1u m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* pull-down loop: iref sourced in the first window, replica sunk in the second
xmo3 so3 pr vdd vdd sg13_lv_pmos w=10u l=1u m=6 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmo3c od1 vcp so3 vdd sg13_lv_pmos w=10u l=0.6u m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmo4 so4 gfd vss vss sg13_lv_nmos w=10u l=3u m=6 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xmo4c od2 vcn so4 vss sg13_lv_nmos w=10u l=1u m=16 as=2.9p ad=2.9p ps=20.58u pd=20.58u
cw_ou1 ou1 vss 10f
cw_ou2 ou2 vss 10f
cw_od1 od1 vss 10f
cw_od2 od2 vss 10f

* steering: to the cap in its window, to the far rail outside it
* 8u PMOS and 4u NMOS drop under 20 mV at 100 uA anywhere on the ramp.
xmsu1 vpu w1b ou1 vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xmsu2 vss w1d ou1 vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xmsu3 vpu w2d ou2 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmsu4 vdd w2b ou2 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmsd1 vpd w1b od1 vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xmsd2 vss w1d od1 vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xmsd3 vpd w2d od2 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmsd4 vdd w2b od2 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* integrating caps, 7.2 pF of cmim and about 6 pF of gate: 0.52 V swing at ss, 0.55 V at ff
* The MOS share does not follow the cmim corner, which narrows the swing spread between ss and ff.
xcpu vpu vss cap_cmim w=40u l=40u m=3
xcnpu vss vpu vss vss sg13_lv_nmos w=10u l=10u m=3 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xcppu vdd vpu vdd vdd sg13_lv_pmos w=10u l=10u m=3 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xcpd vpd vss cap_cmim w=40u l=40u m=3
xcnpd vss vpd vss vss sg13_lv_nmos w=10u l=10u m=3 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xcppd vdd vpd vdd vdd sg13_lv_pmos w=10u l=10u m=3 as=2.9p ad=2.9p ps=20.58u pd=20.58u
cw_vpu vpu vss 20f
cw_vpd vpd vss 20f

* hold caps, the comparators' references, 13.4 pF each
* They match the integrating caps, so the comparator's kickback and the reset's charge
* injection land equally on both inputs.
xchpu vdd hpu vdd vdd sg13_lv_pmos w=10u l=10u m=11 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xchpd vdd hpd vdd vdd sg13_lv_pmos w=10u l=10u m=11 as=2.9p ad=2.9p ps=20.58u pd=20.58u
cw_hpu hpu vss 20f
cw_hpd hpd vss 20f

* reset, integrating and hold caps together to vzero
* 20u: about 50 ohm, 0.7 ns with each cap, equal on both comparator inputs
xmrpu vpu rstd vzero vss sg13_lv_nmos w=20u l=0.13u as=5.8p ad=5.8p ps=40.58u pd=40.58u
xmrhu hpu rstd vzero vss sg13_lv_nmos w=20u l=0.13u as=5.8p ad=5.8p ps=40.58u pd=40.58u
xmrpd vpd rstd vzero vss sg13_lv_nmos w=20u l=0.13u as=5.8p ad=5.8p ps=40.58u pd=40.58u
xmrhd hpd rstd vzero vss sg13_lv_nmos w=20u l=0.13u as=5.8p ad=5.8p ps=40.58u pd=40.58u

* reset level, 2/7 of vdd behind 35 ohm: 24 ohm units, 7 mA while enabled
* Each reset dumps the four caps' charge here, and that charge follows the last decision.
* Behind 300 ohm the level was still 13 mV off when the reset ended, so the same code read up
* to 1.7 mV apart from frame to frame at ss. At 35 ohm the 16 ns reset lasts about six time
* constants of the caps.
xmzs vtop enb vdd vdd sg13_lv_pmos w=20u l=0.13u m=9 as=5.8p ad=5.8p ps=40.58u pd=40.58u
xrz1 vtop vz5 vss rppd w=4u l=3u m=9
xrz2 vz5 vz4 vss rppd w=4u l=3u m=9
xrz3 vz4 vz3 vss rppd w=4u l=3u m=9
xrz4 vz3 vz2 vss rppd w=4u l=3u m=9
xrz5 vz2 vzero vss rppd w=4u l=3u m=9
xrz6 vzero vz1 vss rppd w=4u l=3u m=9
xrz7 vz1 vss vss rppd w=4u l=3u m=9
cw_vzero vzero vss 20f

.ends cal_integ
