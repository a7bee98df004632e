# imped: CPU of the continuous trim

The imped bench runs the whole trim as one transient: tx_digital on Icarus drives tx_cal from
the release of rstb through reset, 1 µs of bias, the six frames of the search and the code load
(2.31 µs). After the trim the bench holds the replica at the trimmed code with its half leg on,
then with the half leg off at two codes one bank step apart, for the residual. A second deck
measures the driver's p side at DC, at the trimmed codes and at code 16. CI runs it 31 times
(the nominal run at tt and 10 mismatch samples at tt, ss and ff). All figures below are from
the schematic simulation.

## Where the CPU went

We took a copy of the nominal tt deck of the current bench (1 ns largest step, reltol 1e-3) and
ran it alone with `rusage` after each stop and under `perf` (21 December 2026).

| Part | Accepted time points |
|---|---|
| Start to cal_en (reset, synchroniser) | 134 |
| Bias, 1 µs | 1,054 |
| Six frames | 2,786 |
| End of the verify frame and code load | 64 |
| Post-trim segments (half, low, high) | 456 |

Another 634 points were rejected. The trim took 90 % of the deck's analysis time and the
post-trim segments 10 %.

In the bias and between the logic's edges the step sits at the largest step, one point a
nanosecond. Each edge of a logic line (windows, cal_clk, cal_rst, codes) costs about 20 points
while the loops respond, and a frame has about nine of them. The driver deck took 4.1 s of CPU:
0.25 s for each pull-up point and 1.4 to 1.6 s for each pull-down point, where the default
solver failed both gmin steppings and fell back to source stepping. The Icarus build and the
Python around the run take under 0.5 s.

`perf` put 62 % of the trim's CPU in the PSP103 model's evaluation, 15 % in libm (called by it),
16 % in ngspice itself and 2 % in the r3_cmc resistors. Icarus (libvvp) took 0.24 % and the
digital code models 0.09 %, so the logic costs nothing worth cutting. CPU scales with the
Newton iterations, about 3 ms each on the loaded machine.

## Step and tolerance

The truncation error does not set the step in this deck: `trtol` at 1, 7 and 14 gave the same
3,920 time points at a 2 ns largest step. The step is set by the largest step, the logic's
edges and Newton failures, so the two knobs are the largest step and `reltol`.

We ran copies of three reference decks at each setting and compared every compare voltage with
a fine run (0.25 ns, reltol 1e-4): the nominal tt run, ss sample 1 and ff sample 6. ss sample 1
holds the closest compare we found. Its fourth pull-up compare reads +0.218 mV in the fine run
and +0.267 mV in the current deck, both "above". Runs that put it at +0.309 mV or more read
"below" and end the pull-up at code 26 instead of 25, while +0.282 mV still read "above", so
that comparator trips 0.07 to 0.09 mV from the fine run's value. The table gives the Newton
iterations of the whole trim deck and the largest difference of any compare from the fine run,
in mV.

| Largest step, reltol | Iterations tt | ss 1 | ff 6 | Largest error tt | ss 1 | ff 6 |
|---|---|---|---|---|---|---|
| 1 ns, 1e-3 (before) | 15,509 | 15,276 | 15,571 | 0.058 | 0.142 | 0.205 |
| 0.25 ns, 1e-3 | 31,999 | | | 0.166 | | |
| 1 ns, 2e-3 | | | 13,743 | | | 0.332 |
| 2 ns, 1e-3 | 12,405 | 12,081 | 12,643 | 0.287 | 0.122 | 0.307 |
| 3 ns, 1e-3 | 11,563 | 11,079 | 11,898 | 0.232 | code 26 | 0.250 |
| 4 ns, 1e-3 | 11,056 | 10,664 | 11,391 | 0.152 | code 26 | 0.281 |
| **2 ns, 1.5e-3 (kept)** | **11,072** | **11,151** | **11,324** | **0.262** | **0.074** | **0.353** |
| 2 ns, 2e-3 | 10,391 | 10,459 | 10,679 | 0.331 | 0.103 | 0.537 |
| 4 ns, 2e-3 | 8,907 | 9,014 | 9,343 | 0.070 | 0.134 | 0.612 |
| 8 ns, 2e-3 | | 8,262 | | | code 26 | |
| 0.25 ns, 1e-4 (fine) | 40,972 | 41,960 | 41,461 | | | |

The errors do not shrink steadily with the step. At reltol 1e-3 even 0.25 ns is 0.17 mV off at
tt, so the current deck's accuracy of about 0.2 mV comes from its reltol as much as from its
step. At ff sample 6 we also read both integrators at the clock edge itself and found the same
differences, so they are not an artifact of reading the held voltage between sparse points.

Every setting with a largest step above 2 ns either flipped the ss sample 1 compare or read it
at +0.282 mV, closer to the flip than the current deck, and 4 ns at 2e-3 is three times the
current deck's error at ff. The bench keeps 2 ns with reltol 1e-3 raised to 1.5e-3. It costs
27 to 29 % fewer iterations, is about as accurate as 2 ns at 1e-3, and reads the ss sample 1
compare at +0.261 mV.

## Driver operating points

With `option klu` the driver deck finds every point by dynamic gmin stepping and takes 1.2 s at
tt and ff (4.1 and 1.6 s before). KLU at reltol 1e-7 gives the same currents to the six digits
printed. Two figures move. At tt the pull-down current goes from 1.20057e-2 to 1.20056e-2 A,
which the default solver at reltol 1e-7 also finds, so zpd moves from 49.9763 to 49.9767 Ω. In
ss sample 9 the default solver's pull-down point at code 16 left 1.1 µA in the resistors of an
off leg of slice_half, whose switch carried 22 pA. KLU's solution has 12 pA there, while the
default solver at reltol 1e-6 still gives the first, so zpd_untrimmed moves from 57.2809 to
57.2929 Ω (0.02 %). We take KLU's as the more accurate of the two.

A DC sweep of one source driving both slice inputs from the pull-up level to the pull-down level,
one sweep for each set of codes, took 1.0 s. It saves 0.2 s against the four KLU points, so the
bench keeps the points.

## Tried and dropped

- The residual at DC: tx_cal's operating point took 2.5 to 3.6 s for each of the three replica
  settings, against about 3 s for the three post-trim segments at the kept settings.
- Shorter post-trim segments: the half segment must restart the loops after the logic drops
  cal_en, and with 150 ns in place of 200 ns it ran one more 50 ns chunk. Low and high settle in
  60 ns but shortening them saves about 1 %, so the segments stay as they were.
- `option method=gear` at 2 ns: 4,763 time points against 3,920 with the trapezoidal rule.
- `abstol` raised to 1e-10: 3 to 7 % fewer iterations, and up to 0.81 mV at ff sample 6.
- Ending the trim earlier: it stops 10 ns after the code load, which costs about five points.
- Saving only the vectors the control block reads changed no time point or figure. Its saving is
  below the run-to-run spread, and the bench keeps it.

## Kept, and its measurements

The trim runs at a 2 ns largest step with reltol 1.5e-3, saves only the vectors it reads, and the
driver deck uses KLU. The nominal tt deck takes 3,505 time points and 11,072 iterations (5,128
and 15,509 before), of which the post-trim segments take 925.

Both runs at each corner (signoff sim, `--samples 10 -j 2`, 21 December 2026) found the same
decisions and codes as the current deck in every one of the 33 runs, and the same figures as
each other. The compares moved by up to 0.34 mV at tt, 0.15 mV at ss and 0.36 mV at ff from the
current deck. Against the current deck, zpu, code_pu, code_pd, the flags and cal_time did not
move. zpd moved by at most 0.0021 Ω and zpd_untrimmed by 0.012 Ω (both from KLU, above). The
residuals moved by at most 0.0016 LSB, and the judged nominal tt residuals went from −0.0512 and
−0.0345 to −0.0512 and −0.0346 LSB. zpd at ff sample 10 stays at 48.0050 Ω.

| Corner, 11 runs | CPU s before | After, first run | After, second run |
|---|---|---|---|
| tt | 533 | 335 | 357 |
| ss | 481 | 362 | 255 |
| ff | 452 | 333 | 252 |
| Three corners, 33 runs | 1,466 | 1,030 | 864 |

Each figure is GNU time over `signoff sim` for all 11 runs of a corner. The reference runs at
ss and ff used `-j 1`, and the load average during the runs was 5 to 10. A run took 30 to 53 s
before and 19 to 39 s after, ngspice taking all but about half a second of it. CI's 31 runs
come to about 970 and 810 s at these rates, against about 1,380 s for the current deck.
