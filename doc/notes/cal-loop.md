# Impedance calibration loop

## Design

tx_cal trims the pull-up and the pull-down replica at the same time, each in its own loop. A
cal_opamp holds its replica at 0.6 V through a pass device in cal_integ: the pull-down replica's
pad node at vref, the pull-up replica's at vdd − vref. The level shift that makes vdd − vref is a
third cal_opamp holding vref across R1 of cal_vshift, with the current copied 1:1 through the
matched R2 from vdd.

Each pass device has a 1:5 copy behind a matched cascode, so the copy sees the pass device's Vds.
The copy feeds wide-swing cascoded folds, and every current that reaches an integrating cap comes
from a cascoded output whose reference has the same Vds. The pull-up current is folded twice so
that both loops use the same two outputs.

The three op-amps take their bias from a constant-gm loop in cal_integ (a beta multiplier on an
rppd, with a start-up), not from iref. Its lower device runs at the op-amps' input-pair current
density, so their gm follows 1/R of the rppd and the loops' crossover spreads 2.7 times from ss
to ff instead of 3.7 times. The cascode gates of the pass devices (vcq, vcu) carry 4.8 pF each
to their own rail, because every code step pulls them through the cascodes' gate capacitance
and they sit behind tens of kΩ. Without the caps the loops coupled through them, and the pull-up
and level-shift loops took 23 and 51 ns to settle at tt.

One decision takes two calclk periods. In the first high phase (win1) iref is sourced into the
cap. In the second (win2) the replica current divided by five is sunk from it, over the same
76.8 ns. The cap ends below its starting level when the replica conducts more than
vref / (5 iref), which is 1200 Ω at the nominal references, and C and T cancel. The StrongARM
reads the sign in the low phase, and q high means the replica conducts more than the target
("above"). The search keeps a bit while q is low.

Each comparator also raises valid once its two StrongARM outputs differ, that is once it has
decided. valid holds through the low phase and clears at the next rising edge of clk, so the
logic reads q and valid together and knows that q is a new decision. A comparator that does not
decide leaves valid low and the logic's frame times out. Each of two NANDs takes one output
directly and the other through an inverter whose threshold (0.52 V at tt) lies below the NAND's
(0.59 V), so two equal outputs never count as a decision, whatever their level, and both
outputs carry the same load.

The replicas are integrated in the second window, not the first, because the logic changes the
trial code right after the compare. That leaves the replica loops more than 100 ns to settle
before their current counts. A pull-up or pull-down step of eight codes settles within about
40 ns at ss with the kit op-amp.

The comparators compare each integrating cap with a hold cap of about the same size, reset from
the same node through an equal switch. The comparator's kickback and the reset's charge
injection then land equally on both inputs. The reset level (2/7 of vdd from a 35 Ω divider)
must still settle within the reset, because it is where both ramps of the next frame start
(`cal-reset-memory.md`).

## Ports

tx_cal: `vref iref en win1 win2 rst clk pub_0 .. pub_4 pd_0 .. pd_4 halfb half qpu qpd valid_pu valid_pd vdd vss`

| Port | Function |
|---|---|
| vref, iref | bench references, 0.6 V and 100 µA into the pin |
| en | high enables, low powers the loops down and leaves only the iref pin's current |
| win1, win2 | first and second integration windows, high active |
| rst | resets the integrating and hold caps, high active |
| clk | comparator clock, decides on the rising edge |
| pub_k, pd_k | replica codes, as in the slice (pub active low) |
| halfb, half | replica half legs, on while halfb is low and half is high |
| qpu, qpd | decisions, high when the replica conducts more than the target, held until the next compare |
| valid_pu, valid_pd | high from the comparator's decision until the next rising edge of clk, low with no decision |

cal_integ: `iref en win1 win2 rst gpd gpu gvs xpd xpu xvs vpuref ibpd ibpu ibvs vpd hpd vpu hpu vdd vss`.
gpd, gpu and gvs take the op-amp outputs, xpd, xpu and xvs are the held nodes, vpuref is the
level shift's output node, ibpd, ibpu and ibvs source the constant-gm bias into the op-amps'
ibias pins (10.0 µA at tt, 11.5 µA at ss, 9.4 µA at ff), and
vpd, hpd, vpu and hpu are the integrating and hold caps. cal_cmp: `inp inn clk q valid vdd vss`,
q high when inp is above inn at the rising edge of clk, valid as above. cal_vshift:
`sense out vdd vss`.

A disabled cal_opamp holds its output at vss, which would turn the PMOS pass devices fully on.
cal_integ therefore cuts the pull-down and level-shift gates off through transmission gates and
pulls them to vdd while en is low.

## Timing

All phases are on the ck312 grid (3.2 ns). A frame is 64 counts, two calclk periods.

| Phase | High during counts | Time in the frame (ns) |
|---|---|---|
| win1 | 0 to 23 | 0 to 76.8 |
| win2 | 32 to 55 | 102.4 to 179.2 |
| clk | 57 and 58 | 182.4 to 188.8 |
| rst | 59 to 63 | 188.8 to 204.8 |

rst falls at the edge where win1 of the next frame rises. q and valid can be read from count
60 on and hold until clk rises again.

## Sizing

The copy ratio N is 5 and the reference ratio k is 1, so each integrator moves 100 µA. The cap is
7.2 pF of cap_cmim and about 6 pF of NMOS and PMOS gate capacitors. The MOS share does not
follow the cmim corner, which narrows the swing spread between ss and ff to 6 %. The pass
devices' gates load the op-amps with about 1.8 pF (pull-down and pull-up) and 0.6 pF (level
shift, 24 µm / 1 µm a side). The pull-down and level-shift gates sit behind transmission gates
of 24u/48u and 6u/12u, wide enough that their pole lies above 1 GHz at ff. The op-amp's Miller
capacitor is 4.2 pF for these loads (`cal-loop-margin.md`).

R2 of cal_vshift is 1.1 % shorter than R1. The wide-swing folds run their outputs 0.5 to 0.8 %
high, and the pull-up path has two more of them than the reference path, so R2 takes that up.

## Results

### Loops

`cal_loop` (`cal-loop-bench.md`) on tx_cal at the codes the trim finds, schematic, `signoff sim
signoff/inseries.toml cal_loop --corner tt,ss,ff --samples 0 -j 3`, 21 December 2026. The
replica step is one code and the half leg, 2.14 to 2.52 % of the conductance, and the
level-shift step is 2 % of vref.

| Figure | tt | ss | ff |
|---|---|---|---|
| codes, pull-up / pull-down | 16 / 16 | 25 / 25 | 9 / 10 |
| phase margin, pull-down / pull-up / level shift (°) | 73.2 / 74.5 / 69.0 | 80.1 / 81.6 / 74.8 | 61.2 / 62.5 / 61.0 |
| crossover, pull-down / pull-up / level shift (MHz) | 37 / 40 / 35 | 21 / 19 / 22 | 57 / 67 / 50 |
| op-amp gain in the loop, pull-down / pull-up / level shift (dB) | 65.1 / 65.0 / 65.2 | 61.2 / 60.8 / 61.4 | 67.2 / 67.8 / 67.4 |
| 0.1 % settling, pull-down / pull-up / level shift (ns) | 13.5 / 12.1 / 14.6 | 23.0 / 26.4 / 24.1 | 7.5 / 5.6 / 9.7 |
| the same at the integrator outputs, pull-down / pull-up (ns) | 16.4 / 17.3 | 27.4 / 31.7 | 9.5 / 11.1 |

The settling misses its 10 ns at tt and ss (`cal_opamp-settling-spread.md`). The trim leaves
more than 100 ns between a code change and the window that integrates it, so the trim is not
affected, as the runs below show.

### Balance and trim

Schematic, kit op-amp and replica, ideal-resistor replicas for the balance points. The target is
vref / (5 iref) at each corner's references.

| Corner | Target (Ω) | Pull-down balance (Ω) | Pull-up balance (Ω) | Swing (V) | Reset left, full swing (mV) |
|---|---|---|---|---|---|
| tt | 1200.0 | 1201.0 | 1197.9 | 0.541 | 0.8 |
| ss | 1224.2 | 1225.2 | 1226.4 | 0.524 | 4.1 |
| ff | 1176.2 | 1176.8 | 1175.6 | 0.554 | 0.02 |

The reset figure is the difference between the integrating and the hold cap after a reset from
the full swing. It scales with what the previous decision left, so a decision one code from the
target leaves well under 0.1 mV.

cal_cmp at 0.263 vdd common mode, 13 pF and 100 Ω on each input: offset 2.9 mV sigma over ten
mismatch samples at tt (7.9 mV at 3 sigma), hysteresis under 0.5 mV. 1 mV past the offset it
decides in 1.98 ns at tt, 2.87 ns at ss and 1.39 ns at ff, and valid follows about 0.1 ns after
q (2.08, 3.01 and 1.47 ns after clk). valid held through every low phase and cleared at the
next rising edge of clk, and with both inputs at vdd, where the input pair is cut off, it stayed
below 10 mV over two clocks.

The imped bench runs the trim as one transient, from the release of rstb to the end of the
verify frame, with tx_digital on Icarus (d_cosim) driving tx_cal through dac_bridges and 100 Ω
and reading q and valid through adc_bridges. It then measures the driver's p side at h = 8 with
the pad at 0.6 V, at the logic's codes and at code 16. Without mismatch:

| Corner | zpu (Ω) | zpd (Ω) | zpu, code 16 (Ω) | zpd, code 16 (Ω) | Codes pu, pd | Residual pu, pd (LSB) |
|---|---|---|---|---|---|---|
| tt | 49.97 | 49.98 | 49.97 | 49.98 | 16, 16 | -0.05, -0.03 |
| ss | 50.95 | 50.96 | 57.09 | 57.17 | 25, 25 | 1.75, 1.64 |
| ff | 48.84 | 48.79 | 43.79 | 44.52 | 9, 10 | -1.41, -1.50 |

These match the earlier bench, which set each trial code from the simulator and started every
decision from an operating point, to 0.01 Ω and 0.02 LSB. No run raised cal_fail or timed out.
cal_time_us, from the rise of cal_en to the end of the verify frame, is 2.230 µs at every corner
(313 bias cycles and six frames of 64).

The residual is the replica's distance from 1200 Ω with its half leg on, in steps of its bank,
positive when its resistance is above 1200 Ω. At ss and ff most of it is the corner's references,
which put the target at 1224 Ω and 1176 Ω.

Ten mismatch samples at each corner (seeds 1 to 10) on the earlier bench, lowest to highest and
the sigma:

| Figure | tt | ss | ff |
|---|---|---|---|
| zpu (Ω) | 49.24 to 51.52, 0.72 | 50.30 to 52.26, 0.59 | 48.02 to 50.60, 0.81 |
| zpd (Ω) | 49.26 to 50.80, 0.57 | 50.37 to 51.70, 0.54 | 47.98 to 49.68, 0.70 |
| zpu at code 16 (Ω) | 49.87 to 50.14, 0.08 | 56.96 to 57.30, 0.10 | 43.71 to 43.94, 0.07 |
| zpd at code 16 (Ω) | 49.95 to 50.08, 0.04 | 57.10 to 57.31, 0.06 | 44.50 to 44.61, 0.04 |
| pull-up code | 14 to 17 | 23 to 26 | 7 to 10 |
| pull-down code | 15 to 17 | 24 to 26 | 9 to 11 |
| residual pu (LSB) | -1.19 to 1.96, 0.97 | 1.01 to 3.70, 0.79 | -1.92 to 0.59, 0.81 |
| residual pd (LSB) | -0.97 to 1.36, 0.77 | 0.74 to 2.92, 0.77 | -2.58 to -0.24, 0.89 |

All 60 values are inside 46 to 54 Ω. Against the stretch band of 48 to 52 Ω, one ss pull-up
(52.26 Ω) and one ff pull-down (47.98 Ω) fall outside, each carrying the 2 % of its corner's
references.

No sample raised cal_fail. The spread after trim is the loop's own (mirrors, op-amp and
comparator offsets) plus the replica's mismatch against the driver, which the search cannot see.

With the constant-gm bias, the wider gate switches, the cascode gate caps, 4.2 pF and the new
level-shift pass, the continuous bench ran with its ten samples at each corner (`signoff sim
signoff/inseries.toml imped --corner tt,ss,ff -j 3`, schematic, 21 December 2026). The kit draws
mismatch in netlist order, so a seed does not pick the same draw as on the earlier bench, and
only the spreads compare.

| Figure | tt | ss | ff |
|---|---|---|---|
| zpu (Ω) | 48.53 to 50.72, 0.69 | 49.67 to 51.60, 0.59 | 47.22 to 49.70, 0.79 |
| zpd (Ω) | 49.27 to 50.79, 0.54 | 50.33 to 51.63, 0.36 | 48.01 to 49.69, 0.60 |
| zpu at code 16 (Ω) | 49.90 to 50.06, 0.05 | 57.00 to 57.19, 0.06 | 43.74 to 43.88, 0.04 |
| zpd at code 16 (Ω) | 49.91 to 50.10, 0.06 | 57.06 to 57.35, 0.08 | 44.48 to 44.64, 0.05 |
| pull-up code | 15 to 18 | 24 to 27 | 8 to 11 |
| pull-down code | 15 to 17 | 24 to 26 | 9 to 11 |
| residual pu (LSB) | -2.01 to 1.12, 0.89 | -0.20 to 2.90, 0.89 | -3.15 to -0.43, 0.92 |
| residual pd (LSB) | -1.19 to 1.17, 0.77 | 0.76 to 2.83, 0.63 | -2.85 to -0.34, 0.80 |

All 60 values are inside 46 to 54 Ω, and no sample raised cal_fail or timed out. Three ff
pull-ups fall below the 48 Ω of the stretch band (47.22 Ω at worst). The nominal runs give the
same codes and impedances as before to 0.01 Ω (tt 49.97 and 49.98 Ω, ss 50.95 and 50.96 Ω, ff
48.84 and 48.79 Ω).

The continuous bench has been run with three samples at tt (seeds 1 to 3): zpu 49.30 to 50.87 Ω,
zpd 49.30 to 50.73 Ω, codes 15 to 17 on both sides, residuals −0.88 to 0.88 LSB (pull-up) and
−0.88 to 1.36 LSB (pull-down), no cal_fail and no time-out. One run takes about 21,400 time
points and 240 to 290 CPU seconds on a shared machine (see `imped-step.md`).

With en high the calibration draws 9.5 mA at tt, 7.3 mA of it in the reset divider. With en low
it draws 0.65 µA besides the 100 µA that the iref pin sinks (0.37 µA before the constant-gm
bias).

## Not covered

The trim now runs in one transient with the logic closing the loop, so the op-amp settling after
each code change, the reset and what each decision leaves to the next are in it. The driver and
the replica conductances after the trim come from transient segments in which the bench offsets
cal_en and the replica lines with series sources, because an operating point after the
co-simulation loses the logic (see `imped-cosim-op.md`). Only the p side of the driver is in the
deck, since only pad_p is measured. The comparator's offset was sampled at tt only. An imped
run took 47 to 72 CPU seconds of ngspice in the ten-sample runs above. The op-amp loops' margin
and settling are judged at nominal only, without mismatch.
