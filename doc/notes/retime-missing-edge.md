# retime: a missing clock edge was judged on the wrong window

## What failed

The retime bench finds each mux window's edges with measures such as `when v(ckq_k)=vh rise=1
td=tzero`, and the expected bits and outputs with `find ... at=`. None of these was reset or
checked. A measure that found nothing kept the value it had from the window before, and one
whose clock rise was missing simply took the next period's rise, 1.6 ns later. Either way the
window was judged at the wrong time, and about half the time the bit there still matched.

## Cause

ngspice keeps a measure's old value when it fails, and a `when ... td=` measure has no upper
bound on where it looks. The bench trusted both. signoff voids a run when a failed measure's
name is used again, which covers the first case in CI but not the second, where no measure
fails.

## Fix

The check now follows the pattern of the predrv and mux4 benches. Every measure is set to a
value it cannot return before it runs (−1 for times and voltages, +1 A for the supply
averages), and a value that comes back unchanged counts as a failure. The three rises of each
window (its opening, its closing, and the rise after that, which ends the hold search) must
each lie within half a UI of where they belong: the opening rise k UI after the period's
ckq_0 rise, the others one UI after the rise before. A failure or an edge out of its slot adds
one to retime_bit_errors and to retime_missed_measures, which is printed beside it, and the
window is not judged. The margin searches count a failed max or min the same way and take it
as a change.

The real run gives the figures it gave before to every printed digit (`signoff sim
signoff/inseries.toml retime --corner tt,ss,ff -j 3`, 21 December 2026, schematic retimer with
the extracted mux4 as load):

| Figure | tt | ss | ff |
|---|---|---|---|
| retime_setup_margin_ps | 413.57 | 250.39 | 519.92 |
| retime_hold_margin_ps | 568.26 | 640.62 | 522.85 |
| retime_bit_errors, of 127 bits checked | 0 | 0 | 0 |
| retime_missed_measures | 0 | 0 | 0 |

## Run that showed it

The tt decks that `signoff sim` wrote for the old and the new bench were copied to
`build/h2/missing_edge/old` and `new`, with signoff's `.spiceinit` beside them. In each copy
the bench clock `vck1` became a PWL with the same edges but without the pulse that rises at
19.8 ns, so ckq_1 misses one rise in the middle of the checked windows. Each was then run with
`ngspice -b run.sp`:

| Printed | old bench | new bench |
|---|---|---|
| retime_setup_margin_ps | 413.57 | 413.57 |
| retime_hold_margin_ps | 568.26 | 568.26 |
| retime_change_start_ps | −1050.4 | 168.32 |
| retime_bits_checked | 127 | 121 |
| retime_bit_errors | 3 | 6 |
| retime_missed_measures | | 3 |

The new bench flags the three windows that use the missing rise (window 3 of one period, whose
hold search ends on it, and windows 0 and 1 of the next) and leaves them unjudged. The other three errors are real:
without that ckq_1 rise the retimer's nibble rank does not load, so later outputs carry stale
bits. The old bench judged the three windows on the next period's edges. It still counted the
stale bits here, but it printed a change start of −1050 ps taken from the wrong period.

Run side by side, the two copies took 629 s (old) and 668 s (new) of CPU. The check itself
takes about 3 s in either version: both control sections run on the same saved waveform took
3.3 s and 3.2 s.
