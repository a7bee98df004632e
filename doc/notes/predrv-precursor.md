# predrv: three-way select for the pre-cursor tap

## Design

The pre-driver of each slice now picks one of three mux outputs: the main input am, the
inverted post-cursor input ap or the inverted pre-cursor input ar. Two static selects choose,
and tx_driver ties them by group. With both low the slice is on the main cursor, sel_post high
takes ap and sel_pre high takes ar. Both high is never driven, because the post and pre
branches would then fight on the select node.

The select stage is three tristate inverters on one node, x, each with its select devices next
to x so that the idle inputs never reach it. The main branch is enabled by a NOR of the two
selects from a small static decode. It therefore keeps the two-high stacks of the two-tap cell,
and the third input costs the main path only one more pair of drains on x. The two inverters
behind x are unchanged, so the slice gate is still the complement of the selected input. The
cell has 26 devices, 12 more than before: the pre branch, and a decode of a NOR and three
inverters where one inverter did.

| Port | Direction | Function |
|---|---|---|
| am | in | main cursor (mux4 main y on the P side, yb on the N side) |
| ap | in | post cursor (mux4 post yb on the P side, y on the N side) |
| ar | in | pre cursor (mux4 pre yb on the P side, y on the N side) |
| sel_post, sel_pre | in, static | both low: am; sel_post high: ap; sel_pre high: ar |
| in | out | to the slice's in pin, NOT of the selected input |
| vdd, vss | supply | |

| Devices | Size (NMOS/PMOS) | Why |
|---|---|---|
| decode, 10 devices | 0.3/0.3 µm | static, tied in the netlist |
| each input pair (am, ap, ar) | 0.6/1.2 µm | 25 of them load one mux4 output, as before |
| each select pair, next to x | 0.6/1.2 µm | as the input pair it is stacked with |
| first inverter | 1.8/3.8 µm | unchanged |
| output inverter | 5/10 µm | 60 ps edge into 50 fF of slice gates at ss |

The wire estimate on x grew from 0.5 fF to 0.7 fF for the third branch.

## What the third branch costs

Each mux output still sees one predrv input per slice, of the same size. The main path is
slower, though. Its mean delay from am to the slice gate rose from 216.4 ps to 231.2 ps at tt
(ngspice on the predrv bench deck at an 8 ps step, 21 December 2026). With the pre branch's
drains taken off x and its wire back at 0.5 fF, the same deck gave 219.0 ps, so about 12 ps of
the 15 ps is the extra load on x. The rest comes from the decode. The post and pre paths move
by the same amount, so the taps stay aligned to each other and the lane's latency grows by
about 15 ps. The slice gate edge, which the row judges, grew by 0.7 ps at ss at the same step.

## Bench

`benches/predrv.sp` builds the P side as tx_driver does at h_pre = 2 and h_post = 8, so the pre
path is exercised too:

| Group | P side (measured) | N side |
|---|---|---|
| whole main | predrv and slice, m = 18 | predrv and slice, m = 20 |
| whole post | predrv and slice, m = 4 | predrv and slice, m = 4 |
| whole pre | predrv and slice, m = 1 | in the whole main group |
| half main | predrv and slice_half, m = 2 | in the whole main group |
| inputs | am, ap, ar | the complements of am and ap |

ar is the PRBS7 of am one bit earlier and inverted, so the pre gate follows the next bit. The
edge, delay and function checks now cover the pre gate as well as the main and post gates, so
508 bits are checked instead of 381. The power figures keep their definitions, with the main
group at m = 18. The N side's pre slice runs as one more main slice, as its half slices already
did. That leaves 2/48 of pre-shoot off pad_n, and it moved the P side's edge by 0.008 ps at tt.

Two changes keep the run near its old cost. The operating point goes straight to source
stepping: with the new decode both kinds of gmin stepping failed first, and the operating point
took 2,558 iterations against 952 at ff. The largest step is 8 ps instead of 6 ps. A step study
with ngspice on the bench deck (21 December 2026) gave:

| Largest step | Time points | Edge at ss (ps) | Edge at tt (ps) | CPU at ss (s) |
|---|---|---|---|---|
| 3 ps | 18,418 | 54.78 | 39.90 | 117.7 |
| 6 ps | 9,442 | 54.83 | 40.09 | 64.5 |
| 8 ps | 7,305 | 54.96 | 40.26 | 48.7 |
| 10 ps | 5,980 | 55.13 | | 47.5 |

The longer step reads the edge slow, by 0.2 ps at ss and 0.4 ps at tt against 3 ps, and the
delay fast by less than 0.1 ps. 10 ps saved almost nothing over 8 ps.

## Results

Schematic simulation, `signoff sim signoff/inseries.toml predrv --corner C -j 1`, 21 December
2026. Before is the two-tap cell and bench, after is this version.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| predrv_edge_ps (row, at most 60) | 39.43 | 40.26 | 54.13 | 54.96 | 31.08 | 31.54 |
| predrv_delay_ps | 214.55 | 226.78 | 292.41 | 308.99 | 159.78 | 168.28 |
| predrv_delay_max_ps | 221.41 | 236.28 | 301.02 | 321.77 | 164.05 | 174.04 |
| predrv_power_mw | 0.1035 | 0.1048 | 0.0893 | 0.0903 | 0.1200 | 0.1215 |
| predrv_half_power_mw | 0.0847 | 0.0862 | 0.0735 | 0.0746 | 0.0980 | 0.0997 |
| predrv_lane_power_mw | 5.10 | 5.16 | 4.40 | 4.45 | 5.91 | 5.99 |
| predrv_bit_errors | 0 of 381 | 0 of 508 | 0 of 381 | 0 of 508 | 0 of 381 | 0 of 508 |

The row holds at every corner, with 5.0 ps to spare at ss.

## Run time

CPU seconds from `/usr/bin/time` around `signoff sim`, on the shared machine, 21 December 2026:

| Version | tt | ss | ff | Three corners |
|---|---|---|---|---|
| two-tap bench | 46.2 | 39.2 | 52.3 | 137.7 |
| this bench, first run | 57.5 | 50.7 | 47.6 | 155.8 |
| this bench, second run | 50.4 | 53.7 | 54.0 | 158.1 |
| two-tap bench, side by side with the next row | 49.8 | 44.9 | 46.8 | 141.6 |
| this bench, side by side with the row above | 56.0 | 59.3 | 59.5 | 174.8 |

The side-by-side pair ran at the same time from a copy of the two-tap repository and from this
one, so they saw the same load. The bench has 266 MOS devices against 164, because every
pre-driver carries the decode and the P side has one more group, and it takes 13 to 23 % more
CPU than the two-tap bench. Its share was about 145 s, so it is over by that much.

Tried and dropped:

- The N side with its own pre group, as in tx_driver: 75 s against 55 s at tt in two
  separate runs, for the same figures within 0.01 ps (ngspice on the bench deck at a 6 ps
  step).
- The N side as one main group of 24, with no post group: 21 % less CPU at ff, but pad_n then
  carries no de-emphasis at all and the P side's edge read 0.03 ps faster, so the bench would
  judge a lighter load than the lane's.
