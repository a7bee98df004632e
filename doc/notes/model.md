# Real-number model

The model runs tx_digital as it is written, in Icarus, with models of everything it talks to.
`model/model_top.sv` connects the logic to `cal_model` (tx_cal), `link_model` (retimer, muxes,
driver and channel, written up with the link side), a word clock that returns through the
core's launch flop 1 ns late, and the gated-clock monitor, which toggles every 6.4 ns while
ck_en is high and stops when it falls. Every analog figure in the model is measured at the
corner it runs at, by the model bench, from the same header and cell netlist that the
transistor benches get.

## Calibration model

`model/cal_model.sv` holds, for each replica, the difference v between its integrating cap and
its hold cap. The reset sets v to 0. The first window charges the cap with the reference
current, and the second discharges it with the replica current divided by the copy ratio:

| Phase | dv/dt |
|---|---|
| cal_rst high | v = 0 |
| win1 | S / T |
| win2 | −(S / T) · s · G(code, half) · V_rep / (N · k · iref) |
| otherwise, or cal_en low | 0 |

S is the measured swing of iref over one window of T = 76.8 ns, so S / T is k · iref / C and
the capacitance never appears on its own. v is clipped where the cap would reach a rail. At the
rising edge of cal_clk the comparator decides q = 1 ("above") when −v exceeds the offset V_os,
that is when the hold cap sits above the integrating cap. q changes t_dec after the edge and
valid rises t_valid after it. valid clears t_clear after the next rising edge, so it is held
through the low phase, as the circuit holds it. A clock that falls before t_dec leaves q
unchanged and valid low.

The loop balances where the two window charges are equal:

  G_bal = N · k · iref / V_rep,

which is 1/1200 S at nominal references (N = 5, k = 1, V_rep = 0.6 V). The search keeps a bit
while the replica does not exceed G_bal · (1 + V_os / S).

For example, at tt the pull-down replica at code 17 with the half leg off conducts 0.73 % more
than G_bal. The cap ends 4.0 mV below its hold, far more than the 0.11 mV offset, so q rises
1.95 ns after cal_clk and the search clears that bit.

## Parameters

`model/cal.py` runs four short decks in the run folder, one ngspice thread each, and writes
`cal_params.svh` into it, which `cal_model` includes. The logic bench reads the same include.

| Parameter | Include name | Deck | tt |
|---|---|---|---|
| G(code, half), both replicas | `replica_table_pu`, `replica_table_pd` | cal_replica alone, 0.6 V (vref) across each path, dc sweep of the code with the half leg off, then on | 1208 Ω at code 16, half leg off (pull-down) |
| S, swing of iref over one window | `CAL_SWING_PU`, `CAL_SWING_PD` | cal_integ with its pass devices off, two cal_cmp as load, transient of one window from reset | 0.541 V |
| reset level | `CAL_RESET_PU`, `CAL_RESET_PD` | the same transient at its start | 0.316 V |
| k, current into the cap in win1 per iref | `CAL_GAIN_PU`, `CAL_GAIN_PD` | both loops closed by their cal_opamps, with the level shift and the replicas near their balance code, caps held at mid-ramp, one operating point with win1 on | 1.0036 |
| N, replica current per current out of the cap in win2 | `CAL_COPY_PU`, `CAL_COPY_PD` | the same, win2 on | 4.979, 4.981 |
| V_rep, voltage across the replica | `CAL_VREP_PU`, `CAL_VREP_PD` | the same | 0.5983 V, 0.5998 V |
| V_os, comparator offset | `CAL_CMP_OFFSET` | cal_cmp loaded by a kit inverter on q and on valid, inputs on 13 pF behind 100 Ω at 0.263 vdd; bisection over ten single decisions from ±10 mV | 0.11 mV |
| t_dec, t_valid, t_clear | `CAL_CMP_DECISION_NS`, `CAL_CMP_VALID_NS`, `CAL_CMP_CLEAR_NS` | the same, 1 mV past the offset, the slower of a rising and a falling decision | 1.95, 2.07, 0.27 ns |
| valid held through the low phase | `CAL_CMP_VALID_HELD` | the same, valid above 0.8 vdd from its rise to the next clock | 1 |

The pull-up's level shift and its two extra folds show up in V_rep and N of the pull-up, which
is why its balance sits at 1197.4 Ω against 1199.7 Ω for the pull-down at tt. The copy deck
runs each replica at the code where its table crosses 5 · iref / vref, near where the search
will end.

## Model bench

`benches/model.py` is the `model` command bench. At each corner it runs `model/cal.py`, the link
extraction of `model/link.py`, compiles `rtl/*.sv` with the model in Icarus, and runs
`model/model_tb.sv`:

1. rstb is released at 20 ns, and STATUS is read every ck312 cycle until cal_done is set with
   both cal_fail flags low, for at most 20 µs.
2. Start to mission is checked: the state reaches MISSION, park is low and ck_en high, timeout
   is clear, the driver codes equal PU_CODE and PD_CODE, both model assertion counts are zero,
   and each code lies in the range that the replica tables give (below).
3. CTRL starts a PRBS7 run of 10 240 bits (prbs_len 10), then a PRBS15 run of the same length.
   Each start calibrates again before the run.
4. After mission, each PRBS run must start, last exactly its written 1280 cycles and lock the
   checker, and neither model may raise an assertion. These checks are counted in
   after_mission_failures, apart from step 2, and the bench adds one for each pattern whose
   checker count differs from the bit errors of its eye. A run with either failure figure above
   zero raises ModelChecksFailed from model.run. The model bench still prints every figure for
   its rows, and the lane, wake, deemph and ibis benches stop before using its codes.

The expected codes are those of the logic's search run on the tables, with the balance moved
by ±V_os / S. A code one off is accepted only where the table's crossing lies within that band
of a step. The pulse response in `link_model` belongs to a code pair, so the bench writes it for
the expected codes and runs again if the search ends elsewhere.

| Figure | Meaning |
|---|---|
| reset_to_cal_us | rstb release to cal_done with both cal_fail flags low; without calibrated codes the 20 µs run length, with a note |
| code_pu, code_pd | codes found by the logic |
| zpu_model_ohm, zpd_model_ohm | driver pull-up and pull-down at those codes, from the slice tables at 0.6 V |
| start_mission_failures | failed checks of step 2 |
| after_mission_failures | failed checks of step 4 |
| prbs7_*, prbs15_* | eye height, width, bit errors and bits compared of `link.eye`, and the PRBS checker's own count |
| bits_per_cpu_s | bits simulated per CPU second of the Icarus run |

The eye has neither noise nor jitter, so its bit error count over 10 000 bits is an estimate
and no rate.

## Results

Schematic cells, no mismatch, one run of the model bench at each corner. The imped columns are
the transistor trim of the same cells (impedance calibration loop notes, Results), for
comparison.

| Corner | Balance pu, pd (Ω) | Codes pu, pd | imped codes | zpu, zpd model (Ω) | imped zpu, zpd (Ω) | reset_to_cal_us | PRBS7 eye (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1197.4, 1199.7 | 16, 16 | 16, 16 | 49.97, 49.98 | 49.97, 49.98 | 2.288 | 393.8 |
| ss | 1228.2, 1225.7 | 25, 25 | 25, 25 | 50.95, 50.96 | 50.95, 50.96 | 2.288 | 372.3 |
| ff | 1174.0, 1174.6 | 9, 10 | 9, 10 | 48.84, 48.79 | 48.84, 48.79 | 2.288 | 415.7 |

reset_to_cal_us is fixed by the sequence: 16 reset counts, 313 bias counts and six frames of
64 counts, both replicas in the same frames. start_mission_failures was 0 at every corner, and
both PRBS checkers counted no error.

With the pull-down copy drawn 1:4 (`tests/faults/replica_copy_1to4.patch`) the model measures
N = 3.99 at tt, the pull-down balances at 1498.8 Ω, the search ends at code 2 with its verify
passing, and zpd_model is 62.8 Ω, outside 46 to 54 Ω. reset_to_cal_us and start_mission do not
move, because the logic did what the replica told it.

| Part of one run | tt | ss | ff |
|---|---|---|---|
| block decks of `model/cal.py` (CPU s) | 28.8 | 22.6 | 26.5 |
| link extraction (CPU s) | 25.5 | 15.6 | 21.5 |
| Icarus run, 15.1 µs (CPU s) | 45.9 | 41.0 | 37.2 |
| whole bench with the eyes (CPU s) | 105 | 84 | 89 |

## Assertions and options

`cal_model` counts a violation, and prints it with `$error`, for a rising cal_clk while cal_en is
low, an unknown input once cal_rst has been high for 1 ns (the logic's reset drives it high),
both windows open at once, an unknown replica code while win2 integrates it, a code outside the
table, and a scale factor that is not positive. The bench counts these into
start_mission_failures up to mission and into after_mission_failures after it.

`+rep_scale_pu=F` and `+rep_scale_pd=F` multiply a replica's conductance by F, for example 0.55
or 1.45 for a replica 45 % off nominal. The module parameters REP_SCALE_PU and REP_SCALE_PD set
the same from a parent, and a testbench can also write `scale_pu` and `scale_pd` before a
calibration starts.

## Not modelled

- The replica loops' settling after a code change. The logic applies each trial code a whole
  window before win2, and the op-amp settles in under 20 ns at ss.
- Noise, mismatch and hysteresis of the comparator, and its longer decision near zero input.
  The bench runs without mismatch samples, so V_os is the systematic offset only.
- The reset's residual and the comparator's kickback, which land equally on both caps.
- The copy ratio's dependence on the replica current, since it is measured at one code near
  the balance, and the replica's conductance change between 0.6 V and V_rep.
- The bias time the loops need after cal_en rises. The logic waits 1 µs.
