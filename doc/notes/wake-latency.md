# Wake: the monitor path takes more than the 20 ns budget

## Failure

The first run of the wake bench at ss, with tx_digital as it was, gave 27.19 ns from the wake
command to the pads within 5 % of their final levels, against the specification's 20 ns. The
clock restart took 4.65 ns, the monitor 14.55 ns and park 7.99 ns. The attempts below were run
on the deck of `signoff sim signoff/inseries.toml wake --corner ss` as it stood before the mux4
was drawn (schematic mux4, 20 ps largest step), with only the named change, and measured by
`wake.measure_wake`. With the extracted mux4 and a 40 ps step the kept version gives 24.02 ns
(`wake-bench.md`).

## Cause

The time goes into whole ck312 cycles of the logic, most of them after the gated clock is
already running. At ss, counted from the command (the ck312 rise that takes the CTRL write):

| Step | ck312 cycles | Time (ns) |
|---|---|---|
| the sequencer sees CTRL.idle clear and raises ck_en | 1 | 3.2 |
| the enable crosses ckbuf's two latches, first ckq_0 rise | | 1.45 |
| the divider needs four ckq rises for its next mon edge, plus its ripple | | 5.67 |
| mon lands 0.31 ns after a ck312 rise, so it waits for the next one | | 2.49 |
| two synchroniser flops | 1 | 3.2 |
| the monitor's registered flag (before the fix) | 1 | 3.2 |
| two settle cycles, the second loads park | 2 | 6.4 |
| the logic's clock-to-output, the muxes and driver, the first full bit | | 1.59 |

The divider in ckmon toggles mon on every fourth ckq rise, and the bench leaves it right after a
toggle, which a real idle entry can do. ck_en always falls just after a ck312 edge, so the gated
clock stops after a ck0 rise that also makes a ck312 edge, and the restart begins one ck0 period
later. The fourth rise after the restart is again one that makes a ck312 edge, and ckmon's
three-stage ripple is slower than ckdiv's one flop, so mon always lands just after a ck312 rise
and waits almost a whole cycle before the synchroniser takes it.

## Attempts

| # | Change | wake_ns at ss | Kept |
|---|---|---|---|
| 1 | as built | 27.19 | |
| 2 | `toggle_monitor` reports running in the cycle of the synchronised edge (`running = edge_seen \|\| quiet < WINDOW`), one cycle earlier, with the same stop detection | 23.99 | yes |
| 3 | ckmon held in reset while ck_en is low (its rstb from the kit's sg13g2_and2_1 of rstb and ck_en), on a copy of the ss run's lane netlist, with attempt 2 | 17.59 | yes |

Attempt 2 is in `rtl/toggle_monitor.sv`, with its own testbench (`tests/cases/toggle_monitor_tb.sv`,
run by `tests/test_wake.py`, which fails on the previous monitor). The flag still falls on the
same clock edge after the last input edge as before, so idle entry and the wake time-out behave
as they did, and park still falls exactly two cycles after the flag rises, which the logic
bench's wake case checks. With the change, `signoff sim signoff/inseries.toml logic` gave 0
failed checks, 4 flagged calibration failures and 0 unknown outputs, with the wake, wake
time-out and idle entry time-out cases passing.

The settle count of two cycles after the monitor is the plan's (the architecture's Modes section:
wake raises ck_en, waits for the monitor, then releases park after two ck312 cycles), and the logic bench
holds park to it, so it was left alone. The two synchroniser flops stay, because mon crosses from
the gated clock and lands within 0.3 ns of a ck312 edge.

## Fix

Attempt 3 is now in `circuits/tx_lane.sp`. Held in reset through idle, ckmon toggles mon on the
first ckq rise after the restart (as after power-up), and mon lands about 0.9 ns before a ck312
rise, which takes it two cycles earlier than in attempt 2. One kit and2 gate between rstb, ck_en
and ckmon's rstb does it. ckmon also drops mon as ck_en falls, an extra edge that idle entry
already waits out. The behavioural monitors of the logic bench (`benches/logic_tb.sv`) and of the
model (`model/model_top.sv`) follow it: mon is held low while ck_en is low, and its first edge
comes a fixed CKMON_FIRST_NS after ck_en rises, then every 6.4 ns. With the change, the wake bench
(its logic delay then the bare clock-to-output of one flop, `wake-routed-delay.md`) gave 17.62 ns at
ss (clock 4.65, monitor 4.95, park 8.02 ns), `signoff sim signoff/inseries.toml logic` gave 0
failed checks, 4 flagged and 0 unknown outputs, and the model bench at tt was unchanged
(reset_to_cal 2.288 us, codes 16 and 16).
