# Slice bank: the pull-up step at ff with wcs rppd

## What failed

In the crossed-corner run (`crossed-corners.md`) the largest pull-up bank step above code 0 was
2.013 % of the conductance at its code at ff_wcs (fast transistors, −40 °C, 1.26 V, rppd and cmim
at wcs), against the own 2 % of replica_step_pu. The pull-down step there is 1.985 %. At ff, with
the rppd at bcs, the same bench gives 1.980 % and 1.958 %, and every other crossing stays at or
under 1.95 %. The step at code 0 is 2.06 % there, under its 3 %.

## Cause

The step is largest where the enable switches are strongest against the rppd, because every
bank leg carries an enable and the main leg has none (`slice-trim-bank.md`). Fast transistors at
−40 °C make the enables strongest, and the wcs rppd makes the poly weakest, so the bank grows
against the main leg. The trim bank note already had the ff step as the tight one at 1.98 %.

## Why it was not mended

The step falls only if the main leg grows against the bank. To bring the ff_wcs step near
1.95 % the main leg would have to be worth about 1.6 more LSB legs, 3 % more than now. Held at
code 16 for the nominal tt slice, that means a longer leg for every bank bit and the half leg as
well, in slice, slice_half and cal_replica together. By the trim bank note's figure of about 0.1
code a main unit, the ss crossing would rise from 27.25 to about 27.4, within its 28. Every trim
code, the lane, the imped and model figures and the model's tables would move with it, so it is
not a local change, and the miss is listed in `signoff/pending` under crossed-replica_step.

The trim still works there. At ff_wcs the replica crosses 1200 Ω at code 19.7, the trim ends
at codes 21 and 22 with both verifies passing, and zpu and zpd are 48.78 and 48.95 Ω. Rounded to half a step, 2.01 % leaves at most 1.01 % of
quantisation error, within the 1.5 % that the impedance budget gives it.

## Runs

`make crossed` (`benches/crossed/crossed.toml`), and `signoff sim signoff/inseries.toml
replica_sweep --corner tt,ss,ff --samples 0` for the locked corners. Schematic, 20 December 2026.
