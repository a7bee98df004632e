# mux4: one merge for both outputs

## Design

The cell now has one set of window gates and one merge for both outputs, and parts into y and yb
only after the NOR. Each ckq pin drives two window gates where it drove four, so the gates could
be made twice as large on the same pin. The mismatch of the windows and the merge also moves y
and yb together, so it no longer shows in the skew. It still shows in the duty error, which was
the row that missed.

| Stage | Devices | Drives |
|---|---|---|
| window k, NAND3 of ckq_k, ckq_(k+3) and d_k | two NMOS stacks of 3 × 2 µm, PMOS 8 × 0.4 µm closing, 2 × 0.4 µm holding on each of ckq_k and d_k | its pair gate |
| pair j, NAND2 of windows j and j + 2 | two NMOS stacks of 2 × 3.2 µm with the inputs swapped, PMOS 6 × 1.0 µm for each input | the NOR |
| NOR of the pairs | NMOS 2 × 3.6 µm for each input, 6 PMOS stacks of 2 × 1.33 µm each way | t and u |
| split to y | pass gate, NMOS 6 × 0.33 µm and PMOS 6 × 0.59 µm, to t | output inverter |
| split to yb | NAND2 of the NOR output and park, NMOS 8 stacks of 2 × 0.92 µm, PMOS 8 × 0.47 µm, to u | output inverter |
| outputs | NMOS 4 × 1.75 µm, PMOS 12 × 0.74 µm | 25 predrv inputs and 50 fF of wire |

y takes the NOR output through the pass gate and an inverter, yb through the NAND and an
inverter, so both are two stages from the NOR. A pass gate stands in for the extra inversion
because no static gate keeps the polarity in one stage. Its size sets t against u, and the
output PMOS sets the rise of both outputs against their fall, so these two were sized last to
balance the cell at ss.

Park now acts in the split stage alone. It turns the pass gate off and pulls t high through a
PMOS of 1 µm, and the NAND holds u high, so y = yb = 0 as before. Each end of the cell has its own
park inverter. The pair gates lost their park switch, a 6 µm PMOS that was in series with every
pair PMOS on the opening edge, and their park pull-downs.

The windows are paired two UI apart (0 with 2, 1 with 3). Every handover from one window to the
next then passes through the NOR, and every window edge meets the same stages. Each window has
two data-holding PMOS fingers, because a window that opens on a 0 shares its charge with its
discharged NMOS stack (see the failures below).

Every PMOS that switches on an edge is a one-finger instance, as in the previous cell, since the
kit draws length mismatch once per instance (`mux4-mismatch.md`). The cell has 206 devices, 58
more than before.

Each ckq pin drives 8.0 µm of NMOS gate as before and 4.0 µm of PMOS gate where it drove 6.0 µm.
The opening-clock PMOS only hold the window high while the closing clock is high and the opening
one low, so two fingers of 0.4 µm do. Each d pin drives 4.8 µm of gate against 4.9 µm. Pin load
as charge drawn per edge over vdd, at tt in copies of the signoff decks of the mux4 bench (mean
over 13 clock periods, `ngspice -b`, 21 December 2026):

| Pin | Before, schematic | After, schematic | Before, extracted | After, extracted |
|---|---|---|---|---|
| ckq_0 (fF) | 18.57 | 15.10 | 24.76 | 23.83 |
| ckq_1 (fF) | 18.53 | 15.07 | 29.46 | 28.70 |
| ckq_2 (fF) | 18.51 | 14.66 | 31.92 | 27.55 |
| ckq_3 (fF) | 18.58 | 15.75 | 31.07 | 29.54 |

No pin grows. The extracted figures include the wiring and its coupling to the other clocks,
which now takes most of what each pin carries beyond its gates.

## Layout

`layout/mux4.tcl` draws the new cell from the same procedures for devices, poly bridges and
rows. The NOR sits on the axis. Each side has a group of its two windows around their pair gate,
the right group the mirror image of the left, and at its end the split stage and output inverter
of y (left) or yb (right). The cell is 95.9 µm by 17.6 µm (1687 µm², against 1364).

A window is one NMOS diffusion of six gates (data, closing and opening clock, then the same in
reverse around the shared output) under twelve PMOS fingers. The PMOS take their gates on poly
from the NMOS in the same order, and the window is its own mirror image. The pair rows run
between the rows of their two windows and leave past the inner window on a row one further out,
as before. At the NOR the two pair rows lie either side of the NOR output with empty rows
outside them. The NOR output reaches the split stages at the two ends on the top row of the
centre channel, beside no other net, so both outputs see the same coupling from the windows it
crosses.

Extracted wiring capacitance, from the netlist of the tt run below:

| Net | Extracted (fF) |
|---|---|
| win_0, win_1 (outer windows) | 9.99 |
| win_2, win_3 (inner windows) | 10.25, 10.29 |
| pair_0, pair_1 | 17.67, 17.85 |
| nor | 34.1 |
| t, u | 12.7, 9.8 |
| y, yb | 4.0 |
| ckq_0 to ckq_3 | 16.7, 17.2, 16.4, 14.5 |
| d_0 to d_3 | 3.6, 3.6, 3.2, 3.2 |

`signoff run signoff/mux4.toml -j 2` (21 December 2026) ended SIGNOFF PASS: DRC with no
violation, LVS on 206 devices and 13 ports, extraction, the lock, mux4_skew_extracted at 1.338,
0.97 and 1.973 ps at tt, ss and ff, and the layout fault. The fault
(`tests/faults/mux4_nor_via.patch`) now leaves out the NOR output's via up to the top row that
carries it to the split stages, and LVS catches it. Two such runs took 145 and 164 CPU s.

## Results

The mux4 bench's pre-drivers now have the new port list (am on the mux output, ap, ar, sel_post
and sel_pre low). Its clocks come from ideal sources behind 100 Ω, not from clock buffers.
"Before" is the previous cell, run once with the old pre-drivers at the start of the work and
once with the new ones. "After" is the new cell with the new pre-drivers. Every figure is on the
extracted mux4 (`signoff sim signoff/inseries.toml mux4 --corner C --samples 5 -j 1`, 21
December 2026), and both runs of the new cell printed the same values.

| Figure | tt before | tt, new predrv | tt after | ss before | ss, new predrv | ss after | ff before | ff, new predrv | ff after | Limit |
|---|---|---|---|---|---|---|---|---|---|---|
| mux4_skew, nominal (ps) | 5.68 | 5.69 | 1.338 | 6.41 | 6.41 | 0.97 | 4.384 | 4.377 | 1.973 | |
| mux4_skew, samples (ps) | 3.32 to 7.16 | 3.09 to 7.42 | 1.62 to 3.51 | 6.49 to 8.23 | 6.23 to 8.54 | 1.90 to 4.17 | 2.43 to 5.78 | 2.82 to 5.73 | 1.33 to 3.39 | 10 |
| mux4_duty, nominal (ps) | 4.735 | 4.825 | 3.498 | 10.674 | 10.591 | 4.42 | 5.197 | 5.208 | 4.843 | |
| mux4_duty, samples (ps) | 4.96 to 8.19 | 4.96 to 8.29 | 4.60 to 6.14 | 9.00 to 13.63 | 8.94 to 13.26 | 5.72 to 7.84 | 3.87 to 6.67 | 4.15 to 6.42 | 4.23 to 6.34 | 10 |
| mux4_bits, every run | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ckq to y/yb, mean (ps) | 253.9 | 253.9 | 267.2 | 351.5 | 351.6 | 370.6 | 185.6 | 185.6 | 195.5 | |
| spread over edges (ps) | 6.0 | 6.1 | 4.2 | 12.7 | 12.6 | 4.9 | 5.3 | 5.4 | 5.1 | |
| edge 20-80 % (ps) | 73.7 | 73.8 | 81.0 | 99.8 | 100.0 | 110.6 | 53.0 | 53.1 | 59.1 | |
| park high to y low (ps) | 232.5 | 232.5 | 287.0 | 332.8 | 332.8 | 398.6 | 161.6 | 161.7 | 207.4 | |
| y, yb while parked (mV) | 0.27 | 0.27 | 2.13 | 0.27 | 0.27 | 1.92 | 0.28 | 0.28 | 2.48 | |
| supply power, one cell (mW) | 0.583 | 0.583 | 0.640 | 0.514 | 0.514 | 0.564 | 0.661 | 0.661 | 0.726 | |

mux4_duty is met at every corner and sample, worst 7.84 ps at ss sample 5. mux4_skew and
mux4_bits stay met. The pre-drivers' new ports moved no skew or duty figure of the previous cell
by more than 0.55 ps (tt sample 2's skew). The cell is one stage longer from the NOR on, so the
delay grows by 19 ps at ss and the power by 10 %. Park now acts two stages from the output, but
its pull-up charges t more slowly than the old park switch cut the merge, so y falls 66 ps later
at ss. The parked level is a coupling glitch from the NOR through the pass gate that is turned
off, 2.52 mV at most (ff sample 5).

At ss with 15 samples (seeds 1 to 15, `--samples 15 -j 2`) the duty error ran from 5.08 to 10.58
ps, one sample over (sample 6), with a mean of 7.1 ps. The five samples of the row lie within
that spread, so its margin at ss is about one sample in fifteen.

Every stage adds about as much to that spread. We switched the mismatch on for one group of
devices at a time (`mm_ok=0` on the rest) in copies of the ss sample decks, on an earlier drawing
whose split and output stages had half as many fingers, and took the spread over the 32 edges of
each edge's shift from its nominal time on the worse output:

| Group | Spread over 5 samples (ps) |
|---|---|
| window NMOS | 0.56 to 3.52 |
| window PMOS | 1.34 to 2.10 |
| pair NMOS | 0.75 to 1.66 |
| pair PMOS | 1.01 to 3.15 |
| NOR NMOS | 1.04 to 1.49 |
| NOR PMOS | 0.82 to 1.26 |
| split stages | 1.01 to 2.34 |
| output inverters | 0.65 to 1.89 |
| all devices | 3.85 to 7.74 |

No group dominates, so a wider margin needs more area in several stages, and the windows, pairs
and NOR lie inside the clock rows' span, whose wiring the ckq pins carry.

The cell was balanced on its extracted wiring, 10 to 34 fF on the window, pair and NOR nets, so
the schematic, which has no wire loads now that the cell is drawn, is off balance. It is not
what the rows judge. `signoff sim signoff/inseries.toml mux4 --corner C --samples 5 --schematic
-j 1` (21 December 2026):

| Figure (ps) | tt | ss | ff | Limit |
|---|---|---|---|---|
| mux4_skew, nominal | 2.86 | 5.08 | 1.83 | |
| mux4_skew, samples | 2.04 to 4.23 | 4.06 to 6.95 | 0.49 to 2.54 | 10 |
| mux4_duty, nominal | 5.57 | 8.40 | 1.33 | |
| mux4_duty, samples | 6.69 to 12.08 | 10.37 to 18.26 | 1.63 to 3.98 | 10 |

Not run: the crossed corners (`benches/crossed/crossed.toml`), whose mux4 row stands apart.

## CPU

CPU seconds from `/usr/bin/time` around `signoff sim signoff/inseries.toml mux4 --corner C
--samples 5 -j 1` (six runs a corner), on the shared machine the same afternoon. The two
"before" columns are the previous cell with the old and the new pre-drivers.

| Corner | Before | Before, new predrv | After, first | After, second |
|---|---|---|---|---|
| tt | 205.9 | 236.5 | 191.1 | 203.8 |
| ss | 189.6 | 214.5 | 174.3 | 179.4 |
| ff | 192.8 | 235.9 | 218.9 | 225.5 |
| all 18 runs | 588.3 | 686.9 | 584.3 | 608.7 |

The bench is unchanged but for the pre-drivers, so the new cell's 58 more devices cost little
against the load's transistors and the machine's spread. Both measurements of the new cell are
within the 650 s budget.

## Design failures met on the way

**Windows paired 0 with 1.** With the pairs as before (windows 0 and 1, 2 and 3), the closing of
a window was 12 to 25 ps late at ss whenever the next window, in the same pair, opened on a 0.
That window's opening clock connects its output to the two discharged nodes of its stack, the
window dips, and the pair gate's pull-down, which needs both windows high, slows. Fix: the
windows are paired two UI apart, so the window that opens always feeds the other pair, and each
window has two data-holding PMOS fingers in place of one to restore it. In the schematic at ss
the closing edges then spread by 2.4 ps over the windows and histories.

**Split nodes across the groups.** The first drawing had the split stages beside the NOR and the
output inverters at the ends, so t ran over the left group and u over the right one. The
extracted cell gave 8.58 ps of skew and 16.05 ps of duty error at ss, and y against yb moved by
7 ps with the pair that switched, because each pair's windows coupled into only one of t and u.
Fix: the split stages moved to the ends beside their output inverters, and the NOR output
crosses both groups alike.

**Clock wiring of a wider cell.** With the pair PMOS at 8 × 0.75 µm for each input and eight NOR
stacks each way in four diffusions, the clock rows were 66 µm long, and ckq_1 drew 30.3 fF
extracted against 29.5 fF before. Fix: 6 × 1.0 µm pair PMOS and six NOR stacks in one diffusion
each side, which took 11 µm off the clock rows.

**Slow park.** With a 0.3 µm pull-up on t, y fell 1.0 ns after park at ss. Fix: 1 µm on t and on
u.

## Tried and dropped

- Shared clock-only windows with the data moved into a pair gate for each output. It keeps the
  window gates in the skew, because y and yb change through different windows at an edge. It was
  sketched on the schematic and not sized.
- A NOR 0.7 times the size, to load the pairs less: on the schematic at ss the spread of the
  rising edges over their histories grew from 6.1 to 7.2 ps.
- Outputs 1.3 times stronger: the edges after a one-bit run stayed about 2.5 ps early, so the
  history effect is not the output stage's.
- 0.3 and 0.6 fF more on the outer windows, whose wiring is 0.3 fF lighter: the duty error at ss
  moved from 4.34 to 4.27 and 4.20 ps in copies of the extracted netlist, and it was not drawn.

## How the sizes were found

The sizes came from the mux4 bench's signoff decks run with `ngspice -b` on scratch netlists of
the cell, first the schematic with estimated wire loads and then the extracted netlist with
widths scaled in place, each step a Newton step on the skew and duty error at ss.

## Crossed corners

`signoff sim benches/crossed/crossed.toml mux4 --corner ss_cold,ff_hot_low --samples 5` on the
extracted new cell (21 December 2026) gave skew of 3.97 to 7.10 ps at ss_cold and 2.43 to 5.18 ps
at ff_hot_low, now under 10 ps, but duty error of 11.33 to 14.84 and 11.61 to 14.24 ps (nominal
10.95 and 11.85 ps). Both crossings have 1.14 V with the other corner's temperature, and the
cell's balance at those points was not studied. The miss stays in `signoff/pending` as
crossed-mux4.
