# Crossed corners

## Crossings

The locked corners pair slow transistors with 125 °C, the low supply and the wcs passives, and
fast transistors with −40 °C, the high supply and the bcs passives. The specification's ranges
(1.14 to 1.26 V, −40 to 125 °C, and the kit's resistor and capacitor corners, which are
independent of the transistors) also allow the crossings below. Each block's bench was run
once at each of them, nominal and without mismatch, outside CI.

| Name | Transistors | rppd, cmim | vdd (V) | Temperature (°C) | vref (V) | iref (µA) |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | 1.14 | −40 | 0.606 | 99 |
| ff_hot_low | ff | bcs | 1.14 | 125 | 0.594 | 101 |
| tt_wcs | tt | wcs | 1.2 | 25 | 0.606 | 99 |
| tt_bcs | tt | bcs | 1.2 | 25 | 0.594 | 101 |
| ss_bcs | ss | bcs | 1.14 | 125 | 0.606 | 99 |
| ff_wcs | ff | wcs | 1.26 | −40 | 0.594 | 101 |

ss_cold is the locked ss corner at −40 °C, and ff_hot_low the locked ff corner at 125 °C and
1.14 V. ss_bcs and ff_wcs are the locked ss and ff corners with the opposite passives. The
references stay at the extremes of the locked corner with the same transistors, and at tt they
move with the passives as they do at ss and ff, so each crossing keeps the ±1 % reference error
that pushes the trimmed impedance away from 50 Ω. The HBT corner follows the transistors and
has no device to act on.

The corners are written in `benches/crossed/crossed.toml`, which includes
`signoff/inseries.toml` and adds the six corners, so the models, cells and benches are those of
CI. It lies outside `signoff/`, so CI never runs it, and `signoff validate` accepts it. The
locked corners are unchanged.

## Results

Schematic, nominal (`--samples 0`), from `make crossed`, run on 20 December 2026 (55 minutes on
three cores, 9,774 CPU seconds), on the circuits and logic of commit 305d84f. Bold figures miss
their row (cal_round, which holds at nominal references only, is discussed below). Rows with mismatch samples (mux4 skew and duty, zpu and zpd, the offsets) are left out
of signoff's table by `--samples 0`, so their nominal figures are given from the run logs. Two
figures give pull-up and pull-down, or 0.3 and 0.9 V, in that order.

| Bench | Figure | Row, limit | ss_cold | ff_hot_low | tt_wcs | tt_bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|
| ckbuf | delay (ps) | ckbuf_delay, ≤ 150 | 130.0 | 93.3 | 98.7 | 98.7 | 133.9 | 75.7 |
| ckbuf | phase error (ps) | ckbuf_phase, ≤ 5 | 1.78 | 0.83 | 1.31 | 1.31 | 1.23 | 1.12 |
| ckbuf | restart glitches | ckbuf_glitch, 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ckdiv | clock-to-out (ps) | ckdiv_delay, ≤ 250 | 210.1 | 130.5 | 148.7 | 148.7 | 204.3 | 107.5 |
| ckmon | period (ns) | ckmon_period, 12.7 to 12.9 | 12.80 | 12.80 | 12.80 | 12.80 | 12.80 | 12.80 |
| ckmon | wrong edges | ckmon_edges, 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ckmon | pin charge over vdd (fF) | ckmon_pin, 4.8 to 7.2 | 5.69 | 6.17 | 5.94 | 5.94 | 5.67 | 6.17 |
| retime | stable before the window (ps) | retime_setup, ≥ 150 | 335 | 489 | 464 | 464 | 323 | 557 |
| retime | stable after the window (ps) | retime_hold, ≥ 150 | 634 | 546 | 561 | 561 | 631 | 518 |
| retime | bit errors | retime_bits, 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| mux4 | y/yb skew, nominal (ps) | mux4_skew, ≤ 10 with 5 samples | 5.25 | 7.73 | 1.71 | 1.71 | 2.83 | 3.35 |
| mux4 | duty error, nominal (ps) | mux4_duty, ≤ 10 with 5 samples | 6.03 | 7.70 | 1.90 | 1.90 | 4.64 | 3.27 |
| mux4 | bit errors | mux4_bits, 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| predrv | edge at the slice gates (ps) | predrv_edge, ≤ 60 | 45.8 | 41.8 | 39.2 | 39.3 | 53.2 | 30.1 |
| replica_sweep | code crossing 1200 Ω | replica_reach, 3 to 28 | 23.6, 22.7 | 10.7, 13.0 | 22.6, 22.6 | 10.3, 10.3 | 13.9, 13.9 | 19.7, 20.9 |
| replica_sweep | largest step above code 0 (%) | replica_step, ≤ 2 | 1.871, 1.928 | 1.901, 1.850 | 1.925, 1.948 | 1.874, 1.913 | 1.745, 1.804 | **2.013**, 1.985 |
| replica_sweep | step at code 0 (%) | replica_step0, ≤ 3 | 1.91, 1.97 | 1.94, 1.89 | 1.97, 1.99 | 1.92, 1.96 | 1.78, 1.85 | 2.06, 2.03 |
| slice_rv | pull-up at code 16 (Ω) | printed | 1322, 1310 | 1104, 1098 | 1307, 1301 | 1099, 1092 | 1167, 1151 | 1259, 1257 |
| slice_rv | pull-down at code 16 (Ω) | printed | 1300, 1311 | 1138, 1147 | 1303, 1308 | 1091, 1098 | 1150, 1170 | 1277, 1280 |
| pad_cap | pad and ESD at 0.6 V (fF) | pad_cap, 180 to 220 | 197.8 | 202.6 | 199.8 | 199.8 | 202.7 | 197.1 |
| driver_cap | driver on one pad (fF) | printed | 1507 | 1606 | 1531 | 1608 | 1594 | 1552 |
| cal_opamp_loop | DC gain (dB) | opamp_gain, ≥ 60 | 65.2 | 60.2 | 64.2 | 64.5 | 61.6 | 66.0 |
| cal_opamp_loop | phase margin, PD loop (°) | opamp_pm_pd, ≥ 60 | 68.6 | 64.3 | 76.8 | 66.1 | 65.1 | **49.8** |
| cal_opamp_loop | phase margin, PU loop (°) | opamp_pm_pu, ≥ 60 | 81.4 | 71.6 | 85.4 | 72.3 | 71.6 | **54.3** |
| cal_opamp_loop | systematic offset, PD loop (mV) | opamp_offset is 3σ at tt | 0.18 | −1.08 | −0.20 | −0.19 | −0.73 | 0.00 |
| cal_opamp_settle | settling, PD and PU loop (ns) | opamp_settle, ≤ 10 | 9.53, **10.79** | 8.84, **11.70** | **10.42**, **11.37** | 7.37, 8.19 | 9.82, **13.10** | 9.84, 9.90 |
| cal_integ | swing over 76.8 ns (V) | integ_swing_ss ≥ 0.5, integ_swing_ff ≤ 0.62 | 0.532 | 0.571 | 0.509 | 0.579 | 0.585 | 0.501 |
| cal_cmp | decision (ns) | cmp_decision, ≤ 5 | 2.35 | 2.22 | 1.98 | 1.98 | 2.87 | 1.39 |
| cal_cmp | valid after the clock (ns) | cmp_valid, ≤ 5 | 2.50 | 2.33 | 2.08 | 2.08 | 3.01 | 1.47 |
| cal_cmp | valid errors | cmp_valid_errors, 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| imped | pull-up after trim (Ω) | zpu, 46 to 54 | 50.60 | 50.16 | 50.70 | 49.06 | 51.65 | 48.78 |
| imped | pull-down after trim (Ω) | zpd, 46 to 54 | 51.45 | 48.92 | 50.73 | 49.07 | 51.73 | 48.95 |
| imped | untrimmed, code 16 (Ω) | printed | 54.80, 54.37 | 45.86, 47.58 | 54.31, 54.38 | 45.62, 45.58 | 48.25, 48.26 | 52.41, 53.26 |
| imped | codes found | | 22, 20 | 10, 14 | 21, 21 | 11, 11 | 11, 11 | 21, 22 |
| imped | residual against 1200 Ω (LSB) | cal_round, ±0.5 at tt only | 1.05, 2.18 | 0.22, −1.55 | 1.06, 1.10 | −1.24, −1.21 | 2.42, 2.39 | −1.79, −1.57 |
| imped | failure flags, time-out | cal_pass, cal_timeout, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| imped | calibration time (µs) | printed | 2.23 | 2.23 | 2.23 | 2.23 | 2.23 | 2.23 |
| model | reset to calibrated codes (µs) | reset_cal, ≤ 10 | 2.288 | 2.288 | 2.288 | 2.288 | 2.288 | 2.288 |
| model | codes found on the model | | 22, 21 | 10, 14 | 21, 21 | 11, 11 | 12, 12 | 21, 22 |
| model | driver at the model's codes (Ω) | zpu_model, zpd_model, 46 to 54 | 50.60, 50.77 | 50.16, 48.92 | 50.70, 50.73 | 49.06, 49.07 | 50.93, 50.99 | 48.78, 48.95 |
| model | start-to-mission failures | start_mission, 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| model | PRBS7 eye height (mV), width (UI), estimate | printed | 376, 0.897 | 372, 0.891 | 391, 0.894 | 397, 0.894 | 370, 0.892 | 418, 0.894 |

The whole transistor lane ran at the two process-temperature crossings with `make
crossed-lane` (14 minutes on two cores, 1,654 CPU seconds). Each run simulated 215 bits of
PRBS7 at 2.5 Gb/s and h = 8 and compared 144, with the codes that the logic found on the model.
Such a run shows that the lane carries data at that corner and proves no error rate. These two
runs used the working tree of 19:23 that day, which differed from commit 305d84f in the logic's
gated-clock monitor (`rtl/toggle_monitor.sv`) and in no circuit.

| Figure | Row, limit | ss_cold | ff_hot_low |
|---|---|---|---|
| bit errors / bits compared | prbs_errors 0, prbs_bits ≥ 127 | 0 / 144 | 0 / 144 |
| far-end eye height at 3.5 dB (mVppd) | eye_height ≥ 150 (at ss) | 364.3 | 369.4 |
| far-end eye width (UI) | eye_width ≥ 0.55 (at ss) | 0.866 | 0.879 |
| energy (pJ/bit) | energy ≤ 10 (at tt) | 6.51 | 6.98 |
| codes (PU, PD) | | 22, 21 | 10, 14 |
| model's eye height against the lane's (%) | model_eye ≤ 20 (at tt) | 3.27 | 0.69 |

ami_eye prints no figure, because the IBIS-AMI model is not built yet (pending in CI too), so
`make crossed-lane` also exits non-zero.

## What failed

Nothing stopped working. Every block kept its function at every crossing: no bit error in
retime, mux4, the pre-driver or the lane, no wrong monitor edge or restart glitch, both trims
passed their verify in the transistor loop and on the model, and every impedance after trim
stayed within 46 to 54 Ω. Three own rows were missed in the nominal runs, all in the
calibration's analog blocks, and the mux4 rows were missed under mismatch. A second run of
cal_opamp_loop, cal_opamp_settle and replica_sweep at the five crossings concerned gave the
same figures to the last digit, and their logs show no simulator error.

The cal_opamp_loop and cal_opamp_settle rows of these tables come from the stand-in loops of
that time, which left out tx_cal's gate switches, cascodes and copies. Those benches are gone.
tx_cal's own loops at the crossings, on the cal_loop bench, are in `cal_opamp-crossed-corners.md`.
The mux4 figures here are those of the schematic mux. On the drawn and extracted mux, with the
pads loaded as in the lane, the nominal skew is 12.17 ps at ss_cold and 10.10 ps at ff_hot_low,
and `signoff/pending` (crossed-mux4) gives the five-sample spread (`mux4-pad-load.md`).

| Row | Worst crossing | Figure | At tt, ss, ff | What was done |
|---|---|---|---|---|
| opamp_pm_pd, opamp_pm_pu (≥ 60°) | ff_wcs | 49.8°, 54.3° | 72.6 / 79.5, 77.6 / 82.8, 60.5 / 67.2 | listed as crossed-opamp_pm (`cal_opamp-crossed-corners.md`) |
| opamp_settle (≤ 10 ns) | ss_bcs | 13.10 ns, and 10.79 to 11.70 at three more | 9.77, 17.31 (pending), 6.58 | listed as crossed-opamp_settle, beside inseries:spec:opamp_settle |
| replica_step_pu (≤ 2 %) | ff_wcs | 2.013 % | 1.902, 1.819, 1.980 | listed as crossed-replica_step (`slice-step-crossed.md`) |
| mux4_skew, mux4_duty (≤ 10 ps, 5 samples) | ff_hot_low, ss_cold | 13.7 ps skew, 14.3 ps duty error | 6.7 / 8.5, 10.1 / 13.1 (pending), 7.2 / 7.2 | reported, listed as crossed-mux4 |

The tt, ss and ff figures of the first three rows come from `signoff sim
signoff/inseries.toml cal_opamp_loop cal_opamp_settle replica_sweep --corner tt,ss,ff
--samples 0` on the same day, and match `doc/datasheet.md`. Those of the mux4 are the worst
samples that `signoff/pending` gives from the CI run.

No fix is local, so no block was changed, none was rerun at tt, ss and ff for a change, and no
row was added to `signoff/inseries.toml`. The op-amp's phase margin at ff_wcs is set by the
rppd corner of its nulling resistor, and none of the lengths tried holds 60° at both ff and
ff_wcs. The pull-up step needs a larger main leg against the bank in slice, slice_half and
cal_replica, which moves every trim figure. The mux4 cell was left as it is. The passives crossings can't become rows, because an
`at` can set the supply, the temperature or a parameter at a locked corner but not its resistor
or capacitor corner. The misses at ss_cold and ff_hot_low could be such rows, and were listed
beside the rows that already stand pending at ss instead.

The mux4's nominal skew and duty error are 7.7 ps at ff_hot_low and 5.3 and 6.0 ps at ss_cold,
against 1.7 to 4.6 ps at the locked corners. With the rows' five mismatch samples (`signoff sim
benches/crossed/crossed.toml mux4 --corner ss_cold,ff_hot_low --samples 5 -j 1`), the skew
reaches 9.1 ps at ss_cold and 13.7 ps at ff_hot_low, and the duty error 14.3 and 12.8 ps. Three
of five samples miss the duty error at each crossing, and two miss the skew at ff_hot_low. Every
sample sent its bits without error. These runs, like those of the table, netlisted the mux4
schematic of commit 305d84f with its estimated wire loads, before the drawn cell.

The cal_round rows are missed at every crossing as signoff judges them, and that is expected.
They hold at tt only, because only there do the references sit at nominal and the residual
against 1200 Ω is the rounding alone. At the crossings the ±1 % of each reference moves the
target by 2 %, 1.2 to 1.6 LSB, and the loop's own errors add up to 0.8 LSB more at ss_bcs,
where the replica sweep puts 1200 Ω at code 13.9 and the trim stops at 11 with the half leg
on. Rerun at tt_wcs and tt_bcs with the references at nominal (`--at vref=0.6 --at
iref=100e-6`), the residuals are 0.06 and 0.10 LSB and −0.23 and −0.20 LSB, within ±0.5, and
zpu and zpd are 50.04, 50.06, 49.82 and 49.84 Ω.

## Close to a limit

- integ_swing_ss: 0.501 V at ff_wcs and 0.509 V at tt_wcs against at least 0.5 V. The wcs cmim
  gives the least swing whatever the transistors (0.524 V at ss).
- opamp_gain: 60.2 dB at ff_hot_low against 60 dB.
- predrv_edge: 53.2 ps at ss_bcs, as at ss.

## The trim at ff_hot

The file also holds ff_hot, the locked ff corner at 125 °C (ff, bcs, 1.26 V, vref 0.594 V,
iref 101 µA), and one row of its own, cal_pass_pd_ff_hot: the imped bench's cal_fail_pd at most
0 in 20 mismatch samples there. `make crossed-verify` runs it. Sample 4 ends its pull-down search
at code 13 with its last compares within half a millivolt of the comparator's trip point, the
case of `cal-verify-repeat.md`. `make crossed` leaves ff_hot out.

## Commands

```
make crossed          # every block bench at the six crossings, nominal, -j 3, build/crossed
make crossed-lane     # the lane at ss_cold and ff_hot_low, -j 2, build/crossed-lane
make crossed-verify   # imped at ff_hot, 20 samples, -j 4, build/crossed-verify
```

`make crossed` runs `signoff sim benches/crossed/crossed.toml BENCHES --corner
ss_cold,ff_hot_low,tt_wcs,tt_bcs,ss_bcs,ff_wcs --samples 0 -j 3 --out build/crossed`. It exits
non-zero while any row is missed, as it does now. signoff's own table is
`build/crossed/spec/table.md`, and each run's figures are in its run.log or command.log under
`build/crossed/spec/BENCH/CORNER/`.
