# tx_cal loops: phase margin at ff and the level-shift op-amp's gain at ss

## What failed

The first cal_loop runs on tx_cal as it was drawn missed the own 60° rows at ff in all three
loops: 49.8° (pull-down), 55.3° (pull-up) and 51.5° (level shift), with tt and ss at 61.5° or
more. The stand-in decks had shown 60.5° and 67.2° at ff, and they had no level-shift loop.

The op-amp gain read in the loops also missed the own 60 dB row at ss: the level-shift op-amp
had 51.3 dB. Its output, the gate of a 24 µm / 2 µm pass device carrying 100 µA, sat at 0.26 V,
below the range where the op-amp's sink cascode stays saturated. The pull-down and pull-up
op-amps had 61.6 and 61.1 dB there.

## Cause

At ff the op-amp's own phase at the crossover was −89 to −96°, and the rest of the loop took
about 30°.
The rest was the transmission gate in front of the pass gate (13° in the pull-down loop, 12° in
the level-shift loop, because its PMOS half barely conducts with the gate near 0.5 V), the pass
device's cascode node (about 11°) and the replica node with the op-amp's input on it (8 to
16°). In the pull-up loop the op-amp's inn, vpuref, is a 6 kΩ node, and at the crossover it
followed inp by 24 % through the input pair.

## Attempts

Each at ff, with `benches/cal_loop.py` on copies of the circuits in build/, on the schematic,
21 December 2026. The attempts build on each other down to the third, and the last row is what
went into the circuits.

| Change | Pull-down (°) | Pull-up (°) | Level shift (°) |
|---|---|---|---|
| as drawn | 49.8 | 55.3 | 51.5 |
| 1. gate switches three times wider (24u/48u, 6u/12u) | 53.2 | 55.3 | 58.2 |
| 2. and the constant-gm op-amp bias (`cal_opamp-settling-spread.md`) | 54.1 | 53.7 | 59.4 |
| 3. switches, fixed bias, Miller capacitor 3.5 to 4.5 pF | 66.0 | 66.2 | 68.3 |
| switches, 4.8 pF on the pass cascode gates, 4.5 pF | 63.0 | 65.5 | 67.7 |
| switches, cascode gate caps, constant gm, 4.2 pF, level-shift pass 24u/1u (built) | 61.2 | 62.5 | 61.0 |

Also tried on the switches alone: the nulling resistor at 3.6 µm (48.0, 48.9, 53.3°) and at
5.2 µm (53.0, 56.2, 62.6°), and with the cascode gate caps, 1.5 times the second-stage current
(49.1, 57.5, 63.6°). A shorter resistor moves the zero up, a longer one raises the crossover,
and more second-stage current does both.

The wider switches stay. The larger Miller capacitor carries the margin. The cascode gate caps
raise the crossover at ff again, because the cascode gates no longer follow the code steps, and
the constant-gm bias takes it back down, so the built design has 4.2 pF.

For the level-shift op-amp's gain the pass device became 24 µm / 1 µm a side. Its gate then
sits at 0.44 V at ss (0.52 V at tt, 0.62 V at ff) and the op-amp has 61.4 dB at ss. 48u/2u (the same L, twice the area)
also gave 61.4 dB but 47° at tt and 36° at ff, and 48u/1u gave 38° at ff, both from the larger
plant gain or gate. 36u/1.5u gave 48.6° at ff. The copy's area halves with the pass device, so
the level shift's 1:1 ratio is looser. The ten-sample trim at each corner still ends inside
46 to 54 Ω (pull-up 47.22 to 51.60 Ω), with a pull-up sigma of 0.69, 0.59 and 0.79 Ω at tt, ss
and ff against 0.72, 0.59 and 0.81 Ω on the earlier bench.

## Result

| Loop | tt (°) | ss (°) | ff (°) |
|---|---|---|---|
| pull-down | 73.2 | 80.1 | 61.2 |
| pull-up | 74.5 | 81.6 | 62.5 |
| level shift | 69.0 | 74.8 | 61.0 |

Op-amp gain in the loops, lowest of the three: 65.0, 60.8 and 67.2 dB at tt, ss and ff. The
margins at ff are 1 to 2.5° and the gain at ss 0.8 dB, so the rows are met but not by much. At
the crossed corners every loop has at least 66.5° (`cal_opamp-crossed-corners.md`), and the
gain misses at ss_bcs.

## Runs

`signoff sim signoff/inseries.toml cal_loop --corner tt,ss,ff --samples 0 -j 3`, schematic, 21
December 2026, before and after the changes. The attempts ran `benches/cal_loop.py` with the
headers that signoff wrote and copies of the circuits under build/h1/scratch. The trim
(`imped`, 10 samples at each corner), `replica_sweep`, `cal_integ` and `model` were rerun on the
changed circuits. They are listed in `cal-loop.md`.
