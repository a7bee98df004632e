# cal_opamp: phase margin, settling and gain at the crossed corners

The crossed corners (`crossed-corners.md`) now run the op-amp rows on cal_loop, tx_cal's own
loops (`cal-loop-bench.md`), with the constant-gm bias and the other changes of
`cal-loop-margin.md`. Before that they ran on the stand-in decks.

## Figures

| Crossing | Margin pd / pu / vs (°) | Settling pd / pu / vs (ns) | Gain pd / pu / vs (dB) | Codes pu, pd |
|---|---|---|---|---|
| ss_cold (ss, 1.14 V, −40 °C, wcs) | 76.4 / 77.9 / 70.7 | 15.3 / 14.1 / 15.0 | 66.9 / 66.6 / 66.9 | 22, 21 |
| ff_hot_low (ff, 1.14 V, 125 °C, bcs) | 71.2 / 73.2 / 69.4 | 13.0 / 14.8 / 20.2 | 60.0 / 60.5 / 60.1 | 11, 14 |
| tt_wcs (tt, 1.2 V, 25 °C, wcs) | 78.8 / 80.3 / 72.2 | 16.0 / 15.5 / 16.5 | 65.3 / 65.3 / 65.2 | 21, 21 |
| tt_bcs (tt, 1.2 V, 25 °C, bcs) | 67.5 / 68.3 / 66.5 | 9.6 / 8.8 / 13.9 | 64.9 / 64.6 / 65.1 | 11, 11 |
| ss_bcs (ss, 1.14 V, 125 °C, bcs) | 71.2 / 74.1 / 71.8 | 15.6 / 20.3 / 26.2 | 59.9 / 60.1 / 58.1 | 12, 12 |
| ff_wcs (ff, 1.26 V, −40 °C, wcs) | 75.5 / 76.7 / 68.6 | 13.6 / 11.0 / 13.6 | 67.8 / 68.3 / 67.7 | 21, 22 |

Every loop keeps at least 66.5° at every crossing. ff_wcs, where the stand-in had 49.8° and
54.3° and tx_cal as drawn had 56.8°, 65.5° and 49.0°, now has 68.6° at worst, because the
constant-gm bias lowers gm1 when the wcs rppd raises the plant gain.

Settling misses the 10 ns of opamp_settle at five crossings, 20.3 ns at worst (ss_bcs, pull-up),
and only tt_bcs meets it. The level-shift loop misses its 10 ns at every crossing, 26.2 ns at
worst (ss_bcs). Both follow the ss figures (26.4 and 24.1 ns) and have the same cause
(`cal_opamp-settling-spread.md`).

The op-amp gain misses its 60 dB at ss_bcs: 58.1 dB in the level-shift loop and 59.9 dB in the
pull-down loop. ff_hot_low is just met at 60.0 dB. Both crossings run at 125 °C with bcs
passives, where the constant-gm bias gives 14.2 and 16.1 µA against 10.0 µA at tt and the
gates sit low (0.38 V level shift, 0.40 V pull-down at ss_bcs), near the bottom of the range in
which the sink cascode stays saturated. tx_cal as drawn, with the fixed bias and the old
level-shift pass, had 33.7 dB there. A sink cascode biased lower, or a longer driver, would
widen the high-gain range. Neither was tried.

At every crossing the continuous trim of `imped` still ended with both verifies passing, with
zpu from 48.78 to 51.65 Ω and zpd from 48.92 to 51.73 Ω.

## Runs

On the schematic, 21 December 2026: `signoff sim benches/crossed/crossed.toml cal_loop --corner
ss_cold,ff_hot_low,tt_wcs,tt_bcs,ss_bcs,ff_wcs --samples 0 -j 3`, the same for `imped`, and
`benches/cal_loop.py` on the circuits as drawn at ss_bcs, ff_hot_low and ff_wcs for the
comparison. The bias currents are operating points of cal_integ alone with its ibias pins held
at 0.6 V.
