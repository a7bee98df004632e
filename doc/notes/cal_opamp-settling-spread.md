# cal_opamp: settling at ss misses 10 ns

## What failed

After a replica step of at least 2 % of its conductance, tx_cal's loops settle to 0.1 % in
23.0 ns (pull-down) and 26.4 ns (pull-up) at ss, against the 10 ns of opamp_settle. tt takes
13.5 and 12.1 ns and ff 7.5 and 5.6 ns. The level-shift loop, after a 2 % step of vref, takes
24.1 ns at ss, 14.6 ns at tt and 9.7 ns at ff against the 10 ns of opamp_settle_vs. The phase
margin is at least 60° in all three loops at every corner.

These are cal_loop's figures (`cal-loop-bench.md`), on tx_cal itself. Until then the row was
judged on a stand-in loop, which gave 13.7 and 17.3 ns at ss, 9.8 ns at tt and 6.6 ns at ff.

## Cause

The loop crossover is the op-amp's gm1/Cc times the plant gain gm·R of the pass device and the
replica. With a fixed 10 µA bias, gm1 of the weak-inversion input pair rises from 0.23 mS at ss
to 0.40 mS at ff, and the plant gain and the cmim corner add their own spread. The 60° margin
at ff caps the crossover there, near 60 MHz in tx_cal's pull-down loop, and the ss crossover
then lands near 20 MHz. The settling time at ss is about 0.5 over the crossover, so 10 ns needs
about 50 MHz at ss.

In tx_cal two more things slowed the loops. The pass cascode gates (vcq, vcu) sit behind tens
of kΩ of their bias diodes and carry about 1 pF of cascode gate, so every code step pulled them
and the currents of all loops on the same gate recovered over 40 ns. The pull-up loop's inn,
vpuref, is a 6 kΩ node that the op-amp's input pair kicks at every step.

## Attempts

| Attempt | Result |
|---|---|
| 1. sizing search, about 360 points, scratch loop-gain and settling runs on the stand-in, up to 150 µA | best frontier 13 to 19 ns at ss with 60 to 63° at ff |
| 2. all currents doubled, 240 µA | ss crossover 35 to 43 MHz, ff margin 43° with 1 pF |
| 3. nulling resistor as a triode NMOS or PMOS, so the zero moves with the corner | ss crossover 38 to 92 MHz, but ss settling 18 to 23 ns, because a closed-loop pole stays near the low zero and gm1/Cc still sets the tail |
| 4. constant-gm bias for the three op-amps in cal_integ, judged on tx_cal | at equal margin at ff (62°), the worst settling fell from 30.9 to 28.2 ns (pull-up at ss) and the level shift's from 46.2 to 42.6 ns; kept |

Before the fourth, every bias current was scaled by 1.22 at ss and 0.87 at ff from an ideal
source in the stand-in, which narrowed the crossover spread from 2.4 to 1.9 (pull-down) and from
2.9 to 2.3 (pull-up), and a Widlar tail on the ibias diode gave only 15 % more current at ss
than at ff.

The constant-gm bias is a beta multiplier with its start-up in cal_integ, in place of the three
iref mirrors that fed the op-amps. Its lower device runs at the input pairs' current density, so
the pairs' gm follows 1/R of its rppd. It gives 10.0 µA at tt, 11.5 µA at ss and 9.4 µA at ff,
which brings the pull-down crossover spread from 3.7 to 2.7 at the same Miller capacitor. The
rppd corner sets the resistor, so the wcs corner lowers gm1 where the margin used to be lost:
at ff_wcs the loops now have at least 68.6°, against 49.0° in tx_cal as drawn (level shift) and
49.8° on the stand-in. At 125 °C with bcs passives it gives 14.2 µA (ss_bcs) and 16.1 µA
(ff_hot_low), and there the op-amps' gain falls to 58 to 60 dB (`cal_opamp-crossed-corners.md`).

Two more changes went in with it, measured on tx_cal at each step (settling in ns at ss,
pull-down, pull-up and level shift):

| Design | tt | ss | ff |
|---|---|---|---|
| as drawn, 3.5 pF, fixed bias | 8.8, 21.3, 41.9 | 18.2, 37.6, 76.5 | 9.4, 25.5, 26.0 |
| gate switches and 4.5 pF for the margin (`cal-loop-margin.md`) | 14.7, 22.6, 50.7 | 26.6, 43.1, 85.4 | 10.8, 15.3, 35.4 |
| and 4.8 pF from vcq to vdd and from vcu to vss | 14.4, 13.7, 24.5 | 25.4, 31.7, 47.1 | 10.9, 8.1, 14.7 |
| and the constant-gm bias, 4.2 pF | 13.4, 12.4, 24.0 | 23.0, 28.2, 42.6 | 6.9, 5.6, 15.5 |
| and the level-shift pass at 24u/1u (built) | 13.5, 12.1, 14.6 | 23.0, 26.4, 24.1 | 7.5, 5.6, 9.7 |

A cap of about 1.4 pF from vpuref to vdd was also tried. It raised the pull-up margin by 6° at tt but
slowed the level shift's vref step to 42 ns, and was left out.

## Result

The design keeps 60° in all three loops and leaves the settling at ss unmet, 26.4 ns at worst.
The miss stays pending with the four attempts. The calibration does not need 10 ns: the replica
is integrated in the second window, more than 100 ns after its code changes, and the
continuous trim of `imped`, which simulates the settling after every code change, ends with
both verifies passing and zpu and zpd within 46 to 54 Ω in all 30 mismatch samples at tt, ss
and ff (run of 21 December 2026 below).

## Runs

On the schematic, 21 December 2026: `signoff sim signoff/inseries.toml cal_loop --corner
tt,ss,ff --samples 0 -j 3` before and after, `benches/cal_loop.py` on copies of the circuits
under build/h1/scratch for the steps between, and `signoff sim signoff/inseries.toml imped
--corner tt,ss,ff -j 3` with its 10 samples. Attempts 1 to 3 and the scaled-bias and Widlar
studies are the earlier scratch runs on the stand-in decks.
