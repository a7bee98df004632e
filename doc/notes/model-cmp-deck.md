# Model: comparator deck over its CPU budget

## What failed

The first comparator deck of `model/cal.py` found the offset as the cal_cmp block bench does,
from a slow ramp up and down (±10 mV over 0.8 µs each way, a decision every 10 ns), and then
timed q and valid over a 110 ns transient at a 10 ps step. It took 83 CPU s at tt, over the
60 s that the four model decks together may use at one corner, and the model bench runs at
every corner and again inside the lane bench.

## Cause

The ramp needs 160 decisions to resolve 0.25 mV, and each costs a whole clock period of
transient with 13 pF inputs. The timing run spent 80 ns settling inputs that settle in 13.

## Fix

The offset is now a bisection over ten single decisions from ±10 mV, 8.5 ns of transient each,
which resolves 20 µV. The timing run is 50 ns with three clocks: below, above, below, each input
step 13 ns (ten time constants) ahead of its clock. The deck takes 13 CPU s at tt and the four
decks 22 to 28 s per corner. The bisection reads a first decision after an operating point,
so it does not see the small hysteresis that the ramp averages out. The two differ by 0.1 mV
at tt (0.11 mV against 0.0007 mV from the ramp), which is 0.02 % of the swing.

A second fault showed on the way: vectors made by `let` after the `op` that started the deck
were not found once a `tran` had made a new plot, so the loop ended after one pass. The deck
now makes every vector it changes before the first analysis, and takes the common mode and the
supply from `.csparam`.

## Run that showed it

`model/cal.py` at tt with the signoff header and cell netlist, CPU from the child processes.
