# cal_opamp: phase margin and settling at the crossed corners

## What failed

In the crossed-corner run (`crossed-corners.md`) the replica loops of `cal_opamp_loop` had 49.8°
(pull-down) and 54.3° (pull-up) of phase margin at ff_wcs, fast transistors at −40 °C and 1.26 V
with the rppd and cmim at their wcs corner, against the own 60° of opamp_pm_pd and opamp_pm_pu.
At ff, with the passives at bcs, the same bench gives 60.5° and 67.2°, and every other crossing
gives at least 64.3°.

`cal_opamp_settle` missed its 10 ns at four crossings, as it already does at ss:

| Crossing | Pull-down (ns) | Pull-up (ns) |
|---|---|---|
| ss_cold (ss, 1.14 V, −40 °C, wcs) | 9.53 | 10.79 |
| ff_hot_low (ff, 1.14 V, 125 °C, bcs) | 8.84 | 11.70 |
| tt_wcs (tt, 1.2 V, 25 °C, wcs) | 10.42 | 11.37 |
| ss_bcs (ss, 1.14 V, 125 °C, bcs) | 9.82 | 13.10 |
| ss, for comparison | 13.73 | 17.31 |

## Cause

The phase margin follows the rppd corner, not the cmim corner. Two scratch corners at ff,
−40 °C and 1.26 V, one with only the resistors at wcs and one with only the capacitors at wcs,
gave 44.2° and 48.8° with the resistors alone and 69.9° and 76.5° with the capacitors alone.
The wcs rppd raises both the replica resistance, and with it the plant gain, and the 1.2 kΩ
nulling resistor. With the strong driver of ff at −40 °C, the resistor then sits further above
1/gm, the op-amp's gain flattens above the zero (`cal_opamp-rhp-zero.md`), and the crossover
moves from 112 MHz at ff to 161 to 173 MHz at ff_wcs.

The settling time grows with temperature and with the rppd corner. In the pull-up loop, 125 °C
against −40 °C with all else held takes ss from 10.8 ns (ss_cold) to 17.3 ns, and ff at 125 °C
and 1.14 V (ff_hot_low) takes 11.7 ns against 6.3 ns at ff. The wcs rppd against bcs takes tt
from 8.2 ns (tt_bcs) to 11.4 ns (tt_wcs) and ss from 13.1 ns (ss_bcs) to 17.3 ns. The first
fits the fixed 10 µA bias of `cal_opamp-settling-spread.md`, whose weak-inversion input pair
loses transconductance as it warms. The second goes with the larger nulling resistor: tt_wcs has more phase margin than tt
(76.8° against 72.6°) and a higher crossover, and still settles more slowly, so a slow
closed-loop pole near the lower Miller zero sets the tail there. That was not separated further.

## Why it was not mended

The nulling resistor cannot serve both ends of the rppd spread. A sweep of its length in copies
of the run decks gave:

| rz length (µm) | ff PD / PU (°) | ff_wcs PD / PU (°) | tt_bcs PD (°) | ss_bcs PD (°) |
|---|---|---|---|---|
| 4.4 (as built) | 60.5 / 67.2 | 49.8 / 54.3 | 66.1 | 65.1 |
| 4.0 | 59.2 / 65.8 | 59.1 / 65.9 | 62.1 | 61.6 |
| 3.6 | 55.8 / 62.2 | 64.0 / 71.7 | 57.6 | 58.0 |

None of these lengths meets 60° at both ff and ff_wcs, and a shorter resistor lowers the margin
at every bcs corner. A nulling resistor that tracks 1/gm of the driver (a triode MOS) was tried for the ss
settling and lengthened it to 18 to 23 ns. A constant-gm bias, the next step for the settling,
sets gm1 by a resistor. Made of rppd, that resistor would lower gm1 at the wcs corner, where the
margin is lost, but this was not tried. The misses are listed in
`signoff/pending` under crossed-opamp_pm and crossed-opamp_settle. At every crossing the
continuous trim of `imped` still ended with both verifies passing and zpu and zpd within
46 to 54 Ω.

## Runs

`make crossed` (`benches/crossed/crossed.toml`), then `signoff sim signoff/inseries.toml
cal_opamp_loop cal_opamp_settle --corner tt,ss,ff --samples 0` for the locked corners. The
resistor-only and capacitor-only corners and the rz sweep were scratch runs in build/, with
ngspice on copies of the decks that `signoff sim` wrote. All on the schematic, 20 December 2026.
