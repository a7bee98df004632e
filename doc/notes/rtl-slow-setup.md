# tx_digital setup at the slow library

## Cause

The stock flow routed tx_digital clean and met hold and the fast library, but setup at the
slow library (1.08 V, 125 °C, 5 % derate, routed and extracted) missed by 0.635 ns at 96
endpoints. The flow's repair can't shorten a path by a whole stage, and three paths had one
stage too many for a 3.2 ns ck312 cycle:

| Path | Slack before | What ran in one cycle |
|---|---|---|
| PRBS checker error count | −0.63 ns | prediction, comparison, popcount of eight mismatches, the 17-bit add and the saturation |
| d8 | −0.57 ns | the state decode and the PRBS or serializer mux behind the flops, in the half cycle to the retimer's capture on the fall of ck312 |
| sequencer time-outs | −0.09 to −0.22 ns | the 21-bit compare of the count, then the state decode into the generator's load, the count's own reload, the checker's history and the calibration frame |

The retimer clocks its capture flops from its own ck312 pin outside the block's tree, so d8 is
timed to the fall of ck312 at the port and the tree's latency counts against it. Any gate after
the d8 flops comes out of that half cycle.

## Fix

The RTL was changed and the flow, its SDC, the period and the derate were left as they were.

- `prbs_check` registers the mismatch count of a byte (`counted`, four flops) and adds it to
  PRBS_ERR in the next cycle. A byte's errors therefore reach PRBS_ERR one ck312 cycle later
  than before, and the count is final one cycle after the sequencer leaves PRBS.
- `tx_digital` registers d8 after the PRBS or serializer select, so d8 leaves from eight flops
  on ck312 with no gate after them. ser16to8 and its ports are unchanged, so the lane's own
  ser16to8 netlist is untouched. d8 now carries each byte one ck312 cycle (3.2 ns) later than
  the serializer's flops, for both the data word and the PRBS. A word taken on the edge where
  wclk falls is on d8 from the next edge (low byte) and from the edge after that (high byte).
- `tx_sequencer` compares its count one cycle ahead. The flop `count_last` is loaded with
  `count == final - 1` while the count runs on, and with `final == 0` where the count is
  reloaded, so for the counts as built it equals `count == final` in every cycle. `count_expired` does the same for
  the mission watchdog's `count >= final`. The state decode reads these flops instead of the
  21-bit compare. Every time-out keeps its length.

The sequencer was checked against its previous RTL in Icarus, both side by side on random
inputs for a million cycles with every output compared each cycle, once at the default counts
(idle shortened to 300 cycles) and three times with counts of 1 to 6 cycles. Every output
matched, with one exception where the parameters go beyond the defaults: a mission watchdog of
1 cycle (the default is 64) reads its time-out one cycle late after the count restarts. A run
length written to CTRL while the run is going can also end the run a cycle apart from the
previous RTL. Neither case arises with the parameters as built.

## Result

`signoff sim signoff/inseries.toml flow` on 21 December 2026, routed and extracted, 5 % derate:

| Figure | Before | After |
|---|---|---|
| setup slack, slow library | −0.635 ns | +0.066 ns |
| setup slack, fast library | +0.545 ns | +0.872 ns |
| hold slack, slow library | +0.178 ns | +0.169 ns |
| hold slack, fast library | +0.112 ns | +0.104 ns |
| routing and antenna violations | 0, 0 | 0, 0 |
| flops after synthesis | 233 | 247 |

The worst slow-library paths after the change are the checker's prediction and popcount into
`counted` (+0.066 ns), the sequencer's state into `count_last` (+0.104 ns), the state decode
into the generator's byte (+0.148 ns) and the add into PRBS_ERR (+0.151 ns). d8 meets its
0.25 ns output budget with 0.197 ns to spare (the flow's timing script on the same routed
design, with a report of every endpoint). The margin is small, so a change of logic in the
checker or the sequencer needs the flow run again.
