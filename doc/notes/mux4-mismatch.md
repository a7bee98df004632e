# mux4: skew and duty error under mismatch

## What failed

The skew and duty rows ran without mismatch until they were given samples. With the kit's
mismatch models the first cell gave 9.4 to 12.9 ps of y/yb skew and 11.6 to 15.3 ps of duty
error at ss over four samples (seeds 1 to 4), against 10 ps each. The nominal figures were 2.3
and 4.3 ps.

## Cause

The kit draws length and width mismatch once per instance (2 nm and 4 nm, whatever the size),
and threshold and mobility mismatch scaled by the instance's area. A DC check at ss showed which
one matters. For a 1.8/0.13 µm NMOS, 2 nm more length costs 0.26 % of drive and one sigma of
threshold (8 mV) costs 1.8 %, so area helps and splitting does not. For a PMOS of the same size
the figures are 1.7 % and 0.95 %, so the length term dominates, and it does not shrink with
width. The 13 µm output PMOS, drawn as one four-finger instance, varied nearly as much as a
1.8 µm one.

To find the devices, we switched the mismatch on for one group at a time with the kit's
`mm_ok` instance parameter and took the spread of the mean delay of each of the 16 edge classes
(window, rising or falling, y or yb), three or four samples at ss each:

| Group | Spread (ps) | Largest part |
|---|---|---|
| window gates | 1.68 | closing PMOS 1.20 |
| pair merge and park switch | 2.02 | pair PMOS 1.40, NMOS stacks 0.78 |
| NOR | 1.48 | NMOS 1.40 |
| output inverters | 1.49 | PMOS 1.07 |
| data inverters and the pre-driver load | under 0.2 | |
| all devices | 3.75 | |

The window gates and the pair PMOS give each window its own offset, which the duty error sees
directly. The NOR and output stages shift the rising edges of one side against its falling
edges, which shows in both rows.

## Fix

The merge and output stages were made larger, and the PMOS that switch on the edges were
split into one-finger instances so that each draws its own length error:

| Device | Before | After |
|---|---|---|
| window closing PMOS | 1.4 µm | 2 × 0.8 µm |
| pair PMOS | 1.8 µm | 3 × 1.0 µm |
| pair NMOS stacks | 1.2 µm | 1.6 µm |
| NOR NMOS | 1.8 µm | 3.6 µm |
| NOR PMOS stacks | 2.7 µm | 2 × 1.5 µm each |
| output NMOS | 5 µm, 2 fingers | 7 µm, 2 fingers |
| output PMOS | 13 µm, 4 fingers | 8 × 1.16 µm |

Splitting is not neutral in the kit's model: four one-finger instances of 3.25 µm made the
output 10 ps slower at ss than one four-finger instance of 13 µm, and narrow single fingers are
weaker still. The output PMOS was therefore set again last, to balance the opening path against
the closing one at ss. The spread of the class offsets fell from 3.75 to 2.2 ps, and the
nominal skew and duty error stay under 3.4 and 4.7 ps at every corner. Each ckq pin carries
0.4 µm more gate.

Two more attempts were made and dropped:

- A stronger closing PMOS (3 × 0.8 µm, 15 % more load on each ckq pin) made the closing path
  28 ps faster at ss and the spread 2.1 ps. Balanced again with the output inverter (PMOS
  8 × 1.75 µm, NMOS 6.6 µm), the closing path's data-dependent spread grew to 6 ps, and the
  nominal skew and duty error at ss rose to 7.3 and 8.6 ps.
- Pair PMOS of 4 × 0.9 µm loaded the window nodes, slowed the closing path by 6 ps and, with the
  output PMOS reduced to 8 × 0.98 µm to balance it, gave a spread of 2.4 ps. Over the same four
  samples at ss that was 5.8 to 10.6 ps of skew and 9.2 to 12.6 ps of duty error.

## What is still missed

With the kept sizes the rows hold at tt and ff with five samples and miss at ss (`signoff sim
signoff/inseries.toml mux4 --corner ss --samples 10`):

| Figure (ps) | tt | ss | ff |
|---|---|---|---|
| skew, nominal | 1.7 | 2.8 | 3.3 |
| skew, samples | 2.5 to 6.7 (5) | 3.4 to 10.1 (10, one over) | 3.6 to 7.2 (5) |
| duty error, nominal | 1.9 | 4.6 | 3.3 |
| duty error, samples | 3.5 to 8.5 (5) | 4.8 to 13.1 (10, three over) | 3.8 to 7.2 (5) |

The rows stand in `signoff/pending`. What is left is dominated by the window gates (1.3 ps of
the 2.2 ps spread), whose size is held by the load that the clock buffers can drive. Each ckq
pin carries two window gates for y and two for yb. One merge for both outputs, with yb split
from y in the last stages, would halve the gates on each pin, so they could be made twice as
large at the same load, and it would leave only the split stages in the skew. That change has
not been made.

## Run that showed it

`signoff sim signoff/inseries.toml mux4 --corner ss --samples 4` with samples on the rows, and
scratch copies of its sample decks that printed each edge's delay, with `mm_ok=0` on the
devices outside one group.

The change was made afterwards, and with it mux4_duty is met at every corner with its samples
(`mux4-merge-shared.md`).
