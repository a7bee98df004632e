# cal_loop: the calibration op-amp loops as built

The cal_loop bench judges the three op-amp loops of tx_cal on the subcircuit itself, with every
leaf as it is drawn in `circuits/`. The pull-down loop holds the pull-down replica at vref, the
pull-up loop holds the pull-up replica at vdd − vref, and the level-shift loop holds vref across
R1 of cal_vshift. Before it, cal_opamp_loop and cal_opamp_settle built a loop of their own with
one rppd, an uncascoded pass device, no gate switch and 1.05 to 1.25 pF of gate, and the
level-shift loop had no bench at all. Those two decks are gone. The op-amp's offset is still
sampled on a block bench, `cal_opamp_unity`, a unity-gain follower at each loop's common mode.

## What the bench does

`benches/cal_loop.py` is a command bench. It runs three ngspice decks at the corner's vdd, vref
and iref, all through the bench's 100 Ω sources with 50 ps edges. en is high. win1, win2 and clk
are held low and rst high, so the caps sit at the reset level and the comparators stay in
reset. None of the figures needs the phases.

| Deck | Netlist | What it does |
|---|---|---|
| cal_loop_start | circuits/tx_cal.sp | operating point at code 16, written out as node sets |
| cal_loop_ac | probed copy of tx_cal | code search, replica conductance at the candidate steps, two AC runs for each loop |
| cal_loop_settle | circuits/tx_cal.sp | one transient with the replica step up and down, then vref up and down |

tx_cal's operating point takes about 1,200 iterations of gmin stepping from zero (4 CPU s at
tt), and each later analysis converges in a few from the node sets of the first deck. The sets
only start the solver. Every analysis still solves the circuit it was given.

### Codes

The bench finds the codes that the trim would find. Both replicas are searched at once, half
legs off, five operating points from the top bit down. A trial bit stays when the replica's
copy at the integrator output (xmo4c for the pull-down, xmo2c for the pull-up) carries less
than the iref it is compared with (xmo3c, xmo1c), as the comparator reads it after the two
windows. At tt, ss and ff the bench finds 16/16, 25/25 and 9/10 (pull-up/pull-down), the codes
of imped's continuous trim.

### Loop gain

The copy of tx_cal is written from `circuits/tx_cal.sp` at every run. The writer changes only
the three op-amp lines. Each op-amp's inp moves to a new node `<loop node>_loop`, with a 0 V
source from there to the loop node and a 0 A source into the loop node. The writer fails if it
does not find each op-amp line exactly once inside `.subckt tx_cal`, exactly as expected, so
any edit to those lines stops the bench until the writer follows it.

Each loop is opened by Middlebrook's double injection at its op-amp input. One AC run drives
the voltage source (Tv = −v(node)/v(node_loop)), a second drives the current source
(Ti = i_return/i_forward), and the loop gain is T = (Tv·Ti − 1)/(Tv + Ti + 2). The sweep runs
from 1 Hz to 10 GHz at 40 points a decade. The phase margin is 180° plus the phase of T where
|T| falls through 1, the lowest over all such crossings. The op-amp's own gain is read from the
same voltage run at 1 Hz, v(out)/(v(inp) − v(inn)), so it is the gain at the op-amp's real
output level and load. Only the excited probe carries a signal, and the two idle probes are a
0 V source and a 0 A source, which leave the circuit unchanged.

### Settling

The transient starts from the operating point at the trimmed codes. At 5 ns both replicas step
up together, and they step back 150 ns later. Each step is the smallest step of half legs
(half leg, one code, one code and the half leg, two codes) that adds at least 2 % of the
replica's conductance, from operating points at each candidate. At every locked corner that is
one code and the half leg (2.14 to 2.52 %). At codes 30 and 31 the step starts from code 29.
At 305 ns the bench's vref source steps up by 2 % and it steps back at 455 ns. That step
reaches R1 through the bench's 100 Ω and tx_cal's own vref wiring, and it is the honest
disturbance of the level-shift loop, which has no code.

A loop is settled when its node and its current both stay within 0.1 % of their values 1 ns
before the next step, from the step's start. The pull-down and pull-up loops are judged on the
replica node and the 1:5 copy's current (xmpcq, xmpcu), as the stand-in judged its copy. The
level-shift loop is judged on vsense and on vdd − vpuref, which is R2 times the copied current.
Each figure is the worse of the two steps. The current at the integrator output, after the
folds, is printed beside them (settle_pd_out_ns, settle_pu_out_ns) but not judged. A waveform
that never leaves the band, or is still outside it after 80 % of its window, fails the run.

The largest time step is 0.5 ns. Against 0.1 ns, on tx_cal as drawn at tt, every settling time
moved by less than 0.05 ns.

| Figure | Meaning |
|---|---|
| code_pu, code_pd | codes the search found |
| step_pu_pct, step_pd_pct | conductance step of each replica, from the operating points |
| step_vs_pct | step of vsense, final against initial |
| pm_pd_deg, pm_pu_deg, pm_vs_deg | phase margin of each loop |
| fc_pd_mhz, fc_pu_mhz, fc_vs_mhz | crossover of each loop |
| gain_pd_db, gain_pu_db, gain_vs_db, gain_db | each op-amp's DC gain in its loop, and the lowest |
| settle_pd_ns, settle_pu_ns, settle_vs_ns | 0.1 % settling of each loop |
| settle_ns | the worse of pull-down and pull-up |

Rows on these figures: opamp_pm_pd, opamp_pm_pu and opamp_pm_vs (at least 60°), opamp_gain (at
least 60 dB), opamp_settle and opamp_settle_vs (at most 10 ns).

## The stand-in against tx_cal

All on the schematic, `signoff sim signoff/inseries.toml cal_loop --corner tt,ss,ff --samples 0
-j 3` on 21 December 2026. The stand-in's figures are from its two decks rerun the same day with
the op-amp as it was (the worse of its two gate loads). "tx_cal before" is tx_cal with the
leaves as they were when this bench was first run, "tx_cal now" with the changes of
`cal-loop-margin.md` and `cal_opamp-settling-spread.md`.

| Figure | Stand-in tt / ss / ff | tx_cal before | tx_cal now |
|---|---|---|---|
| phase margin, pull-down (°) | 72.6 / 77.6 / 60.5 | 63.0 / 71.0 / 49.8 | 73.2 / 80.1 / 61.2 |
| phase margin, pull-up (°) | 79.5 / 82.8 / 67.2 | 67.1 / 71.7 / 55.3 | 74.5 / 81.6 / 62.5 |
| phase margin, level shift (°) | | 61.5 / 67.7 / 51.5 | 69.0 / 74.8 / 61.0 |
| crossover, pull-down (MHz) | 68 / 37 / 112 | 42 / 21 / 72 | 37 / 21 / 57 |
| crossover, pull-up (MHz) | 61 / 30 / 113 | 47 / 19 / 86 | 40 / 19 / 67 |
| crossover, level shift (MHz) | | 21 / 11 / 32 | 35 / 22 / 50 |
| op-amp gain, lowest of the loops (dB) | 64.3 / 61.4 / 66.3 | 63.9 / 51.3 / 66.5 | 65.0 / 60.8 / 67.2 |
| settling, pull-down (ns) | 8.9 / 13.7 / 6.6 | 8.8 / 18.2 / 9.4 | 13.5 / 23.0 / 7.5 |
| settling, pull-up (ns) | 9.8 / 17.3 / 6.3 | 21.3 / 37.6 / 25.5 | 12.1 / 26.4 / 5.6 |
| settling, level shift (ns) | | 41.9 / 76.5 / 26.0 | 14.6 / 24.1 / 9.7 |

The stand-in missed three things. Its loops had no gate switch, no cascode and a lighter gate,
which together cost 11 to 12° at ff. Its pull-up loop had an ideal reference, while tx_cal's vpuref is a 6 kΩ node that the
op-amp's input pair and the shared cascode gates disturbed at every code step, so the pull-up
took twice as long. And it had no level-shift loop, whose op-amp sat with its output at 0.26 V
at ss, where its gain is 51 dB.

The stand-in with today's op-amp (4.2 pF) gives 81.0, 83.8 and 69.8° (pull-down) and settles
in 12.2, 21.6 and 8.0 ns. It still reads 8° more margin at ff than tx_cal.

## CPU time

CPU seconds from `/usr/bin/time` around `signoff sim signoff/inseries.toml BENCH --corner C`,
one invocation for each bench and corner, three at a time, on the shared 8-core machine on
21 December 2026. Each includes signoff's own second or two.

| Bench | Runs | First | Second |
|---|---|---|---|
| cal_loop, tt | 1 | 20.2 | 25.8 |
| cal_loop, ss | 1 | 25.0 | 19.5 |
| cal_loop, ff | 1 | 26.1 | 22.1 |
| cal_opamp_unity, 10 samples at tt | 10 | 9.4 | 9.5 |
| replica_sweep, slice_rv, pad_cap, driver_cap at tt, ss, ff; cal_integ at ss, ff | 14 | 80.7 | 77.5 |
| all | 27 | 161.3 | 154.4 |

That is within the 300 s of "cal_loop, opamp and the rest". The stand-in decks took about 220 s
of it in the last CI run (cal_opamp_settle 171 s, cal_opamp_loop 47 s).
