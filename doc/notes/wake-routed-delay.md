# Wake: the routed logic delay costs a ck312 cycle

## Failure

The wake bench gave tx_digital's outputs the bare clock-to-output of one sg13g2_dfrbpq_1
(390 ps at ss) and sampled mon at the ck312 port. The routed tx_digital is later: at the slow
library with no derate, ck_en rises 1.171 ns and park falls 1.195 ns after the ck312 rise at the
block's port (four levels of clock tree, then the flop, an inverter and an output buffer), and
the synchroniser's first flop takes mon 0.336 ns after that rise (its clock latency less the
input buffer and setup). With those delays in the bench, `signoff sim signoff/inseries.toml wake
--corner ss` gave 21.25 ns against the specification's 20 ns (clock 6.255, monitor 6.546, park
8.449 ns).

## Cause

Two sampling points sit on the wake path. ckbuf's resync latch takes ck_en at a ck0 fall, and
the synchroniser takes mon at a ck312 rise. With 390 ps, ck_en reached ckbuf just before a ck0
fall, the first gated ck0 rise was one on which ck312 falls, and mon landed about 0.9 ns before
a ck312 rise. With the routed delay, ck_en arrives 0.67 ns after that ck0 fall, the first gated
rise comes 1.6 ns later and makes a ck312 rise, and mon, which trails the gated rise by 0.85 ns
where the ck312 rise trails the same ck0 rise by 0.28 ns, lands 0.37 ns after the sampling
point. The synchroniser takes it a whole cycle later. The bench had passed because its logic
delay put ck_en on the favourable side of the ck0 fall, with no margin.

## Attempts

| # | Change | wake_ns at ss | Margins at ss |
|---|---|---|---|
| 1 | as built, routed delays in the bench | 21.25 | ck_en 0.67 ns after a ck0 fall; mon 0.37 ns after a sampling point |
| 2 | ck_en from a flop on the falling edge of ck312, loaded from the rising-edge value or from the start and the cleared CTRL.idle | 18.45 | ck_en 0.76 ns after and 0.84 ns before ck0 falls; mon 1.94 ns after and 1.26 ns before sampling points |

Attempt 2 is kept. ck_en now rises half a cycle after the edge that takes the wake command
instead of a whole cycle, and the routed delay of about 1.2 ns puts it midway between two ck0
falls. The first gated rise is then one on which ck312 falls, so mon lands midway between two
sampling points and is taken one cycle earlier than in attempt 1. The fall of ck_en at idle
entry moves half a cycle later, to a cycle and a half after park rises.

The figures above came from routed delays of two runs of the flow. The first reroute after the
change missed setup at the slow library by 0.066 ns, on a register-write path from reg_we that
the change did not touch, and the half-cycle path into the new flop had 0.005 ns. The flow's
repair aimed at 0.05 ns without the 5 % derate that the timing session applies, which takes
about 0.15 ns on those paths, so `SETUP_SLACK_MARGIN` is now 0.2 ns. The early rise is decoded
from the start and CTRL.idle registers and the state alone, not from the next-state logic. The
next run met setup with 0.149 ns and the half-cycle path with 0.340 ns, and its delays are the
ones in the bench (`wake-bench.md`).

Not tried: raising ck_en on the same edge as the CTRL write, which saves the same cycle but
leaves mon 0.1 ns from the synchroniser's sampling point at ss, and moving ckmon to another
gated phase, which changes the lane netlist.

## Check

With the change, `signoff sim signoff/inseries.toml logic` gave 0 failed checks, 4 flagged
calibration failures and 0 unknown outputs (park now leads the fall of ck_en by 4.8 ns), and
the model bench at tt was unchanged (reset_to_cal 2.288 µs, codes 16 and 16). The behavioural
monitors of the logic bench and the model give their first mon edge 3.9 ns after ck_en rises,
as the wake bench shows at ss (from the ck312 fall that launches ck_en to the first mon edge).
