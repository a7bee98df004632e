# Lane energy by block

## Supply ports

tx_lane has one supply port for each group of cells, so the lane bench can measure where the
energy goes. The groups follow the rows of the power budget in the architecture.

| Port | Cells |
|---|---|
| vdd_ckbuf | the four gated clock buffers and the always-on buffer ahead of ckdiv |
| vdd_ckdiv | ckdiv |
| vdd_ckmon | ckmon on ckq_0, the and2 on its reset, and the three dummies on the other phases |
| vdd_ser16to8 | the 16:8's standard cells |
| vdd_retime | retime |
| vdd_mux4 | both mux4, main and post |
| vdd_driver | tx_driver (pre-drivers and slices) and the pads' ESD diodes |

The lane bench feeds every port from its one supply, `vlane`, through a 0 V sense source
(`vsense_<group>`) of its own, and saves each source's current. A 1 mΩ resistor sits between
`vlane` and the sense sources (see the bench failure below). It prints `energy_pj_bit` as
before, the energy drawn from `vlane` over the 144 compared bits, and one
`energy_<group>_pj_bit` for each port over the same window. `measure.energy_split` fails the
bench when the groups miss the total by more than 0.01 %, which would mean a load outside the
sense sources. Recomputed from the saved currents of the tt and ff runs below, they agree within
1e-11 of the total.

The calibration (tx_cal) is not part of tx_lane and is powered down in mission, so no figure
here contains it. The wake bench ties every port to its one supply and drops `vdd_ser16to8`
with the 16:8, whose logic it co-simulates. It gives 17.621 ns at ss as before (`signoff sim
signoff/inseries.toml wake --corner ss`).

## Results

The figures below are from the schematic lane with the extracted mux4, PRBS7 at h = 8
(3.5 dB) and codes from the logic on the model. Each comes from `signoff sim
signoff/inseries.toml lane --corner C` on the change that added the supply ports, with the
1 mΩ resistor in place. The totals, the bit counts (0 errors in 144) and the eyes (384.1, 349.4
and 411.3 mV, 0.877, 0.833 and 0.881 UI) are those of the CI run of ec460e8 to the printed
digit. The printed groups add up to the total within their own rounding (8.553 against 8.555
at ff). The plan's figures are its estimates at the typical corner.

| Group | Plan row | Plan (pJ/bit) | tt | ss | ff |
|---|---|---|---|---|---|
| driver | driver DC and shoot-through, pre-drivers and slice gates | 3.7 + 1.0 | 6.419 | 5.651 | 7.379 |
| mux4, two | two mux4 | 0.5 | 0.467 | 0.416 | 0.528 |
| retime | retime and ckdiv | 0.5 (both) | 0.108 | 0.096 | 0.123 |
| ckdiv | | | 0.051 | 0.045 | 0.058 |
| ckbuf, five | clock buffers | 0.6 | 0.287 | 0.256 | 0.322 |
| 16:8 standard cells | 16:8 standard cells | 0.3 | 0.084 | 0.075 | 0.095 |
| ckmon, and2, dummies | none | | 0.043 | 0.038 | 0.048 |
| lane | lane | 6.6 (limit 10) | 7.460 | 6.577 | 8.555 |

The driver takes 86 % of the lane's energy at tt and is the only group above its plan, by
1.7 pJ/bit. The pre-driver's design note (`predrv-gate-energy.md`) found the 50 pre-drivers with
their slice gates at 5.0 mW on PRBS7 at tt in its block bench, 2.0 pJ/bit against the plan's
1.0, which accounts for about 1 pJ/bit of this. tx_driver has one supply, so the lane bench
can't separate the pre-drivers from the slices' DC current. Every other group is at or under its
plan row. The five clock buffers take 0.29 pJ/bit against 0.6, and the retimer
and divider 0.16 against 0.5.

## Bench failure at ff: the transient crawled

With `vlane` wired straight to the seven sense sources, the lane at ff had simulated 89 ps after
30 minutes, in steps of about 0.1 ps from the start, and signoff stopped it at its time-out. The
CI run of ec460e8, the same deck without the sense sources, took 0.32 ps and then 20 ps steps
from the start. tt and ss finished (1026 and 827 s of CPU) with the CI run's figures.

Cause: the node between `vlane` and the sense sources joined only voltage sources, so its row
in the matrix held no conductance, and at ff the solver could not hold a normal step. Fix: a
1 mΩ resistor from `vlane` to that node (`rlane`), which drops 15 µV at the lane's mean
current. Copies of the ff deck cut to 1.5 ns, run with `ngspice -b`, showed it: as it was, the
copy reached 10 ps in 4 minutes; with the resistor it finished in 43 s, in 101 time points,
the same count as a copy with a supply of its own for each group. The wake bench ties every
port to the node that `vlane` drives, so it has no such node. With the resistor the lane took
933, 809 and 1059 s of CPU at tt, ss and ff, against 843, 735 and 946 s in the CI run of
ec460e8, on a machine shared with other runs.
