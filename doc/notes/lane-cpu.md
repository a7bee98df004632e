# Lane: where the CPU time goes

The lane bench simulates the whole transistor lane for 189 bits (75.45 ns) at each corner: the
reset and the 16:8's first capture (9.05 ns), a latency of up to 9.2 ns, 15 bits of warm-up,
the 127 compared bits and one UI more. It runs with KLU, a charge tolerance of 1e-13 and a
30 ps largest step. Its matrix has 10218 equations, and ngspice spends most of the run
evaluating devices. The wake bench, the lane less its 16:8 with tx_digital co-simulated, ends
at 47.45 ns with a charge tolerance of 3e-14 (last section).

The profile and the solver study below were taken on the earlier deck, which simulated 215 bits
(85.85 ns) at a 20 ps largest step. We found where the time goes with ngspice's `rusage all`
after the transient, on a hand copy of the deck that `signoff sim signoff/inseries.toml lane
--corner tt` wrote (replica trim codes 16 and 16), rerun with `ngspice -b` in a folder of its
own. The figures below come from `benches/measure.py` on each rerun's waveform, computed as the
lane bench does.

## What the lane contains

| Part | MOSFETs | Other devices | Equations it adds |
|---|---|---|---|
| ser16to8 (kit standard cells) | 642 | | about 2200 |
| retime | 440 | | |
| ckbuf, five | 315 | | |
| mux4, two | 204 | | |
| driver, 25 slices a side in 3 instances each, with pre-drivers | 208 | 284 rppd | about 2400 |
| ckdiv | 27 | | |
| pads | | 4 ESD diodes | |
| channel ladder | | 1322 R, 650 L, 744 C, 25 K, 2 ideal lines | about 2000 |

Every MOSFET is a PSP instance, and every instance is evaluated at every Newton iteration,
whether it switches or not. A slice instance with a multiplier costs one evaluation, so the 50
slices cost as much as 6. The equation counts are what the matrix lost when that part was
replaced by its stand-in in a 30 ns copy of the run.

## Profile

The run takes 6660 time points (442 of them rejected) and 27867 iterations, 4.2 a point, plus
1399 for the operating point:

| Part of the run | Sparse (s) | KLU (s) |
|---|---|---|
| operating point | 36 | 5 |
| device load | 446 | 382 |
| matrix factor | 71 | 19 |
| matrix solve | 23 | 6 |
| truncation error | 12 | 10 |
| whole run, CPU | 603 | 435 |

Device load is 80 % of the transient. In the 30 ns copies, one load took 14.3 ms with every
part in transistors, 10.2 ms with the 16:8 as its stand-in and 13.5 ms with the driver as its
stand-in, so the 16:8 is close to 30 % of the load, about its share of the MOSFETs, and the
slices are a few percent. The channel stand-in saved no load time. Runs on this machine vary by
about 15 % in CPU seconds with the load from other jobs, so only the larger of these shares is
firm. The signoff run that wrote the deck took 873 s for the same 215 bits on a busier machine.

## Solver options

Each option was added to the deck's `.control` section ahead of `tran`, with everything else
unchanged:

| Options | CPU (s) | Time points, rejected | Iterations | Errors | Eye height (mV) | Eye width (UI) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|
| none (Sparse, trap) | 603 | 6660, 442 | 27867 | 0 / 144 | 384.62 | 0.8774 | 7.3212 |
| `option klu` | 435 | 6660, 442 | 27867 | 0 / 144 | 384.62 | 0.8774 | 7.3212 |
| KLU, `method=gear` | 820 | 9777, 1797 | 39810 | 0 / 144 | 383.54 | 0.8732 | 7.2997 |
| KLU, `reltol=2e-3` | 490 | 5778, 146 | 24165 | 0 / 144 | 385.17 | 0.8787 | 7.3172 |
| KLU, `chgtol=1e-13` | 424 | 5772, 144 | 24606 | 0 / 144 | 384.73 | 0.8784 | 7.3192 |
| KLU, `option interp` | 534 | 6660, 442 | 27867 | no alignment | | | |

KLU takes exactly the same time points and gives the same figures to the last printed digit,
and it cuts the factor and solve time by a factor of 3.7 and the operating point by 7. Gear
takes more points and moves the eye. A looser `reltol` or `chgtol` saves 12 to 13 % of the
iterations, but both move the eye height and width in the third digit, so neither was taken
then. The shorter run below takes `chgtol=1e-13`, whose moves are far inside the 1 % that a
figure may move for a cut.
With `interp` the written waveform held only its first 6.2 ns (6211 rows at the 1 ps output
step), so the bench could not align the bits. The deck already saves only the five vectors it
writes, and `rshunt` was not tried.

`benches/lane.py` now puts `option klu` in the lane deck. The lane has no `.noise` analysis and
no HBT, where KLU is known to fail in this kit. With KLU the lane costs about 2 CPU seconds a
simulated bit on this machine (435 s for 215 bits), against 2.8 s with Sparse. What remains is
device evaluation, so the next saving had to come from fewer bits and fewer iterations.

## Warm-up and compared bits

The specification's rows ask for at least 127 compared bits, and PRBS7 repeats every 127 bits,
so the bench compares exactly one period. Each compared bit comes with its six predecessors
from the stream, so the 127 bits carry every state of the generator once, and every pattern of
up to seven bits with them.

Before bit 0 the 16:8 sends the zeros it holds in reset, and the stream from the all-ones state
starts with the six zeros of PRBS7's longest run, so the far end starts from a long run of
zeros. The far end is right from bit 0 on: with no warm-up at all the comparison finds no error
at any corner. What the warm-up must cover is the tail of the pulse response after that run.
The table gives the far-end level of each bit less that of the same bit one period later, from
the reference runs (`signoff sim`, 21 December 2026, schematic lane with the extracted mux4,
215 bits):

| Bit | 0 | 6 | 7 | 10 | 13 | 14 | 18 | 22 | 30 |
|---|---|---|---|---|---|---|---|---|---|
| tt (mV) | −137.3 | −16.5 | −10.7 | −5.3 | −3.1 | −1.9 | −2.0 | −1.4 | −1.1 |
| ss (mV) | −127.5 | −12.4 | −6.2 | −3.5 | −1.8 | −0.7 | −0.6 | −0.5 | −1.4 |
| ff (mV) | −137.8 | −15.3 | −10.1 | −4.9 | −3.1 | −1.5 | −1.9 | −1.4 | −1.3 |

From bit 14 on, a bit differs from its copy a period later by about 2 mV or less, as bits still
do at bit 30, long after the tail has died away. The eye of the 127 bits after a warm-up of W bits,
from the same waveforms (even W from 0 to 32):

| W | 0 | 2 to 6 | 8 to 12 | 14 to 32 |
|---|---|---|---|---|
| tt | 383.40 mV, 0.8510 UI | 374.94 mV, 0.8510 UI | 381.35 mV, 0.8747 UI | 384.14 mV, 0.8770 UI |
| ss | 354.87 mV, 0.8241 UI | 346.15 mV, 0.8241 UI | 348.31 mV, 0.8330 UI | 349.44 mV, 0.8328 UI |
| ff | 410.70 mV, 0.8584 UI | 402.47 mV, 0.8584 UI | 408.51 mV, 0.8794 UI | 411.34 mV, 0.8815 UI |

From 14 bits on, the eye is the one of a 32-bit warm-up to the hundredth of a millivolt at every
corner, and it is the reference's 144-bit eye (384.1, 349.4 and 411.3 mV). The IBIS-AMI eye,
which the bench takes over the same bits, is the same over 127 bits from bit 14, 15 or 16 as over
144 from bit 16 (390.9, 367.6 and 417.0 mV).

The bench keeps 15 bits, one more than the settling needs, for the energy figures. They are
taken over the compared bits as before, now 127 UI. That window leaves out one UI of the 8-UI
ck312 cycle, so the figures of the blocks that work once a cycle depend on where it starts. Per
bit from the same waveforms (pJ/bit):

| Window | tt, lane | tt, 16:8 | ss, lane | ss, 16:8 | ff, lane | ff, 16:8 |
|---|---|---|---|---|---|---|
| 144 bits from bit 16 (before) | 7.460 | 0.0836 | 6.577 | 0.0749 | 8.555 | 0.0954 |
| 127 bits from bit 14 | 7.477 | 0.0818 | 6.591 | 0.0745 | 8.573 | 0.0924 |
| 127 bits from bit 15 | 7.479 | 0.0841 | 6.594 | 0.0753 | 8.579 | 0.0960 |
| 127 bits from bit 16 | 7.481 | 0.0843 | 6.594 | 0.0756 | 8.579 | 0.0962 |

Started at bit 14 the window leaves out the UI where the 16:8 draws most, and its figure comes
out 2.2 % (tt) and 3.1 % (ff) low. From bit 15 it lies within 0.6 % of the whole-word figure at
every corner. The lane's total is 0.2 to 0.3 % higher over 127 bits wherever the window starts,
because the driver, 86 % of the energy, is now averaged over exactly one pattern period, where
the 144-bit window counted 17 bits twice.

Bit 0 is sampled 7.849 ns (tt), 8.097 ns (ss) and 7.680 ns (ff) after its capture edge. The
latency search now ends at 9.2 ns instead of 12 ns, and the run ends one UI after the last
sample that the comparison can take, which is the last compared bit at the latest latency, a
UI late at the end of the phase scan (`lane.run_stop`, checked in `tests/test_lane_window.py`).
The old run went on for about 5 ns after the far end had received its last compared bit.

## Step and charge tolerance

These runs are hand copies of the tt deck cut to 75.05 ns (warm-up 14, 127 bits, codes 16 and
16), run with `ngspice -b` and `rusage all` on 21 December 2026 (schematic lane, extracted
mux4). The CPU seconds of the same work varied by a factor of two with the other jobs on the
machine, so the iteration count is the figure to compare:

| Largest step | chgtol | Iterations | Time points, rejected | CPU (s) | Errors | Eye height (mV) | Eye width (UI) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|
| 20 ps | 1e-14 (default) | 24698 | 5913, 480 | 323 | 0 / 127 | 384.14 | 0.8770 | 7.4767 |
| 20 ps | 1e-13 | 21172 | 4889, 42 | 255 | 0 / 127 | 383.95 | 0.8767 | 7.4729 |
| 20 ps | 1e-12 | 20720 | 4755, 0 | 456 | 0 / 127 | 383.95 | 0.8776 | 7.4720 |
| 30 ps | 1e-14 | 22232 | 5054, 586 | 304 | 0 / 127 | 382.80 | 0.8746 | 7.4842 |
| 30 ps | 1e-13 | 18769 | 4187, 218 | 420 | 0 / 127 | 383.03 | 0.8734 | 7.4857 |
| 40 ps | 1e-13 | 17727 | 3648, 282 | 455 | 0 / 127 | 379.12 | 0.8618 | 7.5056 |

A charge tolerance of 1e-13 takes 14 % fewer iterations, nearly all of the rejected points go,
and the eye moves by 0.2 mV. 1e-12 saves 2 % more. A 30 ps step then takes another 11 % and
moves the eye by −0.9 mV (0.24 %) and −0.003 UI (0.4 %) and the energy by +0.17 %. At 40 ps the
width moves by 1.7 %, more than a cut may move it. The bench keeps 30 ps and 1e-13, 24 % fewer
iterations than the default at 20 ps over the same run.

## Clock sources without corners

In the ff run of the cut deck, 28 % of the accepted time points lay within 10 ps after a corner
of one of the bench's PWL sources, where ngspice takes a breakpoint and restarts its step small.
Most of those corners are the clock phases', two for each edge. We tried the four phases as
behavioural sources without corners: tanh(k sin) of the phase angle with k = 14, which crosses
10 % and 90 % 40 ps apart as the 50 ps linear edge does, gated low until each phase's first
rise. At ff (75.45 ns, 15 bits of warm-up, 21 December 2026; hand copies with `ngspice -b`,
except the smooth row at 30 ps and 1e-13, which is a `signoff sim` run):

| Clock sources | Largest step, chgtol | Iterations | Eye height (mV) | Eye width (UI) | Energy (pJ/bit) | ckbuf (pJ/bit) |
|---|---|---|---|---|---|---|
| PWL | 15 ps, default | 30131 | 411.61 | 0.8832 | 8.5748 | 0.3218 |
| smooth | 15 ps, default | 26374 | 411.57 | 0.8828 | 8.5808 | 0.3226 |
| PWL, the cut | 30 ps, 1e-13 | 21933 | 411.76 | 0.8835 | 8.5890 | 0.3198 |
| smooth | 30 ps, 1e-13 | 17941 | 409.24 | 0.8784 | 8.6247 | 0.3252 |
| smooth | 20 ps, 1e-13 | 20245 | 411.46 | 0.8822 | 8.5922 | 0.3235 |
| smooth | 30 ps, default | 22850 | 409.89 | 0.8769 | 8.6021 | 0.3229 |

At 15 ps the two kinds of source give the same figures within 0.1 % (0.25 % for the clock
buffers), so the stimulus itself would have done. But the PWL corners also make ngspice resolve
every clock edge finely. Without them, 30 ps and 1e-13 move the eye by −2.4 mV and the energy
by +0.5 % against the 15 ps run, where the cut with PWL clocks stays within 0.2 % of it. At
20 ps the smooth sources hold their figures but save only 8 % of the cut's iterations, so the
bench keeps its PWL clocks. At tt and ss the smooth sources at 30 ps and 1e-13 took 19 % and
22 % fewer iterations than the cut.

A stream started after the run of six zeros (PRBS7 from state 0x40, so bit 0 is a one) needs
only 8 bits of warm-up for the same settling and saves 6 bits. At tt, with 1e-13 and 20 ps, it
gave 385.14 mV and 0.8804 UI against 383.95 mV and 0.8767 UI, because each pattern then passes
through other inputs of the muxes and the retimer. The figure would then depend on the stream's
phase rather than on the lane, so the stream still starts from the all-ones state.

## The cut at three corners

The lane bench now compares 127 bits after 15 bits of warm-up, searches the latency up to
9.2 ns, ends its run at 75.45 ns (189 bits against 215) and runs with `chgtol=1e-13` and a 30 ps
largest step. Each corner's run starts with the model bench as before, which took 40 to 61 s of
CPU in these runs (block decks, link extraction and the Icarus run). The lane's transient at tt
now takes 18864 iterations over 4208 time points, 4.5 a point.

CPU seconds of `signoff sim signoff/inseries.toml lane --corner C -j 1`, measured with GNU time
on 21 December 2026 (schematic lane, extracted mux4), at most two runs at a time. The reference
runs shared the machine with the other jobs (load 6 to 9); by the time of the runs after the cut
the load had fallen to 1 to 3, which by itself makes a run up to twice as cheap:

| Corner | Before | After, first run | After, second run |
|---|---|---|---|
| tt | 787 | 418 | 346 |
| ss | 704 | 403 | 358 |
| ff | 790 | 571 | 428 |
| three corners | 2281 | 1392 | 1132 |

To compare at equal load, the ff decks from before and after were then run by hand side by side
(`ngspice -b`, 21 December 2026, load rising from 1 to 9). The reference deck took 609 s and
32133 iterations over 7395 time points (732 rejected), the cut deck 433 s and 21933 iterations
over 4474 (221 rejected): 29 % less CPU and 32 % fewer iterations. With the model bench added,
the ff run would have taken about 580 s at the load of its reference run.

Every figure that the bench prints, before (144 bits from bit 16, 20 ps) and after; the two runs
after the cut gave the same figures at each corner:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bit_errors / bits_compared | 0 / 144 | 0 / 127 | 0 / 144 | 0 / 127 | 0 / 144 | 0 / 127 |
| eye_height_mv | 384.1 | 383.0 | 349.4 | 349.1 | 411.3 | 411.8 |
| eye_width_ui | 0.877 | 0.873 | 0.833 | 0.832 | 0.881 | 0.884 |
| energy_pj_bit | 7.460 | 7.488 | 6.577 | 6.593 | 8.555 | 8.589 |
| energy_ckbuf_pj_bit | 0.287 | 0.287 | 0.256 | 0.256 | 0.322 | 0.320 |
| energy_ckdiv_pj_bit | 0.051 | 0.051 | 0.045 | 0.045 | 0.058 | 0.058 |
| energy_ckmon_pj_bit | 0.043 | 0.043 | 0.038 | 0.038 | 0.048 | 0.048 |
| energy_ser16to8_pj_bit | 0.084 | 0.084 | 0.075 | 0.075 | 0.095 | 0.096 |
| energy_retime_pj_bit | 0.108 | 0.109 | 0.096 | 0.096 | 0.123 | 0.123 |
| energy_mux4_pj_bit | 0.467 | 0.470 | 0.416 | 0.417 | 0.528 | 0.532 |
| energy_driver_pj_bit | 6.419 | 6.445 | 5.651 | 5.666 | 7.379 | 7.411 |
| code_pu, code_pd, h | 16, 16, 8 | 16, 16, 8 | 25, 25, 8 | 25, 25, 8 | 9, 10, 8 | 9, 10, 8 |
| model_eye_height_mv | 393.8 | 393.8 | 372.3 | 372.3 | 415.7 | 415.7 |
| model_eye_error_pct | 2.50 | 2.80 | 6.53 | 6.63 | 1.07 | 0.96 |
| ami_eye_height_mv | 390.9 | 390.9 | 367.6 | 367.6 | 417.0 | 417.0 |
| ami_eye_error_pct | 1.77 | 2.06 | 5.20 | 5.30 | 1.38 | 1.28 |
| budget_eye_mv | 511.3 | 511.3 | 481.4 | 481.4 | 542.5 | 542.5 |

Every row the bench feeds is still met. The eye moves by 0.3 % or less in height and 0.5 % or
less in width, most of it from the 30 ps step. The printed energies move by up to 0.8 % (mux4 at
ff), from the one-period window and the step together. Unrounded, the clock monitor's figure at
tt moves by 1.6 % (0.0426 to 0.0433 pJ/bit). The 30 ps step and the charge tolerance make that
move, and the printed 0.043 does not show it. The two error figures are differences of two eyes,
so they follow the lane's eye one for one: a 0.29 % lower eye at tt makes model_eye_error_pct
0.30 points and ami_eye_error_pct 0.29 points larger, within a tenth of the 17.2 points of
margin to the rows' 20 %.

## Wake bench

The wake bench (`wake-bench.md`) runs the lane less its 16:8 at ss, with tx_digital in Icarus,
from idle through the wake command (12.3 ns) to data at the pads. Its four figures are all fixed
once the pads have settled (29.9 ns at ss), but the run went on to 55.4 ns: the final level of
each bit was taken from the pattern period that starts 36 ns after the command. The reference
run took 25722 iterations over 7023 time points, 1661 of them rejected. Through idle the
transient takes about 300 points per 4 ns, and 430 to 470 once data flows, so the end of the run
is its most expensive part.

The final-level period now starts 28 ns after the command, which still leaves a whole settled
pattern period before it for a wake of up to 21.6 ns, more than the row's 20 ns, and the run
ends at 47.45 ns. A longer wake makes the bench fail for want of a settled period
(`tests/test_wake.py`). On the reference waveform cut short, periods that start 24.4, 26, 28 or
30 ns after the command give the same four figures as at 36 ns.

Hand copies of the ss deck, run with `ngspice -b` on 21 December 2026 (schematic lane, extracted
mux4, codes 25 and 25), with the figures in ps:

| Run | Iterations | Time points, rejected | CPU (s) | wake | clock | monitor | park |
|---|---|---|---|---|---|---|---|
| reference, to 55.45 ns, 40 ps (ngspice in the signoff run) | 25722 | 7023, 1661 | 396 | 17621.5 | 4654.1 | 4946.8 | 8020.7 |
| to 47.45 ns, 40 ps | 21137 | 5772, 1347 | 358 | 17621.3 | 4653.9 | 4946.6 | 8020.8 |
| to 47.45 ns, 20 ps | 20819 | 5746, 1163 | 318 | 17621.4 | 4653.8 | 4947.2 | 8020.5 |
| to 47.45 ns, 40 ps, chgtol 3e-14 | 15916 | 4099, 765 | 232 | 17621.8 | 4654.1 | 4947.7 | 8019.9 |
| to 47.45 ns, 40 ps, chgtol 1e-13 | 12056 | 2933, 365 | 157 | 17622.1 | 4654.3 | 4948.7 | 8019.2 |

The 20 ps run is the closest we have to the true edges. The reference lies within 0.4 ps of it
and the run with 3e-14 within 0.6 ps. With 1e-13 the monitor's part moved by 1.5 ps, more than
a delay may move for a cut, so the bench takes 3e-14, a quarter fewer iterations than the
default over the same run. The park release, which only a note prints, lies 8 ps apart in the
40 ps and 20 ps runs with the default tolerance, so that note was never finer than this.

`signoff sim signoff/inseries.toml wake --corner ss -j 1`, GNU time, 21 December 2026:

| | CPU (s) | ngspice (s) | Iterations | wake_ns | wake_clock_ns | wake_monitor_ns | wake_park_ns |
|---|---|---|---|---|---|---|---|
| before (load 6) | 460 | 396 | 25722 | 17.622 | 4.654 | 4.947 | 8.021 |
| after, first run (load 1 to 2) | 260 | 205 | 16070 | 17.622 | 4.654 | 4.948 | 8.020 |
| after, second run (load 1) | 240 | 192 | 16070 | 17.622 | 4.654 | 4.948 | 8.020 |

The reference deck rerun by hand at the lighter load took 291 s of ngspice CPU, so at equal load
the cut saves about a third of the transient. The wake row is met with 2.38 ns to spare. The tt
and ff runs of `make wake-corners` were not repeated with the cut.
