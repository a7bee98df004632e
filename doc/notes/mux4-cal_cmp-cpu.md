# mux4 and cal_cmp: CPU time of the two block benches

The mux4 bench runs 18 times in CI (the nominal run and five mismatch samples at tt, ss and ff)
and cal_cmp 13 times (the nominal run at each corner and ten samples at tt for cmp_offset). In
the CI run of commit 6a28e40 they took 1,460 and 1,304 s against budgets of 650 and 500 s.
Every figure below is from a run on 21 December 2026 on this 8-core machine, shared with other
simulations, so CPU seconds of the same run vary by 15 % or more. The old decks were run again
with `ngspice -b` in the same hours as the new ones, for a comparison at a like load. mux4
figures are from the extracted mux4 with its pre-driver, slice and pad loads as schematics,
cal_cmp figures from the schematic.

## mux4

The bench sends 68 bits through the quarter-rate mux (four ones, then 64 bits that hold every
4-bit sequence once in each window phase), parks the cell as window 2 opens and keeps the
clocks and data running for 2.4 ns more. The transient is 33.8 ns long.

### Where the time went

At the old 5 ps step, the nominal ss run took 7,544 time points and 23,135 Newton iterations.
Device evaluation took 31.5 of its 37.0 s of transient (`rusage all`, ngspice on the signoff
deck). The step was held at 5 ps everywhere, with about 780 more points after the breakpoints
of the clock and data edges. A scratch copy without the slices and pads, or without any load,
took as long per iteration within the machine's spread, so the 152 PSP devices of the extracted
mux set the cost.

The pattern has no spare bits. Its 32 edges are the four windows times two directions times the
four histories of the two bits ahead of the previous one. The first clock period is not spare
either. Window 0 first opens at 1.8 ns, because it needs ckq_3 high and ckq_3 first rises at
1.4 ns. A scratch copy with that period cut left bit 0 low and counted a bit error at every
corner.

### Step study

ngspice on the nominal signoff decks, `option klu`, only the vectors read saved, largest step
as given. "Peak" is the parked level from the parabola fit described below.

| Corner, step (ps) | Iterations | Skew (ps) | Duty error (ps) | Delay (ps) | Delay max (ps) | Edge (ps) | Park delay (ps) | Parked, largest sample (mV) | Parked, peak (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | 95,714 | 5.64 | 4.71 | 253.85 | 256.59 | 73.39 | 232.40 | 0.2676 | 0.2677 |
| tt, 5 | 23,384 | 5.66 | 4.71 | 253.87 | 256.60 | 73.47 | 232.43 | 0.2687 | 0.2687 |
| tt, 8 | 16,721 | 5.68 | 4.74 | 253.89 | 256.61 | 73.68 | 232.51 | 0.2686 | 0.2693 |
| tt, 10 | 14,351 | 5.74 | 4.78 | 253.89 | 256.62 | 73.74 | 232.58 | 0.2651 | 0.2666 |
| tt, 12 | 12,671 | 5.76 | 4.77 | 253.85 | 256.62 | 73.97 | 232.75 | 0.2534 | |
| ss, 1 | 97,224 | 6.49 | 10.62 | 351.53 | 359.22 | 99.67 | 332.77 | 0.2711 | 0.2712 |
| ss, 5 | 23,135 | 6.47 | 10.61 | 351.52 | 359.20 | 99.71 | 332.78 | 0.2722 | 0.2727 |
| ss, 8 | 16,188 | 6.41 | 10.67 | 351.52 | 359.24 | 99.80 | 332.82 | 0.2728 | 0.2729 |
| ss, 10 | 13,895 | 6.39 | 10.68 | 351.51 | 359.23 | 99.89 | 332.84 | 0.2665 | 0.2757 |
| ss, 15 | 10,962 | 6.33 | 10.76 | 351.51 | 359.17 | 100.17 | 333.20 | 0.2696 | |
| ss, 20 | 9,665 | 6.61 | 11.02 | 351.41 | 359.27 | 100.30 | 333.77 | 0.2530 | |
| ff, 1 | 94,740 | 4.26 | 5.12 | 185.38 | 188.38 | 52.74 | 161.45 | 0.2774 | |
| ff, 5 | 23,764 | 4.30 | 5.15 | 185.47 | 188.49 | 52.89 | 161.54 | 0.2768 | 0.2775 |
| ff, 8 | 17,508 | 4.38 | 5.20 | 185.60 | 188.73 | 53.01 | 161.63 | 0.2683 | 0.2766 |
| ff, 10 | 15,091 | 4.38 | 5.10 | 185.77 | 188.90 | 53.19 | 161.85 | 0.2738 | 0.2761 |
| ff, 12 | 13,813 | 4.55 | 5.24 | 186.02 | 189.32 | 53.41 | 162.04 | 0.2748 | |

At 8 ps no timing figure moves by more than 0.25 ps from the 5 ps deck. At 10 ps the ff delays
move by up to 0.4 ps, at 12 ps by 0.8 ps, and at 20 ps the ss duty error moves by 0.4 ps and
the park delay by 1 ps. A 9 ps step (tt, ss and ff: 15,471, 15,025 and 16,353 iterations) moved
the ff delay by 0.25 ps and the duty error by 0.13 ps, for 7 % fewer iterations than 8 ps, and
was not kept. `trtol=1` at 20 ps cost as many iterations as 8 ps (16,309) and still moved the
duty error by 0.37 ps and the park delay by 1 ps. `reltol=1e-2` at 5 ps saved 6 % of the
iterations, too little for a tolerance ten times looser.

The parked level is the peak of a glitch about 25 ps wide after a ckq edge, on yb at
32.26 ns. Its largest sample moves with the time grid, by up to 3 % between 5 and 8 ps at ff
and by 1.7 % between 5 and 6 ps at tt (0.2687, 0.2642, 0.2661 and 0.2686 mV at 5, 6, 7 and
8 ps). The bench now takes each output's peak from a parabola through its largest sample and
the samples either side, which stays within 0.6 % of the 1 ps run at 8 ps.

A separate 5 ps transient for the park check, the last 5 ns of the stimulus from an operating
point of its own, gave a park delay 3.2 ps shorter at ss and a parked level 2.5 % lower,
because the parked cell still carries the state of the bits before it. It was dropped.

`option klu` and saving only the six vectors that the measurements read (y, yb, ckq_0, park,
vdd and the mux supply current) change no printed digit. Under KLU the operating point opens
with a singular-matrix warning at an rppd node of a slice and completes by gmin stepping, as
the IBIS decks' operating points do. Run side by side at 5 ps at ss, the plain deck took 39.9
and 44.3 s and the deck with both 32.9 and 37.2 s. With KLU alone it took 38.9 s and with the
saved vectors alone 35.4 s.

### Kept

Largest step 8 ps, `option klu`, the six saved vectors and the fitted parked level. Every
figure of every run, against the old deck (`signoff sim signoff/inseries.toml mux4 --corner C
-j 1 --samples 5`, extracted mux4; the two measurements of the new deck printed the same
values):

| Figure | tt, old | tt, new | ss, old | ss, new | ff, old | ff, new | Largest change, any run |
|---|---|---|---|---|---|---|---|
| skew, nominal (ps) | 5.66 | 5.68 | 6.47 | 6.41 | 4.303 | 4.384 | +0.12 ps (ff sample 4) |
| skew, samples (ps) | 3.307 to 7.11 | 3.32 to 7.16 | 6.48 to 8.20 | 6.49 to 8.23 | 2.47 to 5.74 | 2.43 to 5.78 | |
| duty error, nominal (ps) | 4.713 | 4.735 | 10.613 | 10.674 | 5.149 | 5.197 | +0.085 ps (tt sample 1) |
| duty error, samples (ps) | 4.937 to 8.165 | 4.957 to 8.188 | 8.98 to 13.581 | 9.003 to 13.629 | 3.935 to 6.598 | 3.874 to 6.670 | |
| mean delay, nominal (ps) | 253.87 | 253.89 | 351.52 | 351.52 | 185.47 | 185.60 | +0.15 ps (ff sample 1) |
| delay min, nominal (ps) | 250.63 | 250.62 | 346.55 | 346.52 | 183.25 | 183.41 | +0.16 ps (ff sample 3) |
| delay max, nominal (ps) | 256.60 | 256.61 | 359.20 | 359.24 | 188.49 | 188.73 | +0.25 ps (ff sample 3) |
| edge 20-80 %, nominal (ps) | 73.47 | 73.68 | 99.71 | 99.80 | 52.89 | 53.01 | +0.22 ps (tt sample 5) |
| park delay, nominal (ps) | 232.43 | 232.51 | 332.78 | 332.82 | 161.54 | 161.63 | +0.19 ps (ff sample 4) |
| parked level, nominal (mV) | 0.2687 | 0.2693 | 0.2722 | 0.2729 | 0.2768 | 0.2766 | 0.31 % (ff sample 3) |
| supply power, nominal (mW) | 0.5831 | 0.5833 | 0.5140 | 0.5141 | 0.6605 | 0.6608 | 0.05 % |
| bit errors, every run | 0 | 0 | 0 | 0 | 0 | 0 | |

mux4_skew and mux4_bits stay met at every corner and sample. mux4_duty stays met at tt and ff
and missed at ss, where its worst sample (sample 4) moves from 13.581 to 13.629 ps. The 1 ps run
of that sample gives 13.57 ps. `signoff sim signoff/mux4.toml mux4 --corner tt,ss,ff -j 1`
gives 5.68, 6.41 and 4.384 ps for mux4_skew_extracted (met) in 87.5 CPU s for the three runs.

CPU seconds, from `/usr/bin/time` around `signoff sim ... -j 1 --samples 5` for each corner
(six runs): the old deck once at the start of the day, its six decks again with `ngspice -b`,
and the new deck twice:

| Corner | Old, signoff sim | Old decks, ngspice | New, first | New, second |
|---|---|---|---|---|
| tt | 297.6 | 268.9 | 181.9 | 205.8 |
| ss | 318.6 | 213.5 | 136.6 | 140.3 |
| ff | 294.7 | 305.7 | 200.7 | 181.4 |
| all 18 runs | 910.9 | 788.1 | 519.2 | 527.5 |

A run of the new deck took 19.8 to 39.9 s. Against its old decks the new deck takes about 0.66
of the time, so the 1,460 s of the last CI run would come to about 970 s, over the 650 s
budget. The step that the parked level and the delays allow, the pattern and the cell's own
device count set what is left.

## cal_cmp

The bench finds the StrongARM's trip points, then times q and valid 1 mV either side of the
offset and checks that valid stays low with the input pair cut off. Each input sits on 13 pF
through 100 Ω, as in tx_cal.

### Where the time went

The trip points came from a ramp of 0.3 mV a clock over 2 µs at a 50 ps largest step, 43,558
of the run's 49,134 time points at tt. The decision run (110 ns) and the no-decision run
(145 ns) took the rest. The ramp's resolution was its step: the trip was read from the time q
switched, one clock period (0.3 mV) after the last compare that did not switch it, and that
time also carried the decision delay (2 to 3 ns, 0.06 to 0.09 mV of ramp) and the input lag
(1.3 ns, 0.04 mV).

### Bisection from each latch state

The offset is now found by bisection from each state of q, ten steps over ±15 mV, which leaves a
bracket of 29 µV. Each step is a transient of 27 ns with the clock's first rise at 1 ns: a
compare 30 mV to the far side sets q, the input then moves to the level under test, and the
compares at 11 and 21 ns are read. The second sees the level after 11 time constants and, like
a compare in the ramp, comes 6 ns after the reset of a compare within 1 mV of the same input. A
mismatch sample keeps its draw through every transient of the run.

The comparator leans against its last decision. Held at a level between the two trips, q
changes at every compare (sample 6 at tt, preset high, inp 2.15 mV below inn: q low after the
compare at 21 ns, high after 31 ns and low after 41 ns), so the bench counts a change at either
compare as crossing the trip. The trip from q high lies above the trip from q low in every
run, and the hysteresis figure, trip up minus trip down, is now negative (−0.29 to −0.67 mV).
The ramp printed ±0.14 mV for the tt samples (0.50 and −0.20 mV at ss and ff). It read each
trip up to one clock (0.3 mV) plus the decision delay and input lag past the true one, in
opposite directions up and down, and that is more than the true hysteresis. The bench also
prints the bracket (cmp_resolution_mv, 0.029 mV) and the count of search faults
(cmp_search_faults).

A ramp of 0.03 mV a clock across 1.2 mV around each trip, reading the input at the deciding
clock edge, checked the search (ngspice on the signoff decks of tt samples 1 and 6):

| Sample | Trip from q low, fine ramp (mV) | Bisection (mV) | Trip from q high, fine ramp (mV) | Bisection (mV) |
|---|---|---|---|---|
| 1 | 0.027 to 0.058 | 0.044 ± 0.015 | 0.440 to 0.469 | 0.454 ± 0.015 |
| 6 | −2.581 to −2.550 | −2.563 ± 0.015 | −2.199 to −2.169 | −2.124 ± 0.015 |

Sample 6 from q high differs by about 0.05 mV. In the fine ramp the compare before the trip is
a near tie, 0.03 mV from it, and in the bisection the one before the read compare is 0.3 to
1 mV away. The effect on that sample's offset is 0.025 mV. We did not look further.

A trip outside the span, a q that does not take the preset state, or a q read at neither level
leaves cmp_offset_mv unprinted. A scratch copy with a 0.02 mV span made `signoff sim --samples
2` report cmp_offset as not measured.

### Decision, valid and no decision in one transient

The three checks share one 91 ns transient: inputs 1 mV below the offset from 6 ns, above it
at 26 ns (the rise is timed at the compare at 31 ns), below at 36 ns (the fall, at 41 ns), above
again at 46 ns, then both inputs at vdd from 66 ns and two clocks with no decision. Each step
of 2 mV settles to 0.04 mV before its compare, as in the old runs. The compare at 61 ns repeats
the decision of the one at 51 ns, because a q that switched at the last compare before the cut
raised the idle level of valid at ff from 1.87 to 2.96 mV.

### Results

`signoff sim signoff/inseries.toml cal_cmp --corner tt -j 1 --samples 10`, and `--corner ss`
and `ff` with `--samples 0`, schematic, old deck against new (both measurements of the new
deck printed the same values):

| Run | Offset, old (mV) | Offset, new (mV) | Hysteresis, old (mV) | Hysteresis, new (mV) | Decision, old (ns) | Decision, new (ns) | Valid, old (ns) | Valid, new (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.0009 | 0 | −0.145 | −0.439 | 1.9764 | 1.9766 | 2.0770 | 2.0772 |
| tt sample 1 | 0.154 | 0.249 | 0.139 | −0.410 | 1.9712 | 1.9554 | 2.0886 | 2.0701 |
| tt sample 2 | −1.496 | −1.465 | −0.144 | −0.439 | 1.9830 | 1.9763 | 2.0866 | 2.0824 |
| tt sample 3 | −1.348 | −1.318 | 0.138 | −0.439 | 1.9845 | 1.9778 | 2.0953 | 2.0909 |
| tt sample 4 | −2.548 | −2.476 | 0.137 | −0.469 | 1.9740 | 1.9613 | 2.0856 | 2.0722 |
| tt sample 5 | 1.504 | 1.538 | −0.144 | −0.469 | 1.9748 | 1.9676 | 2.0746 | 2.0798 |
| tt sample 6 | −2.252 | −2.344 | 0.140 | −0.439 | 1.9584 | 1.9735 | 2.0931 | 2.0820 |
| tt sample 7 | −2.248 | −2.183 | 0.137 | −0.469 | 1.9508 | 1.9441 | 2.0635 | 2.0751 |
| tt sample 8 | 4.352 | 4.395 | 0.141 | −0.381 | 1.9858 | 1.9765 | 2.0938 | 2.0978 |
| tt sample 9 | 1.351 | 1.377 | 0.139 | −0.439 | 1.9905 | 1.9858 | 2.1031 | 2.1068 |
| tt sample 10 | −6.447 | −6.387 | 0.138 | −0.439 | 1.9989 | 1.9926 | 2.1071 | 2.0975 |
| ss | 0.0009 | 0.0146 | 0.495 | −0.293 | 2.8749 | 2.8721 | 3.0059 | 3.0029 |
| ff | 0.0005 | 0 | −0.202 | −0.674 | 1.3880 | 1.3880 | 1.4686 | 1.4686 |

Every offset moves by less than 0.1 mV, inside the old ramp's 0.3 mV step. cmp_offset (3 sigma
about the mean of the ten samples) goes from 7.890 to 7.929 mV, met against 10 mV, with the
sample sigma 2.929 and 2.930 mV. The decision and valid times move by 0.019 ns at most (0.9 %),
because the 1 mV is now counted from the bisection's offset. cmp_decision, cmp_valid and
cmp_valid_errors (0 in every run) stay met. The idle level of valid moves by 0.002 mV at most
(5.751, 2.864 and 1.875 mV nominal at tt, ss and ff).

CPU seconds, from `/usr/bin/time` around `signoff sim` for each corner, with the old decks again
under `ngspice -b`:

| Corner, runs | Old, signoff sim | Old decks, ngspice | New, first | New, second |
|---|---|---|---|---|
| tt, 11 | 829.5 | 635.8 | 203.4 | 233.5 |
| ss, 1 | 68.2 | 50.1 | 22.6 | 20.4 |
| ff, 1 | 71.8 | 79.6 | 25.5 | 18.4 |
| all 13 runs | 969.5 | 765.5 | 251.5 | 272.3 |

A run now takes about 14,100 time points and 14.5 to 23.9 s. Against its old decks the bench
takes about a third of the time, so the 1,304 s of the last CI run would come to about 430 to
460 s, within the 500 s budget.
