# predrv: main/post select and slice pre-driver

## Design

The cell drives the data gates of one slice with NOT am when sel is low (main cursor) and NOT ap
when sel is high (post cursor). sel is tied in the netlist, so it only steers. The select stage
is two tristate inverters on one node, one for am and one for ap, with the select devices next
to the output so the idle input never reaches it. Two inverters follow, 1.8/3.8 µm and
5/10 µm, which gives three inversions from am or ap to the slice gate. The cell has 14 devices.

The select stage is kept small (0.6 µm NMOS and 1.2 µm PMOS on each input), because every
mux4 output carries 25 of these inputs. The output inverter is set by the slice: 7 µm NMOS and
22 µm PMOS of data gate draw 47 fF at tt, and 4 fF of wire is added. The output edge hardly
depends on the input edge. A scratch run with 200 ps input edges gave the same 20-80 % edge at
the slice gate as 50 ps edges, 30 ps later.

| Port | Direction | Function |
|---|---|---|
| am | in | main cursor data (mux4 main y on the P side, yb on the N side) |
| ap | in | post cursor data (mux4 post yb on the P side, y on the N side) |
| sel | in, static | low selects am, high selects ap |
| in | out | to the slice's in pin, NOT am or NOT ap |
| vdd, vss | supply | |

## Results

benches/predrv.sp drives am with 128 bits of PRBS7 and ap with the same bits one UI later and
inverted, both through 100 Ω with 50 ps edges. Both sides of the driver are built at h = 8 as
in tx_driver, with the P side's main, post and half-slice groups measured, the N side driven by
the complements, the pad cell on each pad and 50 Ω from each pad to a 1 pF common-mode node
(`predrv-pad-load.md`). Schematic figures, `signoff sim signoff/inseries.toml predrv --corner
tt,ss,ff -j 3`, 21 December 2026:

| Figure | tt | ss | ff | Budget |
|---|---|---|---|---|
| slice gate edge 20-80 %, worst of main and post (ps) | 39.2 | 54.0 | 30.8 | 60 at ss |
| am or ap to slice gate, mean (ps) | 215 | 292 | 160 | |
| bit errors in 381 bits | 0 | 0 | 0 | 0 |
| one pre-driver with its slice's gates (mW) | 0.103 | 0.089 | 0.120 | |
| the same with a half slice (mW) | 0.085 | 0.074 | 0.098 | |
| 46 whole and 4 half, both sides (mW) | 5.1 | 4.4 | 5.9 | 2.5 at tt |

The energy budget is not met. The slice gates alone take 2.2 mW of it at tt, and the
predrv-gate-energy note gives the reasons.

With the pre-cursor tap the pre-driver selects one of three inputs, and the main path is
enabled by a NOR of the two selects (`predrv-precursor.md`). The sizes and figures above are
those of the two-way pre-driver.
