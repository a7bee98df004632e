# IBIS model of the driver

`build/ibis/inseries.ibs` describes one pin of the SST driver as an IBIS 7.0 [Model] of type
Output, `inseries_tx`. The [Component] `inseries` has the pins pad_p (1) and pad_n (2) on that
model, joined by [Diff Pin], and the [Algorithmic Model] names the transmit FFE built beside it
(`inseries_tx.so` for Linux, gcc, 64 bits, with `inseries_tx.ami`). The typ column is tt, min is
ss (1.14 V, 125 °C) and max is ff (1.26 V, −40 °C). `make ibis` runs the bench at the three
corners through one `signoff sim ... --corner tt,ss,ff -j 3` and writes the file with
`ibis/ibis_writer.py`. It is part of `make build`.

## The bench

`ibis/ibis_bench.py` is a command bench of `signoff/inseries.toml` (bench `ibis`). At its corner
it first runs the model bench through `model_codes` of the lane bench and takes the pull-up and
pull-down codes that tx_digital finds there. It then builds the driver at FFE setting h = 0 with
`circuits/driver_netlist.py`, so every slice is on the main cursor, puts the pad cell on both
pads, and applies the codes through 100 Ω. The tables are taken on pad_p. pad_n is the same
circuit.

| Table | How it is measured |
|---|---|
| [Pulldown], [Pullup] | DC sweep of pad_p from −1.4 to 2.6 V in 20 mV steps with the mux outputs static through 100 Ω, driven low and driven high, less the clamp currents |
| [GND Clamp], [POWER Clamp] | DC sweep of the pad cell alone with its own rail sources, so its current splits into the part that leaves by vss and the part that leaves by vdd |
| C_comp | AC at 1.25 GHz with pad_p held at vdd/2, −Im(I)/ω, driven high and driven low, and the file takes their mean |
| [Rising Waveform], [Falling Waveform] | transient with a 50 ps edge on the main mux outputs through 100 Ω (the post mux outputs one UI later), both pads into 50 Ω to ground, then to vdd, in windows of 2.4 ns from the start of each input edge |
| [Ramp] | 20 to 80 % of the rising edge into 50 Ω to ground and of the falling edge into 50 Ω to vdd |

The pin sweep covers −vdd to 2·vdd of every table for supplies from 1.14 to 1.26 V, in the
pin's own reference and in the pull-up's (vdd − pin). Every current is into the pin, which is
minus the current that ngspice gives for the sweep source.

The driver has no high-impedance state. Each slice's data pair is an inverter with one device
always on, and park pulls both pads down at 50 Ω. The clamp tables are therefore those of the
pad cell alone (its ESD diodes), the part of the pin that no data input switches. The pull-up
and pull-down tables are the driven-high and driven-low pin currents less the clamps, because an
IBIS simulator adds the clamps in every state. The junctions and leakage of the slices stay in
the pull-up and pull-down tables.

C_comp holds the pad cell (200 fF) and the driver, whose 25 slices put about 1.6 to 1.8 pF on
the pin (see `slice-pad-capacitance.md`). The channel model starts at the pad, so the file has
no package and a link that uses it must not add the near-end pad again.

## The writer

`ibis/ibis_writer.py` reads the bench's `ibis_tables.json` of each corner. It checks that each
file is the corner its column takes, that min has the lower supply and the higher temperature,
that the pull-down sinks and the pull-up sources current at vdd/2, that each clamp conducts on
its own side, and that every waveform starts and ends within 1 % of vdd of where the V/I tables
put the pin in its fixture. Anything missing, garbled or out of order stops it.

The V/I tables are put on a 20 mV grid from −1.26 to 2.52 V (−vdd to 2·vdd of the highest
supply), the pull-up and power clamp against vdd − pin, and cut to the 100 rows that IBIS allows
by keeping the points farthest from a straight line through their neighbours. The waveforms are
cut the same way to 250 rows of a 1 ps grid. C_comp's min and max are its smallest and largest
value, as IBIS asks, and not the ss and ff values.

`tests/test_ibis.py` holds the writer to resistive drivers of 50, 55 and 45 Ω (the currents,
their signs and column order, the ramp and the fixtures), feeds it swapped and garbled corners,
and reads the written file and the built one with pyibis-ami's parser.

## Results

From `make ibis IBIS_JOBS=2`, which ran `signoff sim signoff/inseries.toml ibis --corner
tt,ss,ff -j 2 --out build/ibis/corners`, schematic driver and pads. Single-corner runs before it
printed the same figures. Impedances are taken at 0.6 V on the pin from the whole pin current.

| Figure | tt | ss | ff |
|---|---|---|---|
| codes from the logic on the model (pull-up, pull-down) | 16, 16 | 25, 25 | 9, 10 |
| pull-up at 0.6 V (Ω) | 49.97 | 50.95 | 48.84 |
| pull-down at 0.6 V (Ω) | 49.98 | 50.96 | 48.79 |
| C_comp driven high / driven low (fF) | 1767 / 1982 | 1717 / 1943 | 1842 / 1983 |
| rising into 50 Ω to ground, 20–80 % (ps) | 89.4 | 99.8 | 96.3 |
| falling into 50 Ω to ground (ps) | 109.2 | 114.7 | 112.1 |
| rising into 50 Ω to vdd (ps) | 85.9 | 89.9 | 91.5 |
| falling into 50 Ω to vdd (ps) | 109.1 | 120.4 | 112.2 |
| swing into 50 Ω to ground (V) | 0.599 | 0.563 | 0.637 |
| start of the input edge to 50 % of the rising edge (ps) | 308 | 405 | 248 |

The 20–80 % times change little across the corners, and ff is no faster than tt. C_comp
behind the driver's 50 Ω and the fixture's 50 Ω in parallel is a time constant of about 47 ps,
which alone gives 65 ps from 20 to 80 %. The last few percent settle slowly: the rising edge at
tt reaches 97 % of its swing 0.83 ns after its input edge and 99 % after 1.30 ns, well inside
the 2.4 ns window.

## Problems met

- The transient into 50 Ω to vdd stopped exactly at its stop time with "timestep too small" on
  the supply's branch, after the whole window had run. The transient now runs 0.1 ns past the
  last window.
- The first bench took about 90 s of CPU after the model step. The clamp sweep solved the whole
  driver at every point, so it moved to a deck of its own with the pad cell alone. A 5 ps
  largest step in place of 2 ps moved the 20–80 % times by 0.1 ps and cut each transient from
  30 to 13 s. KLU was slower on both decks.
- Between the rails the clamp tables hold only the diodes' leakage and ngspice's gmin, a few pA
  at tt and 7 nA at ss (125 °C). At that level they step back by up to 0.04 nA at one point, so
  they are not monotonic there. The tables are written as simulated.
- The driven-low operating point before the AC analysis needs gmin stepping. ngspice warns of a
  singular matrix at a half slice's pull-up leg, which is cut off there, and then converges.

## Sign-off

The bench has no row of its own. `signoff run` runs only the benches that its rows read, so the
IBIS bench adds no run to CI's sign-off. It runs at build time instead. A corner takes 146 to
169 s of CPU, of which the model step that finds the codes takes about 105 s, so the three
corners side by side (`-j 3`) take about three minutes of wall time on free cores.
`make ibis IBIS_JOBS=2` took 364 s on a loaded machine, two corners and then the third.
