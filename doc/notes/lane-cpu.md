# Lane: where the CPU time goes

The whole transistor lane at tt simulates 215 bits (85.85 ns) with a 20 ps largest step. Its
matrix has 10218 equations, and ngspice spends most of the run evaluating devices. We found
this with ngspice's `rusage all` after the transient, on a hand copy of the deck that `signoff
sim signoff/inseries.toml lane --corner tt` wrote (replica trim codes 16 and 16), rerun with
`ngspice -b` in a folder of its own. The figures below come from `benches/measure.py` on each
rerun's waveform, computed as the lane bench does.

## What the lane contains

| Part | MOSFETs | Other devices | Equations it adds |
|---|---|---|---|
| ser16to8 (kit standard cells) | 642 | | about 2200 |
| retime | 440 | | |
| ckbuf, five | 315 | | |
| mux4, two | 204 | | |
| driver, 25 slices a side in 3 instances each, with pre-drivers | 208 | 284 rppd | about 2400 |
| ckdiv | 27 | | |
| pads | | 4 ESD diodes | |
| channel ladder | | 1322 R, 650 L, 744 C, 25 K, 2 ideal lines | about 2000 |

Every MOSFET is a PSP instance, and every instance is evaluated at every Newton iteration,
whether it switches or not. A slice instance with a multiplier costs one evaluation, so the 50
slices cost as much as 6. The equation counts are what the matrix lost when that part was
replaced by its stand-in in a 30 ns copy of the run.

## Profile

The run takes 6660 time points (442 of them rejected) and 27867 iterations, 4.2 a point, plus
1399 for the operating point:

| Part of the run | Sparse (s) | KLU (s) |
|---|---|---|
| operating point | 36 | 5 |
| device load | 446 | 382 |
| matrix factor | 71 | 19 |
| matrix solve | 23 | 6 |
| truncation error | 12 | 10 |
| whole run, CPU | 603 | 435 |

Device load is 80 % of the transient. In the 30 ns copies, one load took 14.3 ms with every
part in transistors, 10.2 ms with the 16:8 as its stand-in and 13.5 ms with the driver as its
stand-in, so the 16:8 is close to 30 % of the load, about its share of the MOSFETs, and the
slices are a few percent. The channel stand-in saved no load time. Runs on this machine vary by
about 15 % in CPU seconds with the load from other jobs, so only the larger of these shares is
firm. The signoff run that wrote the deck took 873 s for the same 215 bits on a busier machine.

## Solver options

Each option was added to the deck's `.control` section ahead of `tran`, with everything else
unchanged:

| Options | CPU (s) | Time points, rejected | Iterations | Errors | Eye height (mV) | Eye width (UI) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|
| none (Sparse, trap) | 603 | 6660, 442 | 27867 | 0 / 144 | 384.62 | 0.8774 | 7.3212 |
| `option klu` | 435 | 6660, 442 | 27867 | 0 / 144 | 384.62 | 0.8774 | 7.3212 |
| KLU, `method=gear` | 820 | 9777, 1797 | 39810 | 0 / 144 | 383.54 | 0.8732 | 7.2997 |
| KLU, `reltol=2e-3` | 490 | 5778, 146 | 24165 | 0 / 144 | 385.17 | 0.8787 | 7.3172 |
| KLU, `chgtol=1e-13` | 424 | 5772, 144 | 24606 | 0 / 144 | 384.73 | 0.8784 | 7.3192 |
| KLU, `option interp` | 534 | 6660, 442 | 27867 | no alignment | | | |

KLU takes exactly the same time points and gives the same figures to the last printed digit,
and it cuts the factor and solve time by a factor of 3.7 and the operating point by 7. Gear
takes more points and moves the eye. A looser `reltol` or `chgtol` saves 12 to 13 % of the
iterations, but both move the eye height and width in the third digit, so neither was taken.
With `interp` the written waveform held only its first 6.2 ns (6211 rows at the 1 ps output
step), so the bench could not align the bits. The deck already saves only the five vectors it
writes, and `rshunt` was not tried.

`benches/lane.py` now puts `option klu` in the lane deck. The lane has no `.noise` analysis and
no HBT, where KLU is known to fail in this kit. With KLU the lane costs about 2 CPU seconds a
simulated bit on this machine (435 s for 215 bits), against 2.8 s with Sparse. The largest step
stays 20 ps. What remains is device evaluation, so the next saving would have to come from
fewer iterations or fewer transistors, and every option that reduced the iterations moved a
figure.
