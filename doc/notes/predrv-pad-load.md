# predrv: the bench held the slices' pad at mid-supply

## What failed

The predrv bench held the pad of its three slices at vdd/2 with an ideal source. A slice's
data pair drives its rppd legs through the nodes npu and npd, and an off device's node rests at
the pad's level. With the pad fixed at 0.6 V those nodes swung between 0.6 V and a rail, while
in the lane the pad moves between about 0.3 and 0.9 V, so an off pull-up's node starts from
0.3 V and an off pull-down's from 0.9 V. The bench therefore missed part of the Miller charge
of the 22 µm PMOS and the 7 µm NMOS, and predrv_edge and the pre-driver power were judged
light.

## Fix

`benches/predrv.sp` now builds both sides of the driver at h = 8 and loads the pads as the lane
does. Each group is one instance with a multiplier, as in tx_driver, so each measured gate node
still sees one pre-driver with its own slice and 4 fF of wire.

| Group | P side (measured) | N side |
|---|---|---|
| whole main | predrv and slice, m = 19 | predrv and slice, m = 20 |
| whole post | predrv and slice, m = 4 | predrv and slice, m = 4 |
| half main | predrv and slice_half, m = 2 | in the whole main group |
| inputs | am, ap | their complements, 100 Ω and 50 ps edges |

Each pad has the pad cell, and a 50 Ω resistor from each pad to a common-mode node with 1 pF to
ground stands for the far end's termination. The resistors and the capacitor are ideal bench
elements, because they stand for the channel's far end.

Three choices keep the run at its old cost:

- Sparse took about ten times as long a time point once the pads became free nodes under the
  multiplied slices, and the first full tt run was stopped after 1,200 s. The first 0.3 ns at tt
  took 48 s, against 3.3 s with the pads held by sources and 4.8 s with m = 1 on every
  instance, in as many Newton iterations, so the time went into the factoring. KLU takes the
  same time points, ran the same 0.3 ns in 2.9 s and gave the same figures to every printed
  digit at ss and ff.
- The N side's two half slices run as one more whole main slice, which has their conductance
  at every corner. slice_half has 70 rppd and 30 MOS instances against the slice's 36 and
  16, and this took 28 % off the run at tt. The P side's edge moved by 0.001 ps at tt and not at all at ss.
- The largest step is 3 ps instead of 2 ps. The worst edge moved by 0.05 ps at tt and 0.02 ps
  at ss, and the delay and power by about 0.01 %. At ff the step and the merged half slices
  together moved it by 0.06 ps (30.73 ps with both sides whole at 2 ps, 30.79 ps as kept).

## Results

Schematic figures. "Before" is the CI run of commit 9b0831c, which a rerun of the old bench on
21 December 2026 matched to every printed digit (`signoff sim signoff/inseries.toml predrv
--corner tt,ss,ff -j 3 --out build/h2/predrv_before`). "After" is the same command with the new
bench, 21 December 2026 (`--out build/h2/predrv`).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| slice gate edge 20-80 %, worst (ps), predrv_edge, max 60 | 39.25 | 39.16 | 53.2 | 54.00 | 30.04 | 30.79 |
| am or ap to slice gate, mean (ps) | 213.5 | 214.6 | 291.6 | 292.4 | 158.6 | 159.7 |
| am or ap to slice gate, worst (ps) | 220.8 | 221.4 | 300.5 | 301.1 | 162.6 | 164.0 |
| one pre-driver with its slice's gates (mW) | 0.1012 | 0.1035 | 0.0874 | 0.0893 | 0.1172 | 0.1199 |
| the same with a half slice (mW) | 0.0835 | 0.0847 | 0.0726 | 0.0735 | 0.0965 | 0.0979 |
| 46 whole and 4 half, both sides (mW) | 4.99 | 5.10 | 4.31 | 4.40 | 5.78 | 5.91 |
| bit errors in 381 bits | 0 | 0 | 0 | 0 | 0 | 0 |

The larger drain swing shows as 2.2 to 2.3 % more pre-driver power at every corner and as
0.8 ps more on the worst edge at ss and ff. At tt the worst edge came out 0.09 ps faster
(0.14 ps at a 2 ps step), which we did not trace further. predrv_edge still holds, with 6.0 ps
to spare at ss.

## CPU

User CPU seconds of the three corners from `/usr/bin/time` around `signoff sim ... -j 3`, and
each run's wall seconds (run deck written to its log last written), on the shared 8-core
machine:

| Bench | All three corners | tt | ss | ff |
|---|---|---|---|---|
| old bench, pad held at 0.6 V, Sparse, 2 ps | 371 | 128 | 122 | 121 |
| both sides whole, Sparse, 2 ps | stopped | over 1,200 | 285 | 308 |
| both sides whole, KLU, 2 ps | 676 | 219 | 228 | 231 |
| as kept: N side's half slices merged, KLU, 3 ps | 346 | 118 | 111 | 116 |

Three decks run side by side at ss with ngspice on copies of the signoff decks took 82 s (old
bench), 142 s (as kept, at 2 ps) and 95 s (as kept, at 3 ps). So the kept bench costs about
15 % more than the old one when both run at once, and less in the signoff runs above, which
were made at different times on the shared machine.
