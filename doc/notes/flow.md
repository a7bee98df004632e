# tx_digital on the stock OpenROAD flow

The logic top tx_digital goes through the kit's stock OpenROAD flow (platform ihp-sg13g2) from
its RTL to a routed and filled design. `flow/run_flow.py` runs the flow with
`flow/config.mk`, then opens the routed design once with the slow library and once with the fast
one, extracts it, reads `flow/tx_digital.sdc`, applies a 5 % derate early and late on cells and
nets, and prints the slack, the routing violations, the clock period and the derate as figures.
`make flow` runs it into `build/flow`, and sign-off runs the same script as the `flow` bench.
The flow writes only under the run folder (`WORK_HOME`).

## Flow

Synthesis reads the same eleven sources as `rtl/rtl.mk` through Yosys's read_slang and maps
them flat onto the typical library. The lane's ser16to8 cell is a separate netlist and is not
part of this run. The flow repairs timing at both corners (`CORNERS = slow fast`) with the kit's
slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty, and stops after detailed routing and
fill. No GDS is streamed, since no figure needs one.

| Item | Value |
|---|---|
| Cells after synthesis | 1328, 257 of them flops, 23,301 µm² |
| Die, core | 294.3 µm square, 258.7 µm × 257.0 µm |
| Utilisation | 35 % at the floorplan, 41 % after repair, the tree and hold buffers |
| Placement density | 0.60 |
| Clock tree | 54 buffers, three or four in every path; cluster size 8 for the fanout limit of 8 |
| Routing | Metal2 to Metal5, tracks on the cells' 0.48 µm by 0.42 µm grid, layer adjustment 0.3 |
| Fill | fill_1 and fill_2 before detailed routing, no decap cells |

The timing session extracts the routed design with the platform's OpenRCX rules and scales the
wires' R and C by 1.11 at the slow library and 0.89 at the fast one. The rules have one nominal
corner, and the 11 % is a margin of the bench's own, not read from the kit.

## Clocks

| Clock | Defined on | Period | Kind |
|---|---|---|---|
| ck312 | port ck312 | 3.2 ns | from ckdiv |
| wclk | port wclk | 6.4 ns | generated, ck312 / 2 (the ser16to8 toggle flop) |
| cal_clk | port cal_clk | 204.8 ns | generated, high for counts 57 and 58 of the 64-count frame |
| wclk_ret | port wclk_ret | 6.4 ns | the word clock back from the core, asynchronous |

Clocks are propagated. Budgets of the register bus, the loopback byte and the outputs to the
analog blocks count from the tree's mean arrival (`at_mean_arrival` of the sign-off's
`sdc.tcl`), so the flow reads the SDC again on the built tree before it repairs timing
(`flow/post_cts.tcl`). The word is timed from wclk as it leaves the block, with the latency of
the tree and the toggle flop. d8 is timed to the fall of ck312 at the
port, because the retimer clocks its capture flops from its own ck312 pin outside this tree.
ck_en leaves from a flop on the falling edge (`wake-routed-delay.md`), so its budget counts from
that edge.

| Ports | Reference | Max | Min |
|---|---|---|---|
| reg_we, reg_addr, reg_wdata, lb8 | ck312 at the mean arrival | 0.8 ns | 0.1 ns |
| reg_rdata | ck312 at the mean arrival | 0.8 ns | 0.0 ns |
| codes, phases, park | ck312 at the mean arrival | 1.0 ns | 0.0 ns |
| ck_en | ck312 fall at the mean arrival | 1.0 ns | 0.0 ns |
| word | wclk rise | 1.2 ns | 0.2 ns |
| d8 | ck312 fall at the port | 0.25 ns | −0.10 ns |
| cmp_pu, cmp_pd, cmp_valid_pu, cmp_valid_pd | cal_clk rise | 5.0 ns | 0.0 ns |

Two exceptions are written. The comparator inputs get a setup multicycle of 5 from cal_clk to
ck312, with the hold check kept on the launching edge, because the sequencer reads their
synchronised values at count 63, five ck312 cycles after cal_clk rises. rstb, ckmon and
wclk_ret reach only synchronisers, so each keeps a bound of one ck312 period
(`set_max_delay -ignore_clock_latency`) and no hold check.

## Results

From `make flow` on 22 December 2026, with ck_en from a falling-edge flop, a setup margin of
0.2 ns in the repair and the calibration flag of `cal-verify-repeat.md`, routed and extracted:

| Figure | Slow library | Fast library | Limit |
|---|---|---|---|
| worst setup slack, 5 % derate | +0.166 ns | +0.872 ns | at least 0 |
| worst hold slack, 5 % derate | +0.160 ns | +0.113 ns | at least 0 |
| detailed-route violations | 0 | | 0 |
| antenna violations (check_antennas) | 0 | | 0 |
| clock period as read from the SDC | 3.2 ns | | at most 3.2 ns |
| derate as written back by the timer | 5 % | | at least 5 % |

The routed design has no slew, capacitance or fanout violation at either library. The repair
aims 0.2 ns past zero (`SETUP_SLACK_MARGIN`), because it times without the 5 % derate that the
timing session applies, which takes about 0.15 ns on the longest ck312 paths. With 0.05 ns, the
reroute after the ck_en change missed setup at the slow library by 0.066 ns on a register write
from reg_we that the change did not touch. In that first routing with the falling-edge flop, the
half-cycle path into it had 0.340 ns.

`make logic-delays`, after `make flow`, times the same routed design at the slow, typical and
fast libraries with no derate and prints each output's delay to the lane and where the
synchroniser takes ckmon. The wake bench takes its logic delays from it (`wake-bench.md`).

## Setup at the slow library

The first routed run missed setup at the slow library by 0.635 ns at 96 endpoints, and
`report_clock_min_period` gave 3.83 ns for ck312 there. The misses were logic depth in the RTL,
which the flow's repair does not reach, and the RTL was changed to take a stage out of each
(`rtl-slow-setup.md`).

| Path | Slack before | Change | Slack after |
|---|---|---|---|
| prbs_check error count | −0.63 ns | the mismatch count of a byte is registered before the add and the saturation | +0.066 ns (prediction and popcount), +0.151 ns (add) |
| d8 | −0.57 ns | d8 is registered after the PRBS or serializer select | +0.197 ns |
| sequencer time-outs into prbs_gen, the count, prbs_check's history and cal_frame | −0.09 to −0.22 ns | the 21-bit compare is made a cycle ahead into a flop | +0.104 ns (the flop), +0.148 ns (prbs_gen) |

Synthesis on the slow library together with 35 % utilisation gave −0.83 ns on the earlier
RTL, against −0.77 ns from the typical library at 40 %, so synthesis stays on the typical
library.

## Traps met

- A generated clock on the wclk port crashed timing-driven global placement (assertion in
  `sta::RequiredCmp::requiredsSave` under `rsz::Rebuffer::fullyRebuffer`). The toggle flop's
  output net carries the clock and also feeds the byte select, and the resizer rebuffered it.
  `flow/pre_floorplan.tcl` marks the net wclk dont_touch, so it stays as synthesised, with no
  port buffer. cal_clk, whose flop drives only its port, needed nothing.
- `set_multicycle_path -hold` counts in launch-clock periods unless told otherwise, and
  cal_clk's period is 204.8 ns, so the hold check landed 806 ns early. `-hold -end 4` keeps it
  on the launching edge.
- `write_sdc` folds equal derates into one line without `-cell_delay` or `-net_delay`
  (`set_timing_derate -early 0.9500`). The reader takes such a line as both.
- The mean arrival needs the tree's latency with parasitics, and a load set after the SPEF is
  timed wrong, so the timing session extracts and writes the SPEF, reads the SDC, then reads
  the SPEF again.
- Detailed routing takes about 5 of the 8 minutes: pin access (about 50 s in global and again
  in detailed routing) and three iterations of 60 to 85 s on Metal2 spacing and shorts before
  a fourth ends at zero. With the fill left until after routing, the first two iterations took
  as long.

## Checks on the constraints

The timing session runs `check_setup -verbose` before its reports, and the bench fails on any
finding apart from the two forwarded clocks, wclk and cal_clk, which leave as clocks with no
output delay. Without it, a port that lost its constraint would drop out of `report_checks`
and only improve the slack. The bench also refuses an SDC with a `set_timing_derate` of its own.
OpenSTA writes back only the global derate, so a derate on library cells would override the
bench's 5 % unseen, and any derate line that the reader can't parse fails.
