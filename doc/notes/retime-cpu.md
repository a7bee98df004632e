# retime: CPU time of the bench

`benches/retime.sp` runs the retimer's whole clock path in one transient. Five ckbuf cells and
ckdiv make the ckq phases and ck312 from the bench clocks, eight kit flops launch PRBS7 bytes on
d8 at the rise of ck312, and both mux4 cells load the outputs with 90 fF on each of y and yb.
The check then follows 16 ckq periods. In each window it compares dm_k and dp_k with the bits
that d8 carried (127 bits in all) and measures how long each output holds within 10 % of a
rail before the window opens and after it closes. The deck has about 1,400 PSP MOSFETs.

In the CI run of 6a28e40 its three runs took 2,104 s, 724 s the longest. Run here through
`signoff sim`, the same deck took 508 CPU s at tt, 491 s at ss and 478 s at ff.

## Where the time went

Nearly all of it went into evaluating the transistors. At ss the 39 ns transient took 26,556
Newton iterations over 8,462 time points, and the matrix load took 274 s of the transient's
304 s (ngspice with `rusage all` on the deck that signoff wrote, old bench with `save` added,
21 December 2026). The factoring and solving took a few seconds. The 5 ps largest step set the
number of points, because 39 ns at 5 ps is already 7,800 points. So a run costs about as much
as its simulated time divided by the step, and the solver hardly counts.

## Why the check held the step at 5 ps

The check had two faults that tied it to its step.

- Each period's search for its ckq_0 rise started 5 ps before the rise (`td = tzero`). ngspice
  misses a crossing that falls in the step where td lies and takes the next one, 1.6 ns
  later, and when the crossing is found it can be misplaced by about 1 ps. On a 20 ps waveform
  at tt the old check lost whole periods this way (70 bit errors, all of them missed
  measures). On the 10 ps waveform of the current deck at tt the points happened to fall well in
  every period and the old check counted no error. The 10 ps run of `bench-cpu.md` that counted
  56 was not repeated.
- The setup and hold searches bisected on the max and min of the output over a span, and
  those measures use only the stored points. A margin therefore ended at the last point
  outside the band, not at the crossing, and came out up to one step too large.

The check now does the following:

| Item | Old bench | New bench |
|---|---|---|
| period search | from 5 ps before the expected ckq_0 rise | from half a UI before it |
| nibble select | ck312 at the rise of ckq_0 | ck312 600 ps earlier, in the middle of window 2 |
| setup | bisection on max and min, 12 steps | last crossing of the 10 % or 90 % level before the window centre |
| hold | bisection on max and min, 12 steps | first crossing of that level after the window centre |
| ck312 lag, power | from the sixth ckq_0 rise | two periods into the windows, over the same bytes |

The crossings are linear interpolations between points, so they do not step with the grid.
The margins still reach at most 950 ps from the window, and an output between the two levels at
the window centre still gets −250 ps on both sides. A `when` measure that finds no crossing
fails, and signoff voids a run when a failed measure is used. So the max and min over the same
span are measured first, and a crossing is looked for only where they leave the band. The slot
checks and the missed-measure count are as before, and a window whose hold search would run
past the end of the transient is counted as missed.

The same saved waveforms, run through both checks (ngspice on the deck that signoff wrote,
schematic retimer with the extracted mux4 as load, 21 December 2026), show how far the old
search sat from the crossings:

| Figure (ps) | tt 2.5 ps, old | tt 2.5 ps, new | tt 5 ps, old | tt 5 ps, new | ss 5 ps, old | ss 5 ps, new | ff 5 ps, old | ff 5 ps, new |
|---|---|---|---|---|---|---|---|---|
| retime_setup_margin_ps | 412.40 | 410.06 | 413.57 | 409.99 | 250.39 | 249.79 | 519.92 | 518.75 |
| retime_hold_margin_ps | 567.09 | 565.32 | 568.26 | 565.29 | 640.62 | 639.94 | 522.85 | 518.81 |
| retime_change_start_ps | 167.16 | 165.63 | 168.32 | 165.60 | 241.72 | 241.03 | 122.52 | 119.00 |
| retime_change_end_ps | 385.28 | 387.29 | 384.12 | 387.37 | 545.89 | 546.49 | 278.42 | 279.59 |
| retime_ck312_lag_ps | 126.12 | 126.12 | 126.43 | 126.15 | 172.47 | 172.36 | 91.42 | 91.18 |

The old figures walk toward the new ones as the step shrinks, and the new ones agree within
0.1 ps between 2.5 and 5 ps. So the old 5 ps figures were the less accurate ones, by up to 4 ps
(the hold at ff). With a nibble read 1.4 ns later than it should be (ck312 after its edge), the
new check counted 65 errors on the 20 ps tt waveform, so it still sees the nibble order.

## Step study

At tt, on waveforms of the old stimulus (39 ns), all with the new check except the first two
rows. CPU is from `/usr/bin/time` around ngspice on the deck that signoff wrote, or around
`signoff sim` for the first row, 21 December 2026.

| Step | Points | CPU s | Setup | Hold | Change start | Change end | ck312 lag | Clock buffers (mW) | Retime and ckdiv (mW) | Errors |
|---|---|---|---|---|---|---|---|---|---|---|
| 5 ps, old check | 8,462 | 508 | 413.57 | 568.26 | 168.32 | 384.12 | 126.43 | 0.6883 | 0.4106 | 0 |
| 20 ps, old check | 2,678 | 154 | 424.41 | 592.29 | 193.19 | 373.28 | −1474 | 0.6868 | 0.4115 | 70 |
| 2.5 ps | 16,262 | 501 | 410.06 | 565.32 | 165.63 | 387.29 | 126.12 | 0.6885 | 0.4105 | 0 |
| 5 ps | 8,462 | 377 | 409.99 | 565.29 | 165.60 | 387.37 | 126.15 | 0.6883 | 0.4106 | 0 |
| 10 ps | 4,562 | 254 | 409.78 | 565.38 | 165.72 | 387.55 | 126.21 | 0.6876 | 0.4108 | 0 |
| 20 ps | 2,678 | 154 | 409.22 | 565.78 | 165.80 | 388.23 | 126.50 | 0.6868 | 0.4115 | 0 |

The shortened run of the next section (33.6 ns) was then tried at each corner, with a few
options at tt and ff. The CPU seconds swung by a factor of two with the load of the machine (the
same 20 ps tt run took 66 s in one run and 157 s through `signoff sim` ten minutes earlier), so
the Newton iterations are the fairer measure of cost. The 5 ps rows are the long run with the
new check, which the 2.5 ps run confirms to 0.1 ps.

| Corner, version | Points | Iterations | CPU s | Setup | Hold | Change start | Change end | ck312 lag |
|---|---|---|---|---|---|---|---|---|
| tt, 5 ps | 8,462 | | 377 | 409.99 | 565.29 | 165.60 | 387.37 | 126.15 |
| tt, 15 ps (kept) | 2,757 | 11,014 | 155 | 409.73 | 565.24 | 165.58 | 387.76 | 126.45 |
| tt, 20 ps | 2,306 | 9,602 | 66 | 409.22 | 565.78 | 165.80 | 388.23 | 126.52 |
| tt, 30 ps | 1,799 | 8,254 | 107 | 408.52 | 565.59 | 165.87 | 388.49 | 127.17 |
| tt, 20 ps, `option reltol=2e-3` | 2,168 | 8,956 | 69 | 409.22 | 564.76 | 165.09 | 388.23 | 126.15 |
| tt, 20 ps, `option method=gear` | 2,448 | 11,594 | 87 | 407.05 | 565.67 | 166.74 | 389.38 | 128.86 |
| ss, 5 ps | 8,462 | 26,556 | 313 | 249.79 | 639.94 | 241.03 | 546.49 | 172.36 |
| ss, 15 ps (kept) | 2,757 | 10,621 | 129 | 249.46 | 640.01 | 241.11 | 546.74 | 172.59 |
| ss, 20 ps | | | 106, 130 | 248.74 | 640.10 | 241.19 | 547.56 | 172.61 |
| ff, 5 ps | 8,462 | 28,805 | 333 | 518.75 | 518.81 | 119.00 | 279.59 | 91.18 |
| ff, 15 ps (kept) | 2,839 | 11,692 | 159 | 517.77 | 519.14 | 119.40 | 280.47 | 91.65 |
| ff, 20 ps | 2,356 | 10,707 | 155 | 516.91 | 518.89 | 119.67 | 281.40 | 91.57 |
| ff, 20 ps, `option trtol=1` | 3,785 | 18,881 | 243 | 516.21 | 518.49 | 118.93 | 282.00 | 91.37 |

The ss 20 ps figures and CPU are from two `signoff sim` runs, which print no iteration count.
At 20 ps the setup came out 0.8 to 1.8 ps low and the change end as much high, which at ff and
ss is further from the 5 ps figures than the old bench's own error. At 15 ps every figure lies
within 1 ps of the 5 ps one, and within 0.4 ps at tt and ss, for 9 to 15 % more iterations than
20 ps. So the bench uses 15 ps. At 30 ps the setup lost 1.5 ps and the lag gained 1 ps already
at tt. `reltol=2e-3` saved 7 % of the iterations and moved the hold by 1 ps, gear took more
iterations and lost 2.9 ps of setup, and a tighter truncation tolerance at 20 ps took 76 % more
iterations without bringing the setup closer. None of these was kept.

KLU (`option klu`) took the same 2,678 points and gave the same figures to every printed digit
on the 39 ns run at 20 ps, in 160 s against 154 s with the default solver a few minutes before.
Its matrix load took 146 s of the 151 s transient, and the factoring and solving 6 s, so there
is nothing for a faster solver to win here, and the bench keeps the default.

## Stimulus

The old bench judged its windows from the sixth rise of ckq_0, though the first byte reaches
the windows at the fourth, and its divider left reset at 2 ns, just after the second rise of
ckq_a. Now the divider leaves reset at 1 ns, halfway between the first two rises of ckq_a, so
ck312 starts one ckq period earlier and the first byte is launched at 2.03 ns. The PRBS7 words
on the launch flops' inputs moved 1.6 ns earlier with it, and the windows start at the third rise
of ckq_0 (6.73 ns at tt). The 16 periods then cover bytes 0 to 7 of the stream instead of 1 to
8, and the ck312 lag and the power are taken two periods in, over the same bytes as before.
The last hold search, with its 100 ps of look-ahead, ends at 33.38 ns at tt, so the run stops
at 33.6 ns instead of 39 ns. At the same 20 ps step the shortened run gave the long run's
margins to the printed digit, the lag within 0.02 ps and both powers within 0.01 %.

Only the 24 vectors that the check reads are saved. The effect of that on CPU was not measured
on its own.

Releasing the divider before the first rise of ckq_a would save one more period, but it would
put the release within 300 ps of a clock edge, so it was not tried.

## Kept

The bench runs 33.6 ns at a 15 ps largest step with the new check. Two runs at each corner
(`/usr/bin/time signoff sim signoff/inseries.toml retime --corner C -j 1`, 21 December 2026,
schematic retimer with the extracted mux4 as load), each pair with the same figures to every
printed digit:

| Corner | CPU s before | CPU s, first run | CPU s, second run |
|---|---|---|---|
| tt | 508 | 170 | 163 |
| ss | 491 | 161 | 128 |
| ff | 478 | 170 | 136 |
| all three | 1,477 | 500 | 426 |

The first three ran while the load average of the machine was about 8 to 12, the second
three at about 5 to 8. With a 20 ps step the same deck took 142 and 135 s at tt, 130 and
106 s at ss and 144 and 126 s at ff (416 and 367 s for the three), on a machine loaded about
like the second set.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| retime_setup_margin_ps (retime_setup, at least 150) | 413.57 | 409.73 | 250.39 | 249.46 | 519.92 | 517.77 |
| retime_hold_margin_ps (retime_hold, at least 150) | 568.26 | 565.24 | 640.62 | 640.01 | 522.85 | 519.14 |
| retime_change_start_ps | 168.32 | 165.58 | 241.72 | 241.11 | 122.52 | 119.40 |
| retime_change_end_ps | 384.12 | 387.76 | 545.89 | 546.74 | 278.42 | 280.47 |
| retime_ck312_lag_ps | 126.43 | 126.45 | 172.47 | 172.59 | 91.42 | 91.65 |
| retime_bits_checked | 127 | 127 | 127 | 127 | 127 | 127 |
| retime_bit_errors (retime_bits, 0) | 0 | 0 | 0 | 0 | 0 | 0 |
| retime_missed_measures | 0 | 0 | 0 | 0 | 0 | 0 |
| clock_buffers_power_mw | 0.68826 | 0.68645 | 0.61418 | 0.61353 | 0.76897 | 0.76592 |
| retime_ckdiv_power_mw | 0.41057 | 0.41118 | 0.36281 | 0.36309 | 0.46674 | 0.46770 |

Every row holds at every corner. The margins moved by more than the 0.5 ps that earlier step
studies accepted, and the tables above separate the two causes. Most of the move is the old
search's own error, up to 4 ps at 5 ps. Against the new check at 5 ps the 15 ps step moves no
figure by more than 1 ps (the setup at ff, 517.77 against 518.75 ps), and none by more than
0.4 ps at tt and ss. The largest move against the old figures is 3.84 ps of setup at tt, and no
margin moved by a fiftieth of its distance to the limit. The powers moved by 0.4 % at most.

## Missing clock pulse

A copy of the final tt deck that `signoff sim` wrote had `vck1` replaced by a PWL with the same
edges but without the pulse that rises at 18.2 ns, so ckq_1 misses one rise in the middle of the
checked windows (the same byte as in `retime-missing-edge.md`). It was run with `ngspice -b
run.sp` and is not kept:

| Printed | final deck | without the pulse |
|---|---|---|
| retime_setup_margin_ps | 409.73 | 409.73 |
| retime_hold_margin_ps | 565.24 | 565.24 |
| retime_bits_checked | 127 | 121 |
| retime_bit_errors | 0 | 6 |
| retime_missed_measures | 0 | 3 |

The copy also wrote its waveform, and the check run on it with a line printed for each missed
window and each wrong bit showed where they were, as with the old bench. The three windows that
use the missing rise (window 3 of the seventh checked period, windows 0 and 1 of the eighth) are
counted as missed and left unjudged. The other three errors are stale bits in the next windows
(dp_3 of the eighth period, dm_0 and dp_1 of the ninth), because the nibble rank did not load
on that edge. No measure failed, so the slot checks caught the missing rise. The copy took
169 CPU s.

The three-stream retimer's bench runs at a 20 ps step with smooth sources; its CPU and the
step study are in `retime-precursor.md`. The figures above are those of the two-stream bench.
