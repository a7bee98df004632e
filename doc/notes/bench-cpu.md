# CPU time of the benches

CPU seconds of one run of a bench at one corner, from `/usr/bin/time` around `signoff sim
signoff/inseries.toml BENCH --corner C -j 1` (which adds a few seconds of its own) or around
`ngspice -b` on a copy of the deck that `signoff sim` wrote. The machine has 8 cores and was
shared with other jobs while these were taken, and the same run then varies by about 15 %.
A mismatch sample costs as much as a nominal run, and a row with `samples = N` adds N runs at
each of its corners.

## The CI budget

The fifth CI run (commit 7104580, 21 December 2026, a clean clone with an empty HOME on this
8-core machine) took 997 s in all. Its spec check took 825 s of wall time for 5,059 CPU s of
`signoff run`, faults included, and its 116 spec runs took 5,320 s, the longest 507 s (the lane
at ff). `.ci/run` now prints both figures: the CPU of each `signoff run` from GNU time, which
counts every process signoff waited for, and the seconds of every run from its folder
(`benches/run_seconds.py`, from the log's creation to its last write, so a run's wait for I/O
counts and the sum comes out above the CPU). The build and `make test` took about 170 s, of which
pytest took 48 s on eight workers (pytest-xdist) against 135 to 185 s on one.
A second CI run, of commit 0d3c512 (documents only on top of 7104580), took 1009 s: 802 s and
5,426 CPU s for `signoff run`, 5,172 s for the 116 spec runs, the longest 513 s (the lane at ff),
and each bench within 10 % of the first.

Each bench was cut to what its figures need, and each cut was measured before and twice after
with `/usr/bin/time` around `signoff sim ... -j 1` on this machine while the other benches were
being cut beside it (load 2 to 12). Runs here vary by up to twice with the load, so the two
columns "here" were taken close together and the fifth CI run is the one that counts. Seconds,
all corners and samples:

| Bench | Budget | Fourth CI run | Before, here | After, here | Fifth CI run (longest) | Cut | Study |
|---|---|---|---|---|---|---|---|
| lane, 3 | 2,000 | 3,241 | 2,281 | 1,392, 1,132 | 1,387 (507) | 127 bits compared after 15 of warm-up, run ends at 75.45 ns, 30 ps step, `chgtol=1e-13` | `lane-cpu.md` |
| imped, 31 | 1,700 | 2,254 | 1,466 (33 runs) | 1,030, 864 (33 runs) | 962 (47) | 2 ns step, `reltol=1.5e-3`, only the vectors read, KLU in the driver's DC deck | `imped-cpu.md` |
| retime, 3 | | 2,104 | 1,477 | 500, 426 | 419 (146) | nibble read mid-window, margins from interpolated crossings, 33.6 ns, 15 ps step | `retime-cpu.md` |
| ckbuf, 3 | | 1,201 | 896 | 346, 352 | 282 (112) | enable sweep of one-period pulses in its own transient at 40 ps and `trtol=25`, the delay run unchanged, KLU | `clock-benches-cpu.md` |
| ckmon, 3 | | 348 | 230 | 108, 113 | 98 (34) | 104 ns, stops at the same counts | `clock-benches-cpu.md` |
| ckdiv, 3 | | 86 | 66 | 39, 36 | 45 (16) | 82.8 ns | `clock-benches-cpu.md` |
| predrv, 3 | | 470 | 284 | 137, 145 | 146 (51) | 6 ps step | `clock-benches-cpu.md` |
| the five above | 1,000 | 4,209 | 2,953 | 1,130, 1,072 | 990 | | |
| mux4, 18 | 650 | 1,460 | 788 | 519, 528 | 624 (40) | 8 ps step, KLU, only the vectors read, parked level from a parabola through its peak | `mux4-cal_cmp-cpu.md` |
| cal_cmp, 13 | 500 | 1,304 | 766 | 252, 272 | 273 (25) | trip points by bisection from each state of q, one transient for the decision and valid checks | `mux4-cal_cmp-cpu.md` |
| wake, ss | 550 | 705 | 460 | 260, 240 | 284 | reference period 28 ns after the command, `chgtol=3e-14` | `lane-cpu.md` |
| deemph, 3 | 700 | 580 | | | 276 (95) | none | |
| flow (two threads, wall) | 800 | 441 | | | 236 | none | |
| model and logic, 4 | 400 | 390 | | | 194 | none | |
| cal_loop, cal_opamp_unity and the rest, 37 | 300 | 153 | | | 95 | none | |
| **spec check** | **8,600** | **14,736** | | | **5,320** | | |
| faults | | 188 (wall) | | | 527 | | |
| `signoff/mux4.toml`, beside the spec check | | 110 (wall) | | | 193 (102 CPU s, 61 s wall) | | |

Every row that was met stays met with the same corners and samples, and the figures that moved
are listed, with the reason for each, in the study named in the last column. The retimer's
margins moved by up to 3.8 ps, because the old search ended a margin at the last stored point
and so read up to one step wide. The cal_cmp hysteresis, which no row judges, changed sign,
because the ramp read each trip up to one clock late in opposite directions. mux4_duty at ss,
still pending, reads 13.63 ps against 13.58 ps at the old 5 ps step and 13.57 ps at 1 ps.

The benches that did not change ran 1.5 to 2.1 times faster in the fifth run than in the fourth
(deemph 276 against 580 s, model 147 against 302 s, logic 47 against 88 s, the flow 236 against
441 s), so the machine was far less loaded. Scaled to the speed of the fourth run by the ratio
of each bench's "after" to its "before" here, the spec check would take about 8,100 s. That is
within 8,600 s, but mux4 (about 960 s against 650) and the five clock benches (about 1,570
against 1,000) would be over their shares, and with a three-tap lane of 1,000 s the sum would
pass 8,600 at that speed. Clock sources without corners were tried on the lane and dropped: at
the 30 ps step they moved the eye by 2.4 mV at ff, and at 20 ps they saved only 8 %
(`lane-cpu.md`).

On a machine with two cores the spec check's 5,320 s and the faults' 527 s (about 300 s without
the nested logs, see below) would take about 50 minutes, and about 80 minutes at the fourth
run's speed with the build, within CI's 120-minute limit. These are estimates from the run seconds above, not runs.

## The pre-cursor tap

The CI run of commit c1ec728 (21 December 2026, a clean clone with an empty HOME on this 8-core
machine) carries the pre-cursor tap: three streams in the retimer, a third mux4 on the clock
buffers (resized for it), the three-way pre-driver, a mux4 with one merge for both outputs, a
deemph bench of 28 settings and a fourth planted fault. It took 1107 s in all, 908 s and 6,018
CPU s for `signoff run signoff/inseries.toml` and 177 CPU s for `signoff/mux4.toml`. The run of
f936541 took 1229 s, 1035 s and 6,971 CPU s, and 181 CPU s. Run seconds from the run folders,
against the CI run of 0d3c512 (two-tap):

| Bench | Budget | 0d3c512 | c1ec728 (longest) | f936541 (longest) | What changed |
|---|---|---|---|---|---|
| lane, 3 | 2,000 | 1,401 | 1,626 (604) | 1,900 (694) | third mux4, three-way pre-drivers, larger clock buffers |
| imped, 31 | 1,700 | 876 | 980 | 1,093 | pre-driver cell |
| retime, 3 | | 418 | 369 (137) | 462 (173) | third stream and mux, smooth sources, 20 ps step (`retime-precursor.md`) |
| ckbuf, 3 | | 310 | 368 (132) | 324 (113) | three mux loads (`ckbuf-three-muxes.md`) |
| ckmon, 3 | | 91 | 90 | 100 | three mux pins |
| ckdiv, 3 | | 40 | 42 | 49 | none |
| predrv, 3 | | 145 | 161 | 182 | pre path and its group, 8 ps step (`predrv-precursor.md`) |
| the five above | 1,000 | 1,004 | 1,030 | 1,117 | |
| mux4, 18 | 650 | 612 | 702 (51) | 871 (69) | one merge for both outputs, 206 devices against 148 (`mux4-merge-shared.md`) |
| cal_cmp, 13 | 500 | 257 | 299 | 284 | none |
| wake, ss | 550 | 263 | 329 | 399 | as the lane |
| deemph, 3 | 700 | 288 | 189 (72) | 292 (113) | 28 settings, one DC sweep a setting, codes from the calibration decks (`deemph-precursor.md`) |
| flow | 800 | 214 | 231 | 262 | pre_sel outputs |
| model and logic, 4 | 400 | 180 | 161 | 251 | three logic cases |
| the rest, 37 | 300 | 78 | 113 | 104 | |
| **spec check** | **8,600** | **5,172** | **5,659** | **6,576** | |
| faults | | 309 | 487 | 533 | precursor_uninverted adds 245 and 266 s (deemph at three corners) |
| `signoff/mux4.toml` (CPU) | | 104 | 177 | 181 | |

The benches that did not change ran 8 to 16 % slower in the run of c1ec728 than in the one
before (imped 980 against 876 s, cal_cmp 299 against 257 s, flow 231 against 214 s), and slower
again in the run of f936541 (documents and this script only on top of c1ec728; imped 1,093 s,
flow 262 s, logic 59 against 40 s), so the machine was more loaded each time. Both runs passed,
in 1107 and 1229 s of wall time. The spec check is within its 8,600 s, no run is near 1,000 s,
and the faults and `signoff/mux4.toml` add 664 and 714 s against 800. Two shares are over in
both runs: the five clock benches at 1,030 and 1,117 s against 1,000, and mux4 at 702 and 871 s
against 650. Scaled by the slowdown of the unchanged benches against the run of 0d3c512 (1.1 to
1.25), the clock benches come to about 920 s and mux4 to about 640 to 710 s, so mux4's share is
missed on the measured figures and not shown to be met on the scaled ones. The two stand in
`signoff/pending` as ci-budget-shares. mux4's bench simulates 206 devices where it had 148, and
the pre-driver loads carry the third select branch; the mux4 bench run here beside the old cell
took 584 and 609 s against 588 s (`mux4-merge-shared.md`), so the CI figures carry the machine's
load as much as the cell.

The faults' figures count each fault's bench runs alone. `benches/run_seconds.py` also counted
each fault's nested `signoff run` log, which spans its bench runs, so until commit c1ec728 the
faults' sum read well above what they took (827 s printed by this run, 533 s by the run of
0d3c512, whose faults took 309 s without their nested logs). The script now leaves such a log
out, and the figures above are from it run again on the same folders.

On a machine with two cores this run's 5,659 s of spec runs and 487 s of faults would take about
52 minutes, and on one half as fast about 110 minutes with the build, just within CI's 120-minute
limit. These are estimates from the run seconds, not runs.

## The wake mend

The CI run of commit e8264b0 (22 December 2026, a clean clone with an empty HOME on this 8-core
machine, nothing else running) carries ck_en from a falling-edge flop, the wake bench with the
routed logic delays and a 30 ns window, and the flow's 0.2 ns repair margin. It passed in
1675 s, 1360 s and 9,291 CPU s for `signoff run signoff/inseries.toml` and 265 CPU s for
`signoff/mux4.toml`. Its spec runs took 8,824 s against 8,600, the longest 933 s (lane at ff)
against 1,000, and the faults 681 s.

| Bench | Budget | c1ec728 | e8264b0 | Ratio |
|---|---|---|---|---|
| lane, 3 | 2,000 | 1,626 | 2,563 | 1.58 |
| imped, 31 | 1,700 | 980 | 1,610 | 1.64 |
| the five clock benches | 1,000 | 1,030 | 1,524 | 1.48 |
| mux4, 18 | 650 | 702 | 882 | 1.26 |
| cal_cmp, 13 | 500 | 299 | 326 | 1.09 |
| wake, ss | 550 | 329 | 567 | 1.72 |
| deemph, 3 | 700 | 189 | 356 | 1.88 |
| flow | 800 | 231 | 500 | 2.16 |
| model and logic, 4 | 400 | 161 | 360 | 2.24 |
| **spec check** | **8,600** | **5,659** | **8,824** | 1.56 |

Only the wake bench, the logic and model benches' RTL and the flow's repair margin changed; the
lane, imped, mux4, retime, ckbuf and deemph benches are as in c1ec728 and ran 1.26 to 1.88 times
slower, so the machine was slower on this day. Side by side here on the same day, the wake bench
before the change took 374.6 s for 47.4 ns and after it 400.2 s for 49.4 ns (7 % more, most of it
the longer window), and `make flow` took 602 to 654 CPU s before and after the margin change.
Scaled by the unchanged benches' 1.5 to 1.6, the spec check comes to about 5,600 to 5,900 s. On
the measured figures the spec check, the lane, mux4, the five clock benches, and the faults with
`signoff/mux4.toml` (946 s against 800) are over their shares, which `signoff/pending` records
under ci-budget-shares. The wall time (1675 s) and the longest run (933 s) hold.

## The calibration flag

The CI run of commit 8c6c38e (22 December 2026, same conditions) adds the logic bench's case
verify_reversed and the mended verify flag; no analog bench changed. It passed in 1628 s, 1340 s
and 9,028 CPU s for `signoff run signoff/inseries.toml` and 234 CPU s for `signoff/mux4.toml`.

| Bench | Budget | e8264b0 | 8c6c38e |
|---|---|---|---|
| lane, 3 | 2,000 | 2,563 | 2,426 |
| imped, 31 | 1,700 | 1,610 | 1,451 |
| the five clock benches | 1,000 | 1,524 | 1,459 |
| mux4, 18 | 650 | 882 | 1,142 |
| wake, ss | 550 | 567 | 549 |
| flow | 800 | 500 | 486 |
| logic, 39 cases | | | 80 |
| **spec check** | **8,600** | **8,824** | **8,828** |

The faults took 631 s and `signoff/mux4.toml`'s runs 325 s (956 s against 800), and the longest
run 887 s (lane at ff). The machine ran at about the speed of the e8264b0 run, and the same
shares stay over (`signoff/pending`, ci-budget-shares). The wall time and the 1,000 s cap hold.

## Block benches

| Bench | Version | tt | ss | ff | How the run was made |
|---|---|---|---|---|---|
| ckbuf | both mux4 loads as instances, 226 ns, 5 ps | 1063 | | | signoff sim | 1220 | 422 |
| ckbuf | one mux4 instance with m=2 | 776 | 730 | 570 | signoff sim | 1220 | 422 |
| retime | 44 ns, 5 ps | 607 | | | signoff sim | 2110 | 726 |
| retime | stops at 39 ns | 468 | 439 | 442 | signoff sim | 2110 | 726 |
| predrv | 128 bits, 1 ps | 171 | | | ngspice on the signoff deck | 389 | 137 |
| predrv | 2 ps | 100 | 97 | 79 | signoff sim | 389 | 137 |
| mux4 | 128 bits of PRBS7, 1 ps, first cell | 294 | 397 | 269 | ngspice on the signoff deck (ss: signoff sim) | 1368 | 78 |
| mux4 | 68 bits, 5 ps, mended cell | 46 | 44 | 55 | signoff sim, `--samples 0` | 1368 | 78 |

| ckmon | 40 ns, 10 ps | 180 | 171 | 165 | signoff sim | 329 | 121 |
| cal_cmp | offset search, decision and valid checks | 180 | 134 | 135 | signoff sim; cmp_offset adds 10 samples at tt | 1287 | 110 |

A step study at tt (signoff sim, the two versions side by side on a loaded machine) then set
the largest step of the benches below:

| Bench | Largest step before, after | CPU s before, after | Effect on the figures |
|---|---|---|---|
| ckbuf | 5 ps, 20 ps | 830, 298 | at tt every figure the same to the printed digit; at ss the delay 134.37 to 133.85 ps and the phase error 1.31 to 1.23 ps (779 and 287 CPU s) | 1220 | 422 |
| ckdiv | 5 ps, 20 ps | 76, 28 | delay 148.81 to 148.68 ps | 91 | 33 |
| ckmon | 10 ps, 40 ps | 173, 98 | period, edge counts the same, pin charge 5.945 to 5.938 fF | 329 | 121 |
| cal_cmp | 50 ps (ramp), 200 ps | 167, 81 | kept at 50 ps: at tt the offset moved from 0.9 to 0.5 µV, but mismatch samples stopped with "timestep too small" at the clock inverter (3 of 10 at 200 ps, 1 of 10 at 100 ps) | 1287 | 110 |
| retime | 5 ps, 10 ps | 537, 365 | kept at 5 ps: the nibble check reads ck312 at a window edge and counted 56 errors | 2110 | 726 |
| mux4 | 5 ps, 20 ps | 67, 33 | kept at 5 ps: skew 1.71 to 2.51 ps | 1368 | 78 |

At 200 ps and 1 ns the comparator's latch also settled high from its operating point before the
first clock, so the upward trip had to be taken after the first compare.

The cal_cmp ramp was then halved in length at the same slope, to 15 mV either side of inn. The
ten mismatch samples and the nominal run at tt took 900 CPU s against 1795 s, and every
sample's offset and hysteresis came out the same to 0.1 µV (offsets −6.45 to +4.35 mV).

Blank cells were not run. The cuts change no figure beyond what the table below shows:

| Bench | Cut | Effect on the figures |
|---|---|---|
| ckbuf | the main and post mux4 loads, which see the same clocks, data and loads, are one instance with m=2 | every figure the same at tt | 1220 | 422 |
| retime | the run ends at 39 ns, after the last hold search (38.1 ns at the latest) | every figure the same at tt | 2110 | 726 |
| predrv | largest step 2 ps | at tt the edge moved from 39.23 to 39.25 ps and the delay by 0.01 ps; 53.2 and 30.0 ps at ss and ff as before | 389 | 137 |
| mux4 | 68 bits and a 5 ps step, see `mux4-design.md` | within 0.13 ps at tt, ss and ff on the first cell | 1368 | 78 |

KLU (`option klu`) gave no saving on the mux4 bench (56 s against 51 s at ss), whose matrix is
small, so the block benches keep the default solver. A 5 ps step on the predrv bench (45 s at
tt) moved its edge by 0.17 ps, so 2 ps was kept.

The mux4 rows have five mismatch samples at each corner, which adds about 15 runs of 45 to
55 s. The ss run with ten samples (`--samples 10`) took 504 s of CPU for its 11 runs.

## Calibration, model and logic

| Bench | Runs in CI | tt | ss | ff | How the run was made |
|---|---|---|---|---|---|
| imped, continuous trim at a 1 ns step, analog ck312, driver in the transient | 31 (10 samples and the nominal run at each corner) | 262 | 248 | 277 | signoff sim; mismatch samples at tt took 240 to 255 |
| imped, digital ck312, driver at DC | 31 | 46 | 60 | 61 | signoff sim (tt), imped.py on the ss and ff sample decks |
| model (block decks 20 to 29, link extraction 16 to 26, Icarus 31 to 46, both eyes) | 3, and 3 more for the fault replica_copy_1to4 | 60 to 99 | 70 to 105 | 70 to 105 | signoff sim |
| logic (block decks 47, 30 cases 79) | 1, and 1 more for the fault search_wrong_sense | 129 | | | signoff sim, no_corners |
| deemph (model bench 80 to 90, then 16 decks of four operating points 82 to 87) | 3 | 167 | 172 | 183 | signoff sim |
| wake (model bench 70 to 90, then the lane less its 16:8 with tx_digital co-simulated, 55.4 ns at a 40 ps step, 474 to 762) | 3 | 726 | 568 | 837 | signoff sim |

imped cost most of CI while its time points came from the 50 ps edges of an analog ck312, about
29 a cycle whatever the largest step. With ck312 made in the digital domain and the driver
measured at DC, a run takes about 5,200 points (`imped-step.md`).

## IBIS

| Bench | Runs | tt | ss | ff | How the run was made |
|---|---|---|---|---|---|
| ibis (model bench 102 to 108, V/I sweeps, C_comp and clamps 15 to 18, two transients of 5.2 ns at a 5 ps step 24 to 44) | 3 in `make ibis` at build time, none in `signoff run` | 146, 150 | 156, 154 | 169, 164 | two signoff sim runs each, as the bench reported it, on a loaded machine |

## Flow

The flow bench runs once, with no corner, and the flow uses two threads (`NUM_CORES = 2`), so
its CPU time is about 1.6 times its wall time. Detailed routing takes most of it (`flow.md`).

| Run | Wall s | CPU s | Of which detailed routing, wall and CPU | How the run was made |
|---|---|---|---|---|
| flow to the routed design, then timing at the slow and fast libraries | 473 | 776 | 294, 507 | `/usr/bin/time signoff sim signoff/inseries.toml flow` on the shared machine, 21 December 2026 |

## Lane

| Run | tt | How the run was made |
|---|---|---|
| replica trim and lane, Sparse | 873 (lane alone) | signoff sim, as lane.py reported it |
| lane deck rerun, Sparse | 603 | ngspice on the signoff deck |
| lane deck rerun, KLU | 435 | ngspice on the signoff deck |
| model bench and lane, KLU | 732 (65 model, 663 lane) | signoff sim, under load |

The lane's profile and the solver options tried are in `lane-cpu.md`.

## Whole CI runs

`.ci/run` on a clean clone with an empty HOME, on this 8-core machine with nothing else running.
The seconds below are each run's wall time inside the spec check (from its run folder's first
file to its log), which is close to its CPU time because every run is one ngspice thread.

The first run (1418 s in all) was made on 20 December 2026 before the de-emphasis and wake
benches and the drawn mux4: the build and `make test` took about 130 s, the spec check 1201 s and
the two planted faults 82 s. A rerun of that commit took 1587 s and printed the same values.

The second run, of commit 5c53b53 later the same day, took 3051 s: about 270 s for the build
and `make test`, 2583 s for the spec check of `signoff/inseries.toml`, 192 s for its three
faults, and about 100 s for `signoff/mux4.toml` (DRC, LVS, PEX, the row at three corners and
the layout fault). Its runs took 1.4 to 1.9 times as long as the same runs of the first, on
benches that did not change (cal_cmp 817 against 1517 s, ckdiv 64 against 119 s), so the machine
ran this one at a lower speed. signoff starts the runs in the order of the rows, so the two
printed wake runs at tt and ff, then the last own rows, started 1704 s into the spec check and
set its end. The own rows now begin with the wake, retime and ckbuf rows.

A rerun with that order (commit 911e7a5, whose other changes were a shared argument parser for
the command benches and documents) took 2427 s: 1892 s for the spec check, 221 s for the three
faults, and the same values. Its lane runs took 2926 s, wake 2283 s, imped 1937 s, retime
1841 s, mux4 1334 s, cal_cmp 1229 s, ckbuf 1154 s and deemph 501 s, so the machine was still
slower than in the first run. CI stays over its 30 minute aim here. The wake runs at tt and ff,
which only print, and the lane's model step are the largest items left to cut.

The third run, of commit 9b0831c on 21 December 2026, took 2612 s: about 400 s for the build
(with the IBIS bench at three corners) and `make test`, 1878 s for the spec check, 224 s for the
three faults, and about 100 s for `signoff/mux4.toml`. The wake bench now runs at ss alone, and
the new flow bench took 478 s of wall time (686 s of CPU on its two threads), alongside the
ngspice runs. The runs in the spec check add up to about 14,500 s, so on 8 cores that check
cannot end before about 1,800 s here, and CI stays over its 30 minute aim on this machine as it
runs now. The largest items left are the lane (3 runs of about 1,000 s, each with its model
step), retime (700 s a corner, kept at a 5 ps step, see above), imped (31 runs) and ckbuf.

| Bench | Runs | First run: seconds, all runs | Longest | Second run: seconds, all runs | Longest | Third run: seconds, all runs | Longest |
|---|---|---|---|---|---|---|---|
| lane | 3 | 2158 | 773 | 3187 | 1166 | 3222 | 1184 |
| wake | 0, 3, 1 | | | 2393 | 850 | 727 | 727 |
| imped | 31 | 1479 | 56 | 2053 | 84 | 2046 | 72 |
| retime | 3 | 1371 | 475 | 1956 | 666 | 2110 | 726 |
| cal_cmp | 13 | 817 | 68 | 1517 | 130 | 1287 | 110 |
| ckbuf | 3 | 718 | 248 | 1409 | 494 | 1220 | 422 |
| mux4 | 18 | 848 | 65 | 1284 | 90 | 1368 | 78 |
| deemph | 3 | | | 583 | 200 | 581 | 201 |
| flow (two threads, wall time) | 0, 0, 1 | | | | | 478 | 478 |
| ckmon | 3 | 195 | 71 | 387 | 136 | 329 | 121 |
| predrv | 3 | 286 | 98 | 373 | 128 | 389 | 137 |
| model | 3 | 209 | 76 | 342 | 124 | 295 | 108 |
| cal_opamp_settle | 3 | 116 | 39 | 226 | 79 | 171 | 59 |
| ckdiv | 3 | 64 | 22 | 119 | 41 | 91 | 33 |
| logic | 1 | 53 | 53 | 95 | 95 | 88 | 88 |
| cal_opamp_loop | 13 | 33 | 3 | 60 | 6 | 47 | 5 |
| the rest (driver_cap, cal_integ, slice_rv, replica_sweep, pad_cap) | 14 | 47 | 12 | 86 | 25 | 66 | 17 |
| all | 115, 121, 121 | 8394 | | 16070 | | 14515 | |

The fourth run, of commit 6a28e40 on 21 December 2026, took 2644 s: about 430 s for the build
and `make test`, 1913 s for the spec check, 188 s for the three faults and about 110 s for
`signoff/mux4.toml`. Its runs, each from its folder's first file to its log, in seconds:

| Bench | Runs | Seconds, all runs | Longest |
|---|---|---|---|
| lane | 3 | 3241 | 1192 |
| imped | 31 | 2254 | 83 |
| retime | 3 | 2104 | 724 |
| mux4 | 18 | 1460 | 88 |
| cal_cmp | 13 | 1304 | 109 |
| ckbuf | 3 | 1201 | 430 |
| wake | 1 | 705 | 705 |
| deemph | 3 | 580 | 202 |
| predrv | 3 | 470 | 167 |
| flow (two threads, wall time) | 1 | 441 | 441 |
| ckmon | 3 | 348 | 121 |
| model | 3 | 302 | 107 |
| logic | 1 | 88 | 88 |
| ckdiv | 3 | 86 | 31 |
| cal_loop | 3 | 75 | 27 |
| the rest (driver_cap, cal_integ, cal_opamp_unity, slice_rv, replica_sweep, pad_cap) | 24 | 78 | 19 |
| all | 116 | 14736 | |

predrv now loads its pads as the lane does, with KLU and a 3 ps step (`predrv-pad-load.md`),
and took 470 s against 389 s in the third run; mux4 with its loaded pads took 1460 s against
1368 s. The other benches that did not change moved by up to 10 % between the two runs.

The stand-in op-amp benches cal_opamp_settle and cal_opamp_loop of these runs were replaced by
cal_loop, which holds the loops of tx_cal itself, and cal_opamp_unity, which gives the offset.
Two runs of each through `signoff sim` on 21 December 2026 took 71.3 and 67.4 CPU s for
cal_loop's three corners (20 to 26 s a corner) and 9.4 and 9.5 s for cal_opamp_unity's ten
samples at tt (`cal-loop-bench.md`).

The lane and wake runs are the longest paths, and each starts with the model bench.

The fifth run, of commit 7104580, is in the CI budget section at the top of this note.
