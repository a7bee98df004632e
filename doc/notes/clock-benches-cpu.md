# Clock benches: CPU time of ckbuf, ckmon, ckdiv and predrv

The four block benches of the clock path and the pre-driver each run a few hundred PSP
transistors through one or two transients. Nearly all their CPU goes into evaluating those
transistors at every Newton iteration. On copies of the decks that `signoff sim` wrote, rerun
with `ngspice -b` and `rusage all` on 21 December 2026, the device load took 91 % of the
transient in ckbuf (ss), 93 % in ckmon and ckdiv (tt) and 81 % in predrv (ss, KLU). Factoring
and solving took 3 to 11 %, so KLU saves little here. A run therefore costs about its number of
Newton iterations, and that number follows the simulated time and the time points per
nanosecond.

In the clock benches the time points come from the bench clocks. Every pulse edge is two
breakpoints, and after each one ngspice restarts at a few picoseconds and doubles its step. At a
40 ps largest step ckbuf takes about 17 points for each instant at which a clock edge falls,
every 400 ps, and an 80 ps step took as many iterations (with more rejected points). A larger
step therefore does not pay beyond 40 ps, and the simulated time has to come down.

The machine was shared with other simulations, and the same deck at ss took 53 s and 114 s of
CPU at two times of the day. Versions are therefore compared by their Newton iterations, and by
CPU only where they ran side by side. All figures here are from the schematic simulation, with
the extracted mux4 as the load in ckbuf.

## ckbuf

The bench drives four gated buffers and the always-on one from 100 Ω sources with 50 ps edges,
with the mux4 (one extracted instance with m=2), retime and ckmon pins and wire on each ckq and
the divider with twenty kit flops on the always-on buffer. It ran 226 ns at a 20 ps largest
step. en was high from 3 to 16 ns for the delay, phase, duty and power figures. Then 32 enable
pulses, each two clock periods high and two low, stepped their edges 23 ps against the clocks
(20 pulses) and 2 ps across the falling edge of ck_0 (12 pulses).

Three changes were kept:

- Each enable pulse is now one period high and one low, and lets one whole ckq pulse through.
  Every rise and fall of en sits at the same phase against each of the four clocks as in the old
  bench, moved by a whole number of clock periods. The ramps start at 3.575 + 3.223k ns for the
  rises and 1.611 ns later for the falls, then at 68.188 + 3.202k ns and 1.6 ns later. The sweep
  takes 101 ns instead of 202 ns.
- The deck runs two transients. The pulsed run comes first, at a 40 ps largest step and
  `trtol=25`, because the restart check compares pulse widths near 800 ps with 600 ps. An
  `alter` of the en source then gives the old first 17.9 ns (en high from 3 to 16 ns), run at 20
  ps and the default tolerance exactly as before, so the delay, phase, duty and power figures
  are the old ones to every digit. The restart check reads both runs. Two ckq pulses in a row,
  and so the 800 ps gaps, occur only in the second one.
- `option klu` (4 % less CPU side by side, the same points and figures) and `save` of the eleven
  vectors that are read.

A scratch copy of the cell with en wired straight into the NAND (the eight enable NMOS and the
holding PMOS gated by en instead of enl) still gave `ckbuf_restart_glitch = 1` at ss, with an 81
ps runt in the pulsed run (40 ps, `trtol=25`). A single run of the one-period pulses at 20 ps
and the default tolerance found 83 ps.

Step study at ss, ngspice on the signoff deck, 21 December 2026. CPU in parentheses was taken at
a busier time than the rest.

| Version | ns | Iterations | CPU s | Delay | Rise | Fall | Phase | Duty | Always-on | Power (mW) | Pulses | Narrowest pulse, gap | Glitch |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| old bench, 20 ps | 226 | 54,614 | 118 | 143.435 | 143.435 | 141.553 | 3.675 | 2.325 | 105.066 | 0.6346 | 288 | 797.19, 800.87 | 0 |
| one-period pulses, 20 ps | 122.5 | 30,917 | (143) | 143.435 | 143.435 | 141.553 | 3.675 | 2.325 | 105.066 | 0.6346 | 160 | 797.11, 801.62 | 0 |
| the same at 40 ps | 122.5 | 24,715 | (112) | 144.675 | 144.675 | 141.992 | 3.828 | 2.946 | 106.482 | 0.6314 | 160 | 795.63, 801.16 | 0 |
| the same at 80 ps | 122.5 | 24,618 | (116) | 144.941 | 144.941 | 142.233 | 4.505 | 4.316 | 105.746 | 0.6337 | 160 | 795.08, 801.24 | 0 |
| 40 ps, `trtol=25` | 122.5 | 22,374 | (106) | 145.001 | 145.001 | 142.237 | 3.425 | 3.197 | 106.433 | 0.6312 | 160 | 795.10, 801.77 | 0 |
| two runs, pulsed run at 40 ps, checked alone | 108.1 + 14.6 | 25,519 | (126) | 143.435 | 143.435 | 141.553 | 3.675 | 2.325 | 105.066 | 0.6346 | 128 | 795.02, 2400.54 | 0 |
| the same with `trtol=25` in the pulsed run | 108.1 + 14.6 | 23,435 | 52.9 | as above | | | | | | | 128 | 795.10, 2399.72 | 0 |
| the same with KLU | 108.1 + 14.6 | 23,435 | 50.9 | as above | | | | | | | 128 | 795.10, 2399.72 | 0 |
| kept: start run to 17.9 ns, both runs checked, KLU | 108.1 + 17.9 | 24,268 | 52.6 | 143.435 | 143.435 | 141.553 | 3.675 | 2.325 | 105.066 | 0.6346 | 160 | 795.10, 801.62 | 0 |

Times are in ps. The old bench and the kept one ran side by side (118 s and 52.6 s). The single
runs at 40 ps and above were dropped because the delay moved by 1.2 ps or more and the phase
error by up to 0.8 ps, against 1.3 ps of margin at ss. A looser `reltol=3e-3` in the pulsed run
saved another 4 % of the iterations and was not kept.

The pulse count is a count of the stimulus. It was 288 or 289 with two ckq pulses per enable
pulse and is now 160 to 162.

## ckmon

The bench runs ck0 through a gated ckbuf into ckmon, whose mon drives the logic's synchroniser
flop on a 312.5 MHz clock. A second ckmon on its own source gives the clock pin's charge over
the period from 19.6 to 21.2 ns. The old bench ran 190 ns at 40 ps, with en on at 8 ns, stops at
70.3 and 131.3 ns and restarts at 100 and 150 ns, and the probe's clock ran all the way.

The bench now ends at 104 ns:

- The first run is 23 rises of ckq, enough for the period between the second and third rises of
  mon (the 9th and 17th rise of ckq), and it stops at count 7 of 8 as before. The second run is
  12 rises and stops at count 3 of 8 as before. The last run is 12 rises, so a missing last mon
  edge would still leave six rises after the one before.
- The gates last 10.5 and 9.1 ns instead of 29.7 and 18.7 ns, longer than the 6.4 ns between mon
  edges. All en edges keep their phase against ck0 and ck312, moved by whole ck312 periods.
- The probe's clock stops after the period that is measured. With it running, the new deck took
  20,065 iterations at tt instead of 16,425.

Step study at tt, ngspice on the signoff deck, 21 December 2026:

| Version | Iterations | CPU s | Period (ns) | Pin (fF) | Wrong edges | mon edges | ckq rises | mon swing while gated (mV) |
|---|---|---|---|---|---|---|---|---|
| old bench, 40 ps | 36,510 | 75.6 | 12.800 | 5.9380 | 0 | 21 | 83 | 1.714 |
| old bench, 10 ps | 74,468 | 133.9 | 12.800 | 5.9450 | 0 | 21 | 83 | 1.621 |
| kept, 40 ps | 16,425 | 28.3 | 12.800 | 5.9380 | 0 | 12 | 47 | 1.632 |
| kept, 10 ps | 35,196 | 51.3 | 12.800 | 5.9450 | 0 | 12 | 47 | 1.621 |
| kept, 80 ps | 14,103 | 28.4 | 12.800 | 5.9355 | 0 | 12 | 47 | 1.400 |
| probe clock for one period only | 15,530 | 32.1 | 12.800 | 5.9364 | 0 | 12 | 47 | 1.632 |

The swing of mon while gated is a ripple of under 2 mV, and its peak-to-peak depends on where
the points fall. At 10 ps both benches give 1.621 mV, so the old 1.714 mV at tt was the less
accurate figure and the new 1.632 mV is closer. At ss and ff it is the same as before within
0.02 %. The 80 ps step was dropped for that swing (1.400 mV). A probe clock of one period saved
another 5 % but moved the pin charge at ff from 6.1725 to 6.2755 fF, by 1.7 % (signoff sim,
twice), so the probe still runs its first 13 periods. KLU gave the same points and no saving
(21.6 s against 20.5 s at ss, side by side).

## ckdiv

The bench drives ck0 through the always-on ckbuf into ckdiv, with twenty kit flops, the retime
pin and wire on ck312. rstb is released twelve times and asserted 300 ps after a falling edge of
ck0 each time. The old bench held each release after the first for 6.3 to 7.5 ns and ran 126 ns
at 20 ps.

The first two cycles are as before. The power figure averages from the second rise of ck312 over
12.8 ns, to 21.2 ns, which takes in the first assertion at 17.3 ns and the second release at
20.6 ns. Each later release is now held two clock periods less, 3.1 to 4.3 ns, so the same
assertions cut a ck312 pulse as before. The lows before the five releases across the falling
edge are one period shorter, 1.34 to 1.44 ns, which still leaves 0.8 ns after the 500 ps that
the reset check waits. Every release and assertion keeps its phase against ck. The run ends at
82.8 ns.

Step study at tt, ngspice on the signoff deck, 21 December 2026:

| Version | Iterations | CPU s | Clock-to-out | Rise | Fall | Period (ns) | High | Power (mW) | Reset delay | Reset max (mV) | Pulses | Narrowest | Glitch |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| old bench, 126 ns, 20 ps | 23,258 | 19.0 | 148.676 | 127.405 | 148.676 | 3.200 | 1621.26 | 0.095853 | 212.90 | 3.0433 | 29 | 1059.59 | 0 |
| holds two periods shorter, 90.8 ns | 16,845 | 18.9 | 148.676 | 127.405 | 148.676 | 3.200 | 1621.26 | 0.095853 | 212.90 | 3.0433 | 18 | 1059.59 | 0 |
| the same at 40 ps | 13,299 | 11.6 | 148.743 | 127.686 | 148.743 | 3.200 | 1621.03 | 0.093668 | 215.30 | 2.9322 | 18 | 1057.62 | 0 |
| kept: five lows one period shorter, 82.8 ns | 15,495 | 15.1 | 148.676 | 127.405 | 148.676 | 3.200 | 1621.26 | 0.095853 | 212.90 | 3.0433 | 18 | 1059.59 | 0 |

Times are in ps unless marked. The 40 ps step was dropped for the power (−2.3 %) and the reset
delay (+2.4 ps). The planted fault ckdiv_driver_width, applied to a copy of the tree with the
kept deck, still misses ckdiv_delay at every corner: 371.0 ps at tt, 514.2 ps at ss and 267.0 ps
at ff (signoff sim, 21 December 2026).

## predrv

The bench drives both sides of the driver at h = 8 with 128 bits of PRBS7 into the pads and the
far-end termination, with KLU. It ran 53 ns at a 3 ps largest step in 18,309 points, little more
than the 17,667 that 3 ps steps need, so the step alone set the cost. The kept bench takes a 6
ps step and saves only the vectors that are read. The worst edge comes out 0.13 to 0.29 ps
longer, so the row reads the edge slightly slow.

Step study, ngspice on the signoff deck, 21 December 2026. "Edge" is the worst 20-80 % edge at
the slice gates, "delay" the mean and worst delay from am or ap, all in ps:

| Version | Corner | Iterations | CPU s | Edge | Delay, worst | Pre-driver, half (mW) | Lane (mW) | Bit errors |
|---|---|---|---|---|---|---|---|---|
| old bench, 3 ps | ss | 50,379 | 68.0 | 54.00 | 292.44, 301.05 | 0.089309, 0.073516 | 4.4023 | 0 |
| 3 ps, vectors saved | ff | 50,008 | 61.8 | 30.79 | 159.74, 164.03 | 0.119924, 0.097887 | 5.9080 | 0 |
| kept, 6 ps | tt | 27,154 | 41.0 | 39.43 | 214.55, 221.41 | 0.103480, 0.084739 | 5.0990 | 0 |
| kept, 6 ps | ss | 26,865 | 34.6 | 54.13 | 292.41, 301.02 | 0.089324, 0.073531 | 4.4030 | 0 |
| kept, 6 ps | ff | 27,123 | 49.8 | 31.08 | 159.78, 164.05 | 0.119989, 0.097958 | 5.9113 | 0 |
| 10 ps | tt | 18,499 | 37.1 | 40.11 | 214.48, 221.33 | 0.103541, 0.084806 | 5.1021 | 0 |
| 10 ps | ss | 18,056 | 29.9 | 54.35 | 292.33, 300.91 | 0.089356, 0.073566 | 4.4046 | 0 |
| 10 ps | ff | 19,301 | 38.8 | 31.59 | 159.73, 164.08 | 0.120140, 0.098105 | 5.9189 | 0 |
| 15 ps, `trtol=1` | ff | 32,561 | 51.6 | 30.81 | 159.69, 163.99 | 0.120142, 0.098081 | 5.9189 | 0 |
| 40 ps, `trtol=1` | ff | 30,768 | 39.6 | 30.82 | 159.70, 163.99 | 0.120161, 0.098084 | 5.9197 | 0 |
| 40 ps, `trtol=1.5` | ff | 27,487 | 39.6 | 30.95 | 159.66, 163.97 | 0.120202, 0.098129 | 5.9218 | 0 |
| 10 ps, `trtol=2` | ff | 27,616 | 46.8 | 31.05 | 159.62, 163.86 | 0.120161, 0.098138 | 5.9199 | 0 |
| 30 ps, `trtol=2` | tt | 23,488 | 31.7 | 39.63 | 214.46, 221.26 | 0.103760, 0.084955 | 5.1128 | 0 |
| 30 ps, `trtol=2` | ff | 25,643 | 36.3 | 31.05 | 159.64, 163.97 | 0.120301, 0.098219 | 5.9267 | 0 |

The 10 ps step lengthened the edge by 0.95 ps at tt and was dropped. A tight truncation error
with a long largest step puts the points on the edges and gives them within 0.03 ps, but it
takes more iterations than the kept 6 ps step. The 30 ps step with `trtol=2` saved 13 % more at
tt and lengthened the edge there by 0.47 ps.

## Results

CPU seconds (user and system) from `/usr/bin/time` around `signoff sim signoff/inseries.toml
BENCH --corner C -j 1`, two runs at a time, 21 December 2026. "Before" is the committed bench,
"after" the kept one, run twice:

| Bench | tt before | tt after | ss before | ss after | ff before | ff after | Three corners before | after |
|---|---|---|---|---|---|---|---|---|
| ckbuf | 305.2 | 122.2, 96.9 | 289.9 | 114.9, 116.5 | 300.5 | 109.2, 138.7 | 895.6 | 346.3, 352.1 |
| ckmon | 69.1 | 39.0, 37.6 | 75.0 | 33.7, 35.2 | 85.6 | 35.3, 40.2 | 229.8 | 108.0, 113.0 |
| ckdiv | 22.0 | 12.5, 11.3 | 21.1 | 14.3, 13.1 | 23.3 | 12.6, 11.9 | 66.3 | 39.4, 36.3 |
| predrv | 92.1 | 47.4, 50.7 | 85.2 | 43.1, 47.5 | 106.9 | 46.1, 47.1 | 284.2 | 136.6, 145.3 |

The machine was busier while the old benches ran, so the iterations above give the fairer ratio:
0.44 for ckbuf, 0.45 for ckmon, 0.67 for ckdiv and 0.54 for predrv. Together the four took 630
to 650 s here against 1,476 s, and with the retimer they share a CI budget of 1,000 s. Each
further extracted mux4 load would add about 150 transistors to the 530 that ckbuf evaluates now,
and roughly a quarter to its run.

The figures of the signoff runs, before and after. Both runs after printed the same figures, and
every row held at every corner:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| ckbuf_delay_ps (row, at most 150) | 104.87 | 104.87 | 143.44 | 143.44 | 80.148 | 80.148 |
| ckbuf_rise_delay_ps | 104.87 | 104.87 | 143.44 | 143.44 | 80.148 | 80.148 |
| ckbuf_fall_delay_ps | 102.97 | 102.97 | 141.55 | 141.55 | 77.239 | 77.239 |
| ckbuf_phase_error_ps (row, at most 5) | 2.405 | 2.405 | 3.675 | 3.675 | 1.815 | 1.815 |
| ckbuf_duty_error_ps | 2.079 | 2.079 | 2.325 | 2.325 | 3.118 | 3.118 |
| ckbuf_always_on_delay_ps | 78.307 | 78.307 | 105.07 | 105.07 | 60.753 | 60.753 |
| ckbuf_power_mw | 0.71189 | 0.71189 | 0.6346 | 0.6346 | 0.79876 | 0.79876 |
| ckbuf_pulses | 289 | 161 | 288 | 160 | 289 | 162 |
| ckbuf_high_min_ps | 797.40 | 795.20 | 797.19 | 795.10 | 796.59 | 793.45 |
| ckbuf_low_min_ps | 800.74 | 801.49 | 800.87 | 801.62 | 801.50 | 802.00 |
| ckbuf_restart_glitch (row, at most 0) | 0 | 0 | 0 | 0 | 0 | 0 |
| ckmon_period_ns (row, 12.7 to 12.9) | 12.8 | 12.8 | 12.8 | 12.8 | 12.8 | 12.8 |
| ckmon_pin_ff (row, 4.8 to 7.2) | 5.938 | 5.938 | 5.6674 | 5.6674 | 6.1725 | 6.1725 |
| ckmon_wrong_edges (row, at most 0) | 0 | 0 | 0 | 0 | 0 | 0 |
| ckmon_mon_edges | 21 | 12 | 21 | 12 | 21 | 12 |
| ckmon_ck_rises | 83 | 47 | 83 | 47 | 83 | 47 |
| ckmon_gated_mv | 1.7141 | 1.6315 | 1.2487 | 1.2485 | 1.6557 | 1.6556 |
| ckdiv_clk_to_out_ps (row, at most 250) | 148.68 | 148.68 | 204.30 | 204.30 | 107.53 | 107.53 |
| ckdiv_rise_ps | 127.41 | 127.41 | 178.13 | 178.13 | 96.629 | 96.629 |
| ckdiv_fall_ps | 148.68 | 148.68 | 204.30 | 204.30 | 107.53 | 107.53 |
| ckdiv_period_ns | 3.2 | 3.2 | 3.2 | 3.2 | 3.2 | 3.2 |
| ckdiv_high_ps | 1621.3 | 1621.3 | 1626.2 | 1626.2 | 1610.9 | 1610.9 |
| ckdiv_power_mw | 0.095853 | 0.095853 | 0.08449 | 0.08449 | 0.10948 | 0.10948 |
| ckdiv_reset_delay_ps | 212.90 | 212.90 | 290.01 | 290.01 | 158.26 | 158.26 |
| ckdiv_reset_max_mv | 3.0433 | 3.0433 | 2.2687 | 2.2687 | 3.4889 | 3.4889 |
| ckdiv_pulses | 29 | 18 | 30 | 19 | 28 | 17 |
| ckdiv_width_min_ps | 1059.6 | 1059.6 | 1040.3 | 1040.3 | 1062.6 | 1062.6 |
| ckdiv_glitch | 0 | 0 | 0 | 0 | 0 | 0 |
| predrv_edge_ps (row, at most 60) | 39.16 | 39.43 | 54.00 | 54.13 | 30.79 | 31.08 |
| predrv_delay_ps | 214.56 | 214.55 | 292.44 | 292.41 | 159.74 | 159.78 |
| predrv_delay_max_ps | 221.41 | 221.41 | 301.05 | 301.02 | 164.03 | 164.05 |
| predrv_power_mw | 0.10345 | 0.10348 | 0.089309 | 0.089324 | 0.11992 | 0.11999 |
| predrv_half_power_mw | 0.084707 | 0.084739 | 0.073515 | 0.073531 | 0.097887 | 0.097958 |
| predrv_lane_power_mw | 5.0976 | 5.0990 | 4.4023 | 4.4030 | 5.9080 | 5.9113 |
| predrv_bit_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| predrv_bits | 381 | 381 | 381 | 381 | 381 | 381 |

The counts of pulses, mon edges and ckq rises follow the shorter stimulus. The narrowest ckq
pulse is up to 3.1 ps (0.4 %) narrower, from the 40 ps step of the pulsed run.
