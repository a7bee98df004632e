# De-emphasis bench

`benches/deemph.py` measures the FFE's de-emphasis on transistors. For every setting h from 0 to
15 it builds the driver of both sides with `circuits/driver_netlist.py`, drives its pre-drivers
from bench sources, and takes the differential level at the pads into the 100 Ω far-end load.
The de-emphasis of a setting is its transition swing over its steady swing, in dB.

## Deck

| Part | Source |
|---|---|
| models, temperature, vdd | `$SIGNOFF_HEADER` |
| predrv, slice, slice_half, pad | `$SIGNOFF_NETLIST` (or `--cells`) |
| tx_driver at setting h | written by `circuits/driver_netlist.py` into the setting's folder |
| mux outputs ym, ymb, yp, ypb | static bench sources behind 100 Ω |
| PU and PD codes | static bench sources behind 100 Ω, at the codes of the model bench |
| pads | the pad cell on each line on the driver's supply, and a far-end pad cell on each line on its own supply |
| load | 50 Ω from each line to a 1 pF common-mode capacitor |

The codes are those that tx_digital finds on the real-number model at the same corner. The
bench calls `model_codes` of the lane bench, which runs the model bench in the subfolder
`model/` of the run folder on the same header and cells. `--codes PU PD` sets them instead. The
bench's cell list is the one that the model bench needs, which also covers the driver.

## How a level is taken

A level is the DC level pad_p − pad_n at an operating point (`op`) with every input static.
Each setting has its own deck and run folder (`h00` to `h15`), and each deck takes four
operating points, one per state of the main bit and the previous bit (the post mux's bit):

| State | ym | yp | Kind |
|---|---|---|---|
| high | 1 | 1 | steady |
| low | 0 | 0 | steady |
| rise | 1 | 0 | transition |
| fall | 0 | 1 | transition |

ymb and ypb are the complements. The steady swing is high minus low and the transition swing is
rise minus fall, so both signs enter every figure:

  deemph(h) = 20 · log10((V_rise − V_fall) / (V_high − V_low))

The bench prints each setting as `deemph_h00_db` to `deemph_h15_db`, and three figures:
`deemph_max_db` is the figure at h = 15, `deemph_step_db` the largest difference between
neighbouring settings in magnitude, and `deemph_zero_db` the magnitude at h = 0. The bench fails
when a level is missing, repeated or unreadable, when a deck does not reach its last line, and
when a swing is not positive (the pads not following the main bit). The arithmetic is in
`deemphasis_db` and `figures`, with tests in `tests/test_deemph.py`.

Without help, the second operating point of a deck was still in gmin stepping after five
minutes, so each deck sets `rshunt=1e12`. A 1 TΩ shunt on every node moves no printed level at
h = 15 against 100 TΩ, and 10 GΩ moves them by 1 µV. With the shunt, one deck holding all 16
settings also converged, but its four operating points took 192 s of CPU, against 75 to 87 s
for the 16 small decks. A transient of that deck through the four states took 155 s.

The ngspice logs carry the kit rppd model's warning that a terminal's voltage is above its vmax,
as the model bench's own block decks do.

## Results

Schematic, from `signoff sim signoff/inseries.toml deemph --corner C -j 1` at tt, ss and ff on
20 December 2026. The codes were 16/16 at tt, 25/25 at ss and 9/10 at ff (pull-up/pull-down).
The ideal column is 20 · log10(24 / (24 − h)).

| h | ideal (dB) | tt (dB) | ss (dB) | ff (dB) | tt steady (Vppd) | ss steady (Vppd) | ff steady (Vppd) |
|---|---|---|---|---|---|---|---|
| 0 | 0.00 | 0.0000 | 0.0000 | 0.0000 | 1.2018 | 1.1324 | 1.2758 |
| 1 | 0.37 | 0.3686 | 0.3671 | 0.3691 | 1.1518 | 1.0856 | 1.2228 |
| 2 | 0.76 | 0.7538 | 0.7506 | 0.7549 | 1.1019 | 1.0387 | 1.1696 |
| 3 | 1.16 | 1.1568 | 1.1523 | 1.1584 | 1.0519 | 0.9917 | 1.1165 |
| 4 | 1.58 | 1.5798 | 1.5738 | 1.5819 | 1.0019 | 0.9448 | 1.0634 |
| 5 | 2.03 | 2.0244 | 2.0172 | 2.0269 | 0.9519 | 0.8978 | 1.0103 |
| 6 | 2.50 | 2.4933 | 2.4848 | 2.4963 | 0.9019 | 0.8507 | 0.9571 |
| 7 | 3.00 | 2.9889 | 2.9793 | 2.9923 | 0.8519 | 0.8036 | 0.9040 |
| 8 | 3.52 | 3.5149 | 3.5041 | 3.5187 | 0.8018 | 0.7565 | 0.8509 |
| 9 | 4.08 | 4.0747 | 4.0629 | 4.0788 | 0.7518 | 0.7094 | 0.7977 |
| 10 | 4.68 | 4.6735 | 4.6606 | 4.6779 | 0.7017 | 0.6622 | 0.7446 |
| 11 | 5.33 | 5.3164 | 5.3028 | 5.3212 | 0.6516 | 0.6150 | 0.6914 |
| 12 | 6.02 | 6.0113 | 5.9967 | 6.0164 | 0.6015 | 0.5678 | 0.6382 |
| 13 | 6.78 | 6.7664 | 6.7512 | 6.7717 | 0.5514 | 0.5205 | 0.5851 |
| 14 | 7.60 | 7.5940 | 7.5780 | 7.5996 | 0.5013 | 0.4733 | 0.5319 |
| 15 | 8.52 | 8.5085 | 8.4920 | 8.5143 | 0.4512 | 0.4260 | 0.4787 |

The transition swing is the same at every setting of a corner: 1.2018 Vppd at tt, 1.1324 at ss
and 1.2758 at ff.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| deemph_max_db | 8.5085 | 8.4920 | 8.5143 | at least 6 |
| deemph_step_db (h = 14 to 15) | 0.9145 | 0.9140 | 0.9147 | at most 1.5 |
| deemph_zero_db | 0.0000 | 0.0000 | 0.0000 | at most 0.25 |

The triode switches take 0.011 dB off the ideal at h = 15 at tt, 0.027 dB at ss and 0.005 dB at
ff (0.009, 0.024 and 0.004 dB at h = 12), less than the architecture's estimate of 0.07 to
0.2 dB. At ss, h = 12 gives 5.997 dB, just under 6 dB, so the range row rests on h = 13 and
above, as planned. At h = 0 no slice takes the post cursor, so the steady and transition levels
agree to the printed digit, and the row holds the netlister to leaving no post instance there.

## Run time

A run took 167 s of CPU at tt, 172 s at ss and 183 s at ff (`/usr/bin/time` around `signoff
sim`), of which the model bench took 80 to 90 s and the 16 decks 82 to 87 s.

With the pre-cursor tap the bench also prints every h_pre at h_post = 0 and three settings with
both taps on, with one DC sweep a setting (`deemph-precursor.md`). The figures above are those
of the two-tap bench.
