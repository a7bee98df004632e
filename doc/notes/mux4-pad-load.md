# mux4: the bench's slices on a pad held at mid-supply

## What failed

The mux4 bench put all 50 slices of its load on one pad held at vdd/2 by an ideal source. In
the lane y drives the P side's main slices and yb the N side's, so the two pads swing in
opposition between about 0.3 and 0.9 V, and the slices' data gates see that swing through the
data pair's gate-drain charge (`predrv-pad-load.md`).

## Fix

y's 25 slices now sit on pad_p and yb's on pad_n. Each pad has the pad cell, and a 50 Ω
resistor from each pad to a common-mode node with 1 pF to ground stands for the far end's
termination, as ideal bench elements. The pad cell is included as a schematic like the
pre-drivers and slices, so the mux's own configuration (`signoff/mux4.toml`) simulates it too.

## Results

The mux's outputs drive only the pre-drivers' select stage, which the slice gates never reach,
so the change moves no figure by more than 0.01 ps. Every figure below is on the extracted mux.
"Before" is the old bench rerun on 21 December 2026, which gave the CI run's figures of commit
9b0831c; "after" is the new bench the same day.

`signoff sim signoff/inseries.toml mux4 --corner tt,ss,ff -j 3` (nominal and 5 samples at each
corner):

| Figure (ps) | tt before | tt after | ss before | ss after | ff before | ff after | Limit |
|---|---|---|---|---|---|---|---|
| mux4_skew, nominal | 5.66 | 5.66 | 6.47 | 6.47 | 4.299 | 4.303 | |
| mux4_skew, samples | 3.31 to 7.12 | 3.31 to 7.11 | 6.48 to 8.19 | 6.48 to 8.20 | 2.47 to 5.74 | 2.47 to 5.74 | 10 |
| mux4_duty, nominal | 4.714 | 4.713 | 10.608 | 10.613 | 5.148 | 5.149 | |
| mux4_duty, samples | 4.94 to 8.17 | 4.94 to 8.17 | 8.98 to 13.577 | 8.98 to 13.581 | 3.94 to 6.59 | 3.94 to 6.60 | 10 |
| mux4_bits | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

mux4_duty still misses at ss (three samples over, worst 13.58 ps on sample 4), as before.

`signoff sim signoff/mux4.toml mux4 --corner tt,ss,ff -j 3`, row mux4_skew_extracted (limit
10 ps): 5.66, 6.47 and 4.299 ps before, 5.66, 6.47 and 4.303 ps after.

`signoff sim benches/crossed/crossed.toml mux4 --corner ss_cold,ff_hot_low --samples 5 -j 3`
gave the same figures before and after to 0.01 ps:

| Figure (ps) | ss_cold | ff_hot_low | Limit |
|---|---|---|---|
| skew, nominal | 12.17 | 10.10 | 10 |
| skew, samples | 9.38 to 14.26 | 7.21 to 11.90 | 10 |
| duty error, nominal | 11.86 | 11.57 | 10 |
| duty error, samples | 13.01 to 16.57 | 9.26 to 12.85 | 10 |
| bit errors | 0 | 0 | 0 |

These crossed figures are higher than the ones recorded on the schematic before the mux was
drawn (skew up to 9.1 and 13.7 ps, duty error up to 14.3 and 12.8 ps, nominal 5.3/6.0 and
7.7/7.7 ps). The drawn cell, not the pads, accounts for the difference. At ss_cold the nominal
skew is now over 10 ps too.

## CPU

| Run | Before | After |
|---|---|---|
| inseries mux4, 18 runs, user CPU s from `/usr/bin/time` | 1,041 | 1,177 |
| the same, sum of each run's wall seconds | 1,044 | 1,183 |
| mux4.toml, 3 runs, user CPU s | 174 | 204 |
| crossed, 12 runs, user CPU s | 696 | 639 |
| tt nominal deck, ngspice on copies of the signoff decks, run side by side (s) | 55.4 | 56.9 |

The two signoff runs were made at different times on the shared machine. Run side by side, the
new deck costs 3 % more than the old one, for the two pads' diodes and the termination.
