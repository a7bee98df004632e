# CPU time of the benches

CPU seconds of one run of a bench at one corner, from `/usr/bin/time` around `signoff sim
signoff/inseries.toml BENCH --corner C -j 1` (which adds a few seconds of its own) or around
`ngspice -b` on a copy of the deck that `signoff sim` wrote. The machine has 8 cores and was
shared with other jobs while these were taken, and the same run then varies by about 15 %.
A mismatch sample costs as much as a nominal run, and a row with `samples = N` adds N runs at
each of its corners.

## Block benches

| Bench | Version | tt | ss | ff | How the run was made |
|---|---|---|---|---|---|
| ckbuf | both mux4 loads as instances, 226 ns, 5 ps | 1063 | | | signoff sim |
| ckbuf | one mux4 instance with m=2 | 776 | 730 | 570 | signoff sim |
| retime | 44 ns, 5 ps | 607 | | | signoff sim |
| retime | stops at 39 ns | 468 | 439 | 442 | signoff sim |
| predrv | 128 bits, 1 ps | 171 | | | ngspice on the signoff deck |
| predrv | 2 ps | 100 | 97 | 79 | signoff sim |
| mux4 | 128 bits of PRBS7, 1 ps, first cell | 294 | 397 | 269 | ngspice on the signoff deck (ss: signoff sim) |
| mux4 | 68 bits, 5 ps, mended cell | 46 | 44 | 55 | signoff sim, `--samples 0` |

Blank cells were not run. The cuts change no figure beyond what the table below shows:

| Bench | Cut | Effect on the figures |
|---|---|---|
| ckbuf | the main and post mux4 loads, which see the same clocks, data and loads, are one instance with m=2 | every figure the same at tt |
| retime | the run ends at 39 ns, after the last hold search (38.1 ns at the latest) | every figure the same at tt |
| predrv | largest step 2 ps | at tt the edge moved from 39.23 to 39.25 ps and the delay by 0.01 ps; 53.2 and 30.0 ps at ss and ff as before |
| mux4 | 68 bits and a 5 ps step, see `mux4-design.md` | within 0.13 ps at tt, ss and ff on the first cell |

KLU (`option klu`) gave no saving on the mux4 bench (56 s against 51 s at ss), whose matrix is
small, so the block benches keep the default solver. A 5 ps step on the predrv bench (45 s at
tt) moved its edge by 0.17 ps, so 2 ps was kept.

The mux4 rows have five mismatch samples at each corner, which adds about 15 runs of 45 to
55 s. The ss run with ten samples (`--samples 10`) took 504 s of CPU for its 11 runs.

## Lane

| Run | tt | How the run was made |
|---|---|---|
| replica trim and lane, Sparse | 873 (lane alone) | signoff sim, as lane.py reported it |
| lane deck rerun, Sparse | 603 | ngspice on the signoff deck |
| lane deck rerun, KLU | 435 | ngspice on the signoff deck |

The lane's profile and the solver options tried are in `lane-cpu.md`.
