# De-emphasis and pre-shoot bench

`benches/deemph.py` measures both FFE taps of the driver on transistors. For each setting it
builds both sides of tx_driver with `circuits/driver_netlist.py`, drives the six mux output
lines from static bench sources behind 100 Ω, and takes the DC level pad_p − pad_n into the
far-end load (a pad cell on each line and 50 Ω from each line to a 1 pF common-mode node). The
codes are the calibrated ones at the corner.

## States and figures

With a half-slices on the pre cursor, c on the post cursor and b = 48 − a − c on the main
cursor, the launch level is b·x[n] − c·x[n−1] − a·x[n+1]. Each setting is taken in six static
states, named by the bits of the pre, main and post cursors (the next, this and the previous
bit):

| State | Pre | Main | Post | Kind |
|---|---|---|---|---|
| high | 1 | 1 | 1 | steady |
| before_fall | 0 | 1 | 1 | before a transition |
| fall | 0 | 0 | 1 | after a transition |
| low | 0 | 0 | 0 | steady |
| before_rise | 1 | 0 | 0 | before a transition |
| rise | 1 | 1 | 0 | after a transition |

The mux lines follow as ym = main, yp = post and yr = pre, with ymb, ypb and yrb their
complements. Every figure is a swing, high level minus low level, so both signs enter it:

  de-emphasis = 20 · log10((V_rise − V_fall) / (V_high − V_low))

  pre-shoot = 20 · log10((V_before_fall − V_before_rise) / (V_high − V_low))

For an ideal driver these are (b + c − a)/(b − a − c) and (b + a − c)/(b − a − c). The bench
runs every h_post from 0 to 15 at h_pre = 0, every h_pre from 0 to 8 at h_post = 0, and the
mixed settings (h_pre, h_post) = (2, 8), (8, 12) and (5, 15), 27 drivers in all because (0, 0)
belongs to both sweeps. It prints `deemph_h00_db` to `deemph_h15_db` and the three two-tap
figures exactly as before, `preshoot_pre00_db` to `preshoot_pre08_db`, both figures of each
mixed setting (`deemph_pre02_h08_db`, `preshoot_pre02_h08_db` and so on) and three pre-shoot
figures:

| Figure | Definition | Row |
|---|---|---|
| preshoot_max_db | pre-shoot at h_pre = 8, h_post = 0 | preshoot_range, at least 3 dB |
| preshoot_step_db | largest difference between neighbouring h_pre at h_post = 0, in magnitude | preshoot_step, at most 1.5 dB |
| preshoot_zero_db | pre-shoot at h_pre = 0, in magnitude | preshoot_zero, at most 0.25 dB |

The bench fails when a level is missing, repeated, unreadable or taken at another state's
sweep point, when a deck does not reach its last line, and when a swing is not positive. The
arithmetic is in `deemphasis_db`, `preshoot_db` and `figures`, with tests in
`tests/test_deemph.py`.

## Deck

Each setting has its own deck and folder (`post08_pre2` for h_post = 8, h_pre = 2). The six
states are the points of one DC sweep, so each operating point starts from the one before. A
pwl source on the sweep variable drives every line, with one point between neighbouring states
where the flipping inputs are a fifth of the way over, and the states are ordered so that each
step flips one cursor. The first point starts from nodesets at the logic levels that the first
state should give (slice gates, the pre-driver's two inner nodes and the pads). Source stepping
is the fallback, and itl2 is raised to 200 because some points at ff need 100 to 200
iterations. The 1 TΩ shunt of the old bench stays.

## Codes

The codes come from the model's block decks (`cal.measure`): the replica tables, the integrator
swing, the copy and the comparator offset. The logic's search on those tables ends at one code
a side unless the comparator's offset band spans a code step, and the model bench checks that
the search on the model ends there (start_mission). Only when the tables leave a choice, or the
verify would fail at the code, does the bench run the model bench for the code that the logic
finds on it. The codes were 16/16 at tt, 25/25 at ss and 9/10 at ff (pull-up/pull-down), as
the model bench gave before, and the fallback was not needed at any corner.

## Results

Schematic, `signoff sim signoff/inseries.toml deemph --corner C -j 1`, 21 December 2026. The
de-emphasis of every h_post printed the same as the two-tap bench at every corner, and every
level at h_pre = 0 agreed with it within 1 µV. The pre-shoot sweep, with the ideal
20 · log10(24 / (24 − h_pre)):

| h_pre | ideal (dB) | tt (dB) | ss (dB) | ff (dB) | tt steady (Vppd) |
|---|---|---|---|---|---|
| 0 | 0.00 | 0.0000 | 0.0000 | 0.0000 | 1.2018 |
| 1 | 0.37 | 0.3686 | 0.3671 | 0.3691 | 1.1518 |
| 2 | 0.76 | 0.7538 | 0.7506 | 0.7549 | 1.1019 |
| 3 | 1.16 | 1.1568 | 1.1523 | 1.1584 | 1.0519 |
| 4 | 1.58 | 1.5798 | 1.5738 | 1.5819 | 1.0019 |
| 5 | 2.03 | 2.0244 | 2.0172 | 2.0269 | 0.9519 |
| 6 | 2.50 | 2.4933 | 2.4848 | 2.4963 | 0.9019 |
| 7 | 3.00 | 2.9889 | 2.9793 | 2.9923 | 0.8519 |
| 8 | 3.52 | 3.5149 | 3.5041 | 3.5187 | 0.8018 |

The pre cursor reads exactly as the post cursor at the same number of half-slices, to the
printed digit, because the slices and pre-drivers are the same and only the input line differs.

| Setting (h_pre, h_post) | ideal de-emphasis | tt | ss | ff | ideal pre-shoot | tt | ss | ff |
|---|---|---|---|---|---|---|---|---|
| (2, 8) | 3.93 | 3.9197 | 3.9100 | 3.9231 | 1.16 | 1.1586 | 1.1565 | 1.1593 |
| (8, 12) | 12.04 | 12.0365 | 12.0283 | 12.0393 | 9.54 | 9.5401 | 9.5356 | 9.5416 |
| (5, 15) | 13.53 | 13.5259 | 13.5146 | 13.5298 | 7.04 | 7.0418 | 7.0398 | 7.0423 |

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| deemph_max_db | 8.5085 | 8.4920 | 8.5143 | at least 6 |
| deemph_step_db | 0.9145 | 0.9140 | 0.9147 | at most 1.5 |
| deemph_zero_db | 0.0000 | 0.0000 | 0.0000 | at most 0.25 |
| preshoot_max_db | 3.5149 | 3.5041 | 3.5187 | at least 3 |
| preshoot_step_db (h_pre = 7 to 8) | 0.5260 | 0.5248 | 0.5264 | at most 1.5 |
| preshoot_zero_db | 0.0000 | 0.0000 | 0.0000 | at most 0.25 |

Every row holds at every corner. The triode switches take 0.003 to 0.018 dB off the ideal
3.52 dB at h_pre = 8, less than the 0.05 to 0.1 dB the architecture allows, so the range row
has 0.50 dB to spare at ss.

## Checks of the deck

At tt every level of the 27 decks was rebuilt with six separate operating points a deck, each
from scratch, and agreed with the sweep to the printed 1 µV. At h_pre = 0 the levels agree with
the two-tap bench (one deck a setting, four separate operating points) within 1 µV at tt, ss
and ff.

## Run time

CPU seconds from `/usr/bin/time` around `signoff sim`, on the shared machine, 21 December 2026:

| Version | tt | ss | ff | Three corners |
|---|---|---|---|---|
| two-tap bench: model bench for the codes, 16 decks | 113.2 | 116.3 | 126.5 | 356.0 |
| this bench, first run | 71.5 | 73.3 | 85.4 | 230.2 |
| this bench, second run | 70.9 | 82.2 | 92.1 | 245.2 |
| two-tap bench, side by side with the next row | 111.4 | 88.1 | 97.9 | 297.4 |
| this bench, side by side with the row above | 76.0 | 70.8 | 79.9 | 226.7 |

The side-by-side pair ran at the same time from a copy of the two-tap repository and from this
one, so they saw the same load.

Of a run, the codes take 14 to 18 s and the 27 decks 53 to 72 s. The two-tap bench spent 48
to 62 s of each run on the whole model bench (block decks, link extraction and the model run
with its eyes) for the same codes.

A deck costs about 2 s: 0.3 s to read the kit's libraries, 0.6 to 1.2 s to expand the driver
and about 270 iterations of the sweep. The expansion grows with the MOS count, because every
MOS instance of the kit carries its own model cards, and it grows faster than the count, so a
deck holding more drivers costs more per driver. The bench therefore stays at one deck a
setting. At about 230 s for three corners the bench is well within its 700 s share, but
its planted fault is not within the faults' share (below).

Tried and dropped, each with ngspice on the bench's decks at tt on the shared machine:

- All 27 drivers in one deck, each with its own pads and load. Reading and expanding the
  netlist took about 53 s before any analysis, against an estimated 30 s in 27 decks, and one
  operating point took 156 iterations at 0.11 s each. A DC sweep of that deck through the six
  states took 496 s, and six separate operating points (KLU, gmin stepping) had finished two
  after 9 minutes when they were stopped.
- Two and three drivers a deck: 3.8 to 4.0 s for a pair against 3.4 to 3.7 s for its two decks
  alone, and 11 to 14 s for three against 7.9 to 8.0 s.
- Six separate operating points a deck from scratch: 874 iterations against 449 for a sweep
  through the states (h_post = 8).
- A point between states at vdd/2: 1,674 iterations over five decks against 1,414 at a fifth of
  the way, and full steps with no point between, which failed to converge and fell back to
  source stepping in five of 27 decks.
- Gmin stepping for the first point: 1.7 times the iterations of source stepping. KLU made
  gmin stepping take 16,431 iterations for one deck against 1,522 with Sparse.

## Planted fault

`tests/faults/precursor_uninverted.patch` gives the P side's pre-cursor pre-drivers yr where
the design has yrb, as if the N side's entry in `SIDES` had been copied. The pre-cursor term
then cancels in pad_p − pad_n: pre-shoot reads 0 dB at every h_pre at tt, the steady level at
h_pre = 8 is 1.0016 Vppd against 0.8018, and preshoot_range misses (0 dB against at least 3).
The two-tap rows still hold. The patch was applied to a copy of the repository and the bench run
there at tt (`signoff sim signoff/inseries.toml deemph --corner tt -j 1`, 84 s of CPU). As a
[[fault]] the bench runs at all three corners, about 250 s by that run, so the planted faults
and `signoff/mux4.toml` would take about 890 s against their 800 s. That is an estimate from
the run at tt, not a run of the faults.
