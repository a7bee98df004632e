# predrv: the slice's data gates double the pre-driver energy budget

## What failed

The pre-driver was first sized for about 25 fF of slice gate. With the real slice, the first
cut (2/4 µm output inverter) gave a 95 ps edge at ss against 60 ps. Sized to meet the edge, the
50 pre-drivers with their slice gates take 5.0 mW at tt on PRBS7, against the 2.5 mW budget,
and 5.1 mW since the bench's pads swing as in the lane (`predrv-pad-load.md`).

## Cause

The slice's data pair is 7 µm NMOS and 22 µm PMOS. A rising edge draws 56 fC at tt, 47 fF at
1.2 V, and the half slice 26 fF. With 4 fF of wire per gate, the gates of 46 whole and 4 half
slices alone take 2.2 mW at a transition density of one half. Driving 50 fF with a 60 ps edge
at ss needs a 5/10 µm output inverter, whose gate and drains roughly double the switched
charge again.

## Fix

Not fixed. The output inverter is 5/10 µm (53 ps at ss), with the smallest stages ahead of it
that keep the edge. The budget needs either the larger figure or a smaller slice data pair. The
slice's own note records that a narrower pair moved its ss crossing up by 1.5 codes.

## Run that showed it

`signoff sim build/work/mux/mux.toml predrv --corner tt` (and ss, ff), which prints
predrv_lane_power_mw, and a scratch deck that integrated the gate current of one slice and one
half slice for a 50 ps edge at tt.
