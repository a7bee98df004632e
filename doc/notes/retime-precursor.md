# retime: three nibble streams for the pre-cursor tap

## Design

The retimer now feeds three mux4 cells. In mux window k the pre mux sends x[n+1], the main mux
x[n] and the post mux x[n-1], where x[n] is the main bit. All three streams come from one chain
of flops, each rank clocked one phase after the one before it:

| Rank | Flops | Clock for window k | Data | Output |
|---|---|---|---|---|
| capture, sync, nibble | 16 | as before | d8 | |
| pre | 4 | rise of ckq_(k+2) | the nibble rank, as the old main rank | dr_k |
| main | 4 | rise of ckq_(k+2) | master of pre(k-1), inverted | dm_k |
| post | 4 | rise of ckq_(k+2) | master of main(k-1), true | dp_k |

The pre rank is the old main rank and the main rank is the old post rank, renamed. The pre
nibble is therefore taken where dm was taken before, and the main nibble is what dp was. The
lane's latency grows by one UI.

The post rank is new. Its flop for window k reads the master of main(k-1), which holds the bit
of window k-1 from the rise of ckq_(k+1) until its fall, 400 ps either side of the post flop's
edge. This is the same arrangement that lets the main rank read the pre rank. The main master
holds the true bit (the pre master holds it inverted), so the post flops are built like the pre
flops and drive dp_k from the slave node. Their devices are the sizes of the pre rank, with a
1u/2u output inverter for one mux4 data pin and 10 fF of wire.

| Port | Direction | Function |
|---|---|---|
| d8_0 .. d8_7 | in | byte from the ser16to8, launched on the rise of ck312 |
| ckq_0 .. ckq_3 | in | quarter-rate clocks |
| ck312 | in | 312.5 MHz clock from ckdiv |
| dr_0 .. dr_3 | out | pre-cursor bits, x[n+1] in window k |
| dm_0 .. dm_3 | out | main bits, x[n] in window k |
| dp_0 .. dp_3 | out | post-cursor bits, x[n-1] in window k |
| vdd, vss | supply | |

The ckq and ck312 pin stages are unchanged, so every pin still loads its buffer like one ckmon
pin. The second inverter of each ckq pin now clocks seven flops on ckq_1 and ckq_3 (nibble or
sync rank, and one flop of each output rank) and three on ckq_0 and ckq_2. We did not re-measure
the pin capacitance, because the pin inverter and its sizes are the same.

## Bench

`benches/retime.sp` runs the whole clock path as before, now with three mux4 cells on the same
four gated buffers. Each mux output carries 90 fF for its 25 pre-driver inputs and wire. Each
ckq net also carries the ckmon pin (6 fF) and 40 fF of wire, as in tx_lane, where the bench
had 20 fF and no ckmon pin before.

The check compares all twelve outputs with the PRBS7 words in every window of 16 ckq periods.
The pre stream must carry the d8 bit of its window, and the main and post streams the bits one
and two before it, from the nibble before where the word runs out. That gives 189 bits, since
the first two windows have no earlier bit for three of their outputs. The setup and hold
margins are taken over all twelve outputs and every window, and every measure still starts from
a failing value and counts as an error if it does not come back.

To see that the check tells the streams apart, its control section was run alone on the saved
ss waveform of the final deck with the outputs read in the wrong places (ngspice on the deck
that `signoff sim` wrote, schematic retimer with the extracted mux4, 21 December 2026). A stream
read from the wrong place is what the check would see from a retimer wired that way:

| Outputs read as pre, main, post | Bits checked | Bit errors | Missed measures |
|---|---|---|---|
| dr, dm, dp (as built) | 189 | 0 | 0 |
| dm, dm, dp (pre taken from the main stream) | 189 | 29 | 0 |
| dr, dr, dp (main taken from the pre stream) | 189 | 28 | 0 |
| dr, dm, dm (post taken from the main stream) | 189 | 28 | 0 |
| dp, dm, dr (pre and post swapped) | 189 | 59 | 0 |
| dr, dm and a vector that does not exist | 127 | 192 | 192 |
| as built, 17 periods in a run that holds 16 | 189 | 4 | 4 |

With the missing vector the margins also come out at −250 ps, so all three rows fail.

## Timing

Schematic retimer with the extracted mux4 as load, `signoff sim`, 21 December 2026. "Before" is
the committed two-stream bench, "after" the three-stream bench:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| retime_setup_margin_ps (retime_setup, at least 150) | 409.73 | 385.30 | 249.46 | 217.15 | 517.77 | 500.86 |
| retime_hold_margin_ps (retime_hold, at least 150) | 565.24 | 589.62 | 640.01 | 673.33 | 519.14 | 534.67 |
| retime_change_start_ps | 165.58 | 190.64 | 241.11 | 274.53 | 119.40 | 135.18 |
| retime_change_end_ps | 387.76 | 411.72 | 546.74 | 578.01 | 280.47 | 297.09 |
| retime_ck312_lag_ps | 126.45 | 106.95 | 172.59 | 146.40 | 91.65 | 78.78 |
| retime_bits_checked | 127 | 189 | 127 | 189 | 127 | 189 |
| retime_bit_errors (retime_bits, 0) | 0 | 0 | 0 | 0 | 0 | 0 |
| retime_missed_measures | 0 | 0 | 0 | 0 | 0 | 0 |
| clock_buffers_power_mw | 0.68645 | 0.89138 | 0.61353 | 0.79700 | 0.76592 | 0.99702 |
| retime_ckdiv_power_mw | 0.41118 | 0.47671 | 0.36309 | 0.42244 | 0.46770 | 0.54284 |

Every row holds at every corner. The outputs now change 16 to 33 ps later after the rise of
ckq_(k+2), so the setup margin falls by that much and the hold margin grows by it. Most of the
delay is in the clocks. Each ckq net now also carries a third mux4 clock pin, the ckmon pin and
20 fF more wire, all driven by the committed ckbuf, so the ckq edges are slower, and ckq_1 and
ckq_3 each clock one more flop. At ss the third mux and the new rank took 23 ps of setup
(226.03 ps with the old 20 fF of wire, 15 ps step, pulse sources), and the wire and ckmon pin
another 9 ps (217.38 ps in the same deck). The ck312 lag shrinks because ckq_0 arrives later
while ck312 comes from the always-on buffer, whose load did not change.

With the ckbuf drivers widened for three mux loads (circuits/ckbuf.sp of 21 December 2026 with
1u/2u output devices instead of the committed 0.56u/1.12u), the same bench gave setup margins
of 404.25, 243.79 and 514.17 ps and hold margins of 573.82, 650.83 and 524.22 ps at tt, ss and
ff, with no bit error (`signoff sim`, 21 December 2026).

A scratch check on saved ss waveforms measured, for each rank, how long the flops' data held a
rail before and after the 50 % point of their local clock (worst flop, ps, ngspice on the decks
that `signoff sim` wrote with every node saved, committed bench at 15 ps and final bench at
20 ps, 21 December 2026):

| Rank | before: setup, hold | after: setup, hold |
|---|---|---|
| capture | 1312, 1736 | 1321, 1737 |
| sync | 601, 565 | 601, 494 |
| nibble | 637, 829 | 650, 828 |
| pre (the old main rank) | 186, 279 | 194, 288 |
| main (the old post rank) | 186, 385 | 188, 368 |
| post | | 254, 369 |

The sync rank lost 71 ps of hold with the shorter ck312 lag and keeps nearly 500 ps.

## CPU

In the committed bench nearly all of the CPU went into evaluating the transistors, and the
run cost about its simulated time divided by its 15 ps step (`retime-cpu.md`). The third mux4
and the four new flops with their outputs raise the deck from 1,392 to 1,624 MOSFETs and add
the mux's 452 extracted capacitors. Each Newton iteration took 22 to 32 % longer, by CPU over
iterations in runs side by side.

The step was not the only thing that set the points. Every corner of a pulse or pwl source is
a breakpoint, where ngspice cuts the next step to a tenth of the last one and lets it grow back
by doubling. The four bench clocks and the eight word sources put about 190 such restarts into
the run, and the ss run spent 950 of its 2,757 points in steps shorter than 15 ps. The clocks
and words are now B sources with the same waveforms (a periodic trapezoid through `.func`, and
`pwl(time, ...)`), which set no breakpoints. At 15 ps that alone took the points from 2,757 to
2,259 and the iterations at tt from 11,151 to 9,576, with every figure within 1.3 ps (ngspice on
the signoff deck of an earlier version with 20 fF of ckq wire, tt, run side by side).

That was not enough to pay for the larger deck, so the step went up to 20 ps. Against a 5 ps
run with the old pulse and pwl sources, all on the final deck (ngspice on the deck that
`signoff sim` wrote, 21 December 2026):

| Corner, version | Points | Iterations | Setup | Hold | Change start | Change end | ck312 lag | Buffers (mW) | Retime (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 5 ps, pulse and pwl | 7,292 | 23,650 | 385.66 | 589.72 | 190.45 | 410.94 | 106.44 | 0.89143 | 0.47583 |
| tt, 15 ps, B sources | 2,259 | 9,592 | 384.02 | 589.30 | 190.36 | 411.74 | 106.85 | 0.89190 | 0.47640 |
| tt, 20 ps, B sources (kept) | 1,780 | 8,010 | 385.30 | 589.62 | 190.64 | 411.72 | 106.95 | 0.89138 | 0.47671 |
| ss, 5 ps, pulse and pwl | 7,292 | 22,909 | 217.68 | 673.45 | 274.58 | 577.39 | 145.78 | 0.79670 | 0.42194 |
| ss, 15 ps, pulse and pwl | 2,757 | 10,689 | 217.38 | 673.50 | 274.73 | 577.67 | 146.08 | 0.79616 | 0.42221 |
| ss, 15 ps, B sources | | | 217.34 | 673.02 | 274.50 | 578.35 | 146.05 | 0.79621 | 0.42216 |
| ss, 20 ps, B sources (kept) | 1,694 | 7,268 | 217.15 | 673.33 | 274.53 | 578.01 | 146.40 | 0.79700 | 0.42244 |
| ff, 5 ps, pulse and pwl | 7,292 | 24,648 | 502.78 | 535.66 | 135.94 | 294.94 | 77.58 | 0.99403 | 0.54089 |
| ff, 15 ps, B sources | | | 501.79 | 536.03 | 136.30 | 296.23 | 78.46 | 0.99663 | 0.54233 |
| ff, 20 ps, B sources (kept) | 1,917 | 8,932 | 500.86 | 534.67 | 135.18 | 297.09 | 78.78 | 0.99702 | 0.54284 |

Times are in ps. The 15 ps B-source rows at ss and ff are the `signoff sim` runs, which print
no iteration count. At 20 ps every figure lies within 0.8 ps of the 5 ps run at tt and ss, and
within 2.2 ps at ff, where the setup reads 1.9 ps low and the change end 2.2 ps late. Both
errors make the margins look smaller, and at ff they are under 1 % of the 350 ps to the limit.
The powers are within 0.4 %. The committed 15 ps deck with pulse sources came within 1 ps of its
5 ps run at every corner (`retime-cpu.md`), so the kept deck is slightly less exact at ff.

CPU seconds from `/usr/bin/time` around `signoff sim signoff/inseries.toml retime --corner C -j
1`, 21 December 2026. The second run of the committed bench at each corner ran beside the first
run of the new one, so those two saw the same load. Every run of the new bench gave the same
figures to every printed digit:

| Corner | before, first run | before, second run | after, first run | after, later runs | Iterations before, after |
|---|---|---|---|---|---|
| tt | 163.8 | 162.3 | 144.4 | 129.7, 130.4 | 11,014, 8,010 |
| ss | 166.3 | 120.7 | 109.3 | 115.7, 112.3 | 10,621, 7,268 |
| ff | 181.9 | 124.9 | 117.1 | 133.8 | 11,692, 8,932 |
| all three | 512.0 | 407.9 | 370.8 | 379.2 (second runs) | |

Side by side the new bench took 0.89, 0.91 and 0.94 of the committed one's CPU at tt, ss and
ff, and 0.91 over the three corners. The machine was shared and busier for the first runs of
the committed bench. The iterations of the committed bench at tt and ff are from
`retime-cpu.md`, the one at ss was counted again here. At 15 ps with B sources the new bench
would have taken about 1.07 of the committed one at tt, by its iterations and the longer
iteration.

## Stand-ins

The behavioural `retime` in `benches/standin/cells.sp` has the new ports. Its pre flops are the
old main flops, its main flops the old post flops, and a post flop for window k takes the main
flop of window k-1 on the rise of ckq_(k+2). A scratch deck with ideal clocks and random bytes
showed dr following the bytes in order from d8_0, and dm and dp following dr one and two windows
later. The `predrv` stand-in has the ports `am ap ar sel_post sel_pre in vdd vss`. It takes am
with both selects low, ap with sel_post high and ar with sel_pre high, and was run through those
three cases in the same scratch deck.

A scratch lane with the three-stream stand-in, the lane's pre mux left unconnected and the
two-tap driver with the old predrv stand-in (so h_pre = 0) carried PRBS7 with no error in 127
bits. Bit 0 reached the far end 3.844 ns after its capture edge, against 3.443 ns with the
committed stand-in, so the lane is one UI (0.401 ns) later (`benches/lane.py` with the
stand-in cells, 21 December 2026). With tx_lane and the driver netlist carrying the third mux
and the pre-cursor inputs, both cases of `tests/test_lane_standin.py` pass with these stand-ins
(21 December 2026).
