# retime: phase plan and timing

## Design

The retimer takes the byte d8 from the ck312 domain and hands it to the two mux4 cells as four
main bits (dm) and four post bits (dp) in the 625 MHz domain of the four ckq phases. Every
storage element is a static transmission-gate flop with clocked-inverter keepers. The cell has
24 flops in five ranks.

| Rank | Flops | Clock | Holds |
|---|---|---|---|
| capture | 8 | fall of ck312 | d8_0 .. d8_7 |
| sync | 4, each behind a 2:1 select | rise of ckq_3 | d8_k while ck312 is low, d8_(k+4) while it is high |
| nibble | 4 | rise of ckq_1 | the nibble for the next ckq period |
| main | 4 | rise of ckq_(k+2) for dm_k | dm_k |
| post | 4 | rise of ckq_(k+2) for dp_k | the bit of main(k-1), taken from its master, so dp_k is the bit sent before dm_k |

Each ckq pin and the ck312 pin drive two local inverters, which make the true and inverted
clocks for the flops. A ckq pin loads its buffer with 6 fF whatever the number of flops behind
it, so the four clock buffers stay equally loaded.

| Port | Direction | Function |
|---|---|---|
| d8_0 .. d8_7 | in | byte from the ser16to8, launched on the rise of ck312, d8_0 sent first |
| ckq_0 .. ckq_3 | in | quarter-rate clocks, 6 fF each |
| ck312 | in | 312.5 MHz clock from ckdiv, 6 fF |
| dm_0 .. dm_3 | out | main bits, dm_k for mux window k |
| dp_0 .. dp_3 | out | post bits, dp_k is the bit sent just before dm_k |
| vdd, vss | supply | |

## Why these phases

Window k runs from the rise of ckq_k to the rise of ckq_(k+1), and each output must hold from
150 ps before it opens to 150 ps after it closes. That leaves a 900 ps gap in each 1.6 ns
period, centred on the rise of ckq_(k+2). Clocking dm_k and dp_k on that edge puts the change
250 ps plus the clock-to-out after the window, and 650 ps less the clock-to-out before the next
one. ckq_(k+1) or ckq_(k+3) would leave one side with nothing at fast or slow corners.

The main rank reads the nibble over 1.2 ns, from ckq_2 (dm_0) to ckq_1 of the next period (dm_3),
so the nibble rank loads on ckq_1, in the 400 ps gap. dm_3 and the nibble rank share the ckq_1
edge as a shift register, with two slow inverters in main3's data for hold. The post flop for
dp_k reads the master of main(k-1), which holds that bit from the rise of ckq_(k+1) to its
fall, 400 ps either side of the post flop's edge (see `retime-internal-margins.md`).

The capture rank changes one clock-to-out after each fall of ck312, which lags a rise of ckq_0
by 90 to 180 ps. That puts the change roughly 200 to 450 ps after a rise of ckq_0 (an estimate
from the flop's clock-to-out), across the 400 ps point where ckq_1 rises, so loading the
nibble rank straight from the capture rank would work at one corner and fail at the other.
The sync rank crosses at ckq_3 instead, where the capture is at least 0.8 ns old and stays
valid for 480 ps or more. ck312 itself selects the nibble: it is low at the ckq_3 edge that
takes the first nibble and high at the one that takes the second.

## Timing and bit order

Times are from a rise of ckq_0, and R is the rise of ck312 that launches a byte.

| Output | Changes on | Feeds window | Open |
|---|---|---|---|
| dm_0, dp_0 | rise of ckq_2 | 0 | ckq_0 to ckq_1 |
| dm_1, dp_1 | rise of ckq_3 | 1 | ckq_1 to ckq_2 |
| dm_2, dp_2 | rise of ckq_0 | 2 | ckq_2 to ckq_3 |
| dm_3, dp_3 | rise of ckq_1 | 3 | ckq_3 to ckq_0 |

A byte launched at R is captured at R + 1.6 ns. d8_0 .. d8_3 go out in the four windows from
the rise of ckq_0 at R + 4.8 ns less the ck312 lag, and ck312 is high at that edge.
d8_4 .. d8_7 follow in the next ckq period, from the rise of ckq_0 at R + 6.4 ns less the lag,
and ck312 is low at that edge. In the first window of a byte, dp_0 carries d8_7 of the byte before.

## Results

`benches/retime.sp` runs the whole clock path: four gated ckbuf and the always-on one from the
bench clocks, ckdiv, twenty kit flops on ck312 (eight of them launch PRBS7 bytes on d8), the
retimer, and both mux4 cells with 90 fF on each output. It checks dm_k and dp_k at the middle of
each window against the bit that d8 carried, over 16 ckq periods. For each window it finds
how long the output has held within 10 % of a rail when the window opens (setup) and
how long it goes on holding after the window closes (hold). The worst over outputs and windows
must be 150 ps or more. Schematic figures, one run per corner:

| Figure | tt | ss | ff | Budget |
|---|---|---|---|---|
| stable before the window opens, worst output (ps) | 463 | 323 | 556 | 150 |
| stable after the window closes, worst output (ps) | 561 | 632 | 518 | 150 |
| change starts after the rise of ckq_(k+2) (ps) | 161 | 229 | 116 | |
| change settles after the rise of ckq_(k+2) (ps) | 337 | 478 | 244 | |
| ck312 lag behind ckq_0 (ps) | 131 | 179 | 94 | |
| bits checked, bit errors | 127, 0 | 127, 0 | 127, 0 | 0 errors |
| retime and ckdiv supply power (mW) | 0.40 | 0.35 | 0.45 | 1.3 at tt |
| five clock buffers in this bench (mW) | 0.63 | 0.56 | 0.70 | 1.5 at tt |

On a saved waveform of an earlier version, the same check reported 79 errors with the nibbles
swapped and 9 with dp_0 taken from the current nibble, so it sees a wrong order.

Every measure of the check starts from a value it cannot return, and each window's three clock
rises must fall in their own UI. A measure that finds nothing, or an edge out of its slot, adds
one to retime_bit_errors (and to retime_missed_measures, printed beside it), and the window it
belongs to is not judged. `retime-missing-edge.md` has the run with one clock pulse removed.

The setup and hold are now taken at the interpolated crossings of the 10 % and 90 % levels,
and the bench runs 33.6 ns at a 15 ps largest step. The bisection it used before worked on the
stored points only and read up to 4 ps long at a 5 ps step. The table above is from an earlier
run. The current figures and the step study are in `retime-cpu.md`.

A scratch check on saved waveforms of this bench measured, for each rank, how long the flops'
data held a rail before and after the 50 % point of their local clock (worst flop, ps):

| Rank | tt setup, hold | ss setup, hold | ff setup, hold |
|---|---|---|---|
| capture | 1396, 1600 or more | 1312, 1600 or more | 1453, 1600 or more |
| sync | 652, 522 | 595, 568 | 697, 492 |
| nibble | 677, 827 | 630, 833 | 712, 817 |
| main | 245, 192 | 184, 278 | 285, 137 |
| post | 245, 388 | 184, 378 | 280, 392 |

Not run: mismatch samples of the retime bench, and the glitch-free start of ck312 with the
retimer behind it (the ckdiv bench covers the release on its own).

With the pre-cursor tap the retimer makes three streams, and the timing of each is in
`retime-precursor.md`. The figures above are those of the two-stream retimer.
