# Sequencer: PRBS length, pending start, idle entry, and the model's checks after mission

Three faults of `tx_sequencer` and one gap of the model bench were found by reading the RTL and
the benches. Each sequencer fault now has a logic-bench case, and each case was run in Icarus on
the sequencer as it was before the fix, on the parameters of the logic bench's run at tt. All
three failed there and pass now. The gap of the model bench was shown with a planted fault.

## A PRBS run that never ended

What failed: the case prbs_length_shorter writes CTRL.prbs_len 4 at cycle 600 of a run of length
8. The old sequencer printed "the run of length 8 never ended (4096 cycles)". In
prbs_length_longer, length 8 written at cycle 100 of a run of length 2 stretched that run to
1024 cycles, where 256 were expected.

Cause: the run's end count was computed from the live CTRL.prbs_len, and the run ended only when
the count equalled it. A shorter length written after the count had passed its new end left the
run with no end, and PRBS has no other time-out.

Fix: the sequencer keeps the run's last count in `prbs_end_count`, loaded with prbs_len × 128 − 2
on the edge that enters PRBS, and the run ends on the flop `prbs_end`, which holds count ≥ that
value, compared a cycle ahead like the other time-outs. A CTRL write during a run changes the
next run only, and CTRL reads back the new value at once. PRBS no longer has an entry in the
final-count mux of `count_last`, so no register value reaches that compare.

## A start during calibration released park for one cycle

What failed: start_during_cal writes CTRL.start in the second calibration frame. With the old
sequencer FFE_LOAD went on to MISSION, park fell for one ck312 cycle (8 UI at the old codes),
and the lane then parked again for BIAS. The case printed "park fell before the new calibration
ended" and "FFE_LOAD went on to state 4, not BIAS". restart_after_wake times WAKE out with the
monitor kept stopped and then writes CTRL.start. The old sequencer stayed in WAKE and never
reached BIAS within 753 cycles.

Cause: start was taken only in MISSION and HALT. A start written in any other state waited for
mission, so each path into mission released park first, and a lane whose WAKE had timed out
could only leave it through a late monitor or a reset.

Fix: start is taken in every state but RESET, BIAS and CAL. FFE_LOAD takes it at the end of its
count, once the codes are loaded, and goes straight to BIAS with park held. MISSION, PRBS,
IDLE_ENTRY, IDLE, WAKE and HALT take it at once. The case checks that park stays high at every
cycle from the write until MISSION, that FFE_LOAD goes to BIAS, and that mission comes 705
cycles after that BIAS.

## park and ck_en on the same edge at idle entry

What failed: idle_park_lead records the times of the last rise of park and fall of ck_en. With
the old sequencer both changed at 2344.00 ns, on one ck312 edge. The earlier check in the
testbench flagged only ck_en low while park was low, so it never saw this.

Cause: both flops were loaded from a decode of the next state, so the order at the driver was
left to the skew between the park net and the clock buffers' gates.

Fix: ck_en decodes the present and the next state and falls only where both are IDLE_ENTRY or
IDLE. Park rises on the edge that enters IDLE_ENTRY and ck_en falls on the next one, 3.2 ns
later. Every idle entry from mission in the logic bench now checks the lead.

## The model bench's checks stopped at mission

What failed: `tests/faults/prbs_check_counts_fill.patch` makes the PRBS checker count the
mismatches of its fill bytes before it locks. On the small model run of `tests/test_model.py`
(linear replica tables, a channel of one UI), the model bench as it was returned its figures
with start_mission_failures 0, PRBS checker counts of 13 (PRBS7) and 19 (PRBS15) and no bit
error in either eye, and nothing failed. Model assertions after mission and a PRBS run that never
ended were printed as notes only.

Cause: `model_tb` counted its checks once, at mission, and `benches/model.py` gated only that
count.

Fix: `model_tb` counts the checks after mission apart: each PRBS run starts, lasts exactly its
written length and locks the checker, and neither model raises an assertion after mission.
`benches/model.py` adds one failure for each pattern whose checker count differs from the bit
errors of its eye, and prints the sum as after_mission_failures. `model.run` raises
ModelChecksFailed, with its figures, when this or start_mission_failures is not zero. The model
bench then prints its figures for the rows to judge, and the lane, wake, deemph and ibis benches,
which take their codes from `model.run` through `lane.model_codes`, stop. The patched run now
fails with after_mission_failures = 2, and the test that applies the patch takes about 8 s of
CPU.

## Runs

On 21 December 2026, with the fixed RTL:

| Run | Result |
|---|---|
| `signoff sim signoff/inseries.toml logic --out build/h3/logic` (tt) | logic_failures 0 of 947 checks in 35 cases, cal_fail_flagged 4, reset_x_outputs 0 |
| `signoff sim signoff/inseries.toml model --corner tt,ss,ff -j 2 --out build/h3/model` | start_mission_failures 0 and after_mission_failures 0 at every corner; codes 16/16, 25/25, 9/10; zpu, zpd 49.97, 49.98 (tt), 50.95, 50.96 (ss), 48.84, 48.79 Ω (ff); reset_to_cal_us 2.288 |
| `signoff sim signoff/inseries.toml flow --out build/h3/flow` | setup slack +0.049 ns slow, +0.915 ns fast; hold slack +0.175 ns slow, +0.103 ns fast; 0 route DRC and 0 antenna violations |
| `signoff sim signoff/inseries.toml wake --corner ss --out build/h3/wake` | wake_ns 17.622 (clock 4.654, monitor 4.947, park 8.021) |

The worst slow-library path is still the checker's prediction and popcount into `counted`,
whose logic did not change. It lost 17 ps to the new placement (+0.066 ns before). The
sequencer's worst path runs from the calibration frame's count through the state decode into
`count` (+0.090 ns), and the new compare into `prbs_end` is not among the reported paths.
Synthesis gives 1181 cells, 257 of them flops (247 before).
