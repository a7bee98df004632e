# Logic bench

`benches/logic.py` runs tx_digital in Icarus with its loops closed around the real-number
model, once, at tt. It measures the calibration and link parameters from the block circuits in
its own run folder (`model/cal.py` and `model/link.py`, through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`), compiles `benches/logic_tb.sv` with the RTL and the model, and runs every
case as its own simulation from power-up. Each case prints one line, `case NAME pass` or
`case NAME FAIL: why`, and the figures follow.

## Testbench

`logic_tb` instantiates tx_digital, `cal_model` and `link_model` itself rather than
`model_top`, so that each event can be held back on its way into the logic:

| Path | Normal | Held back |
|---|---|---|
| cmp_valid_pu, cmp_valid_pd | from cal_model | held low, one side at a time |
| cmp_pu, cmp_pd | from cal_model | reversed through the verify frame, as the comparator's hysteresis or noise can reverse a repeated compare |
| wclk_ret | wclk delayed 1 ns (the core's launch flop) | stopped low or high |
| ckmon | toggles every 6.4 ns while ck_en is high | kept running after ck_en falls, or kept stopped after it rises |
| lb8 | the link model's sliced far end | bits flipped for one ck312 cycle, before tx_digital samples them |

The replica scale factors of cal_model are set between calibrations from the testbench. The
testbench includes `cal_params.svh` as well and runs its own search on the replica tables,
with the comparator's trip point (the balance of the two windows plus the model's offset),
so each code is judged against a reference that does not come from the RTL. The reference
expects cal_fail only for a saturated code: still above at code 0, or still below at code 31
with the half leg on.

Two monitors run in every case. Every tx_digital output must stay 0 or 1 from reset on. In
CAL, every count of every frame must show the phases of the contract's frame table, and the
trial code and half leg applied at count 0 must be the one that the search rule gives from
the comparator decisions that the model returned (five decisions MSB first, then the verify).
Every idle entry from mission, in any case, must also see park rise at least one ck312 cycle
before ck_en falls.

## Cases

| Case | What it checks |
|---|---|
| power_up | the reset test: from power-up with every register x, the output bits that are x or z in reset, with reset held and after release (`x_outputs`); register reset values |
| state_counts | RESET 16, BIAS 313, CAL 6 frames (384), FFE_LOAD 8 cycles; cal_en and cal_rst high and park high through BIAS, parked through CAL and FFE_LOAD |
| cal_nominal | codes and flags against the reference search, from reset and after CTRL.start |
| round_sweep | both replicas' crossing moved from code 16.0 to 17.0 in 0.1 steps and back, 22 calibrations: with the half leg on each code lands within half a step of the trip point |
| reach_inside | crossings at codes 1.5 and 30.5 (inside the reach of 0 to 31.5), each side at each end: no flag |
| reach_outside | crossings at codes −1.0 and 32.5, each side at each end: cal_fail |
| verify_reversed | crossings at codes 13.5 and 20.5, each side at each, with the comparator's decision reversed in the verify frame: codes as the reference search gives them, no cal_fail (`cal-verify-repeat.md`) |
| flag_pu_high, flag_pu_low, flag_pd_high, flag_pd_low | one replica at 1.45 or 0.55 of its nominal resistance: its cal_fail set, code 31 or 0, the other side unflagged (`flagged`) |
| hold_mission, hold_prbs, hold_idle | each held for 626 cycles (twice BIAS, the longest count that ends a state): no timeout, codes_stale, park change, code change or PRBS error; PRBS runs for 1024 cycles, so the hold stays below its run length |
| timeout_valid_pu, timeout_valid_pd | decision-valid held low from frame 1 (pull-up) or frame 3 (pull-down): HALT exactly at the end of that frame, timeout set, parked, no cal_done; CTRL.start then calibrates |
| timeout_idle_entry | monitor kept running: IDLE exactly 64 cycles after IDLE_ENTRY, timeout set, parked, ck_en low; wake works after |
| timeout_wake | monitor kept stopped: timeout 64 cycles into WAKE, ck_en high, parked in WAKE for 192 more cycles |
| timeout_wclk | wclk_ret stopped low, then high: park and timeout within 64 to 69 cycles, still MISSION; when it returns, park falls and timeout stays set until CTRL.start |
| timeout_prbs | a PRBS run of 256 cycles ends in MISSION exactly then; errors injected afterwards leave PRBS_ERR frozen |
| prbs_length_shorter | CTRL.prbs_len 4 written at cycle 600 of a run of length 8: the run ends at exactly 1024 cycles, CTRL reads back 4, the next run lasts exactly 512 |
| prbs_length_longer | CTRL.prbs_len 8 written at cycle 100 of a run of length 2: the run ends at exactly 256 cycles, the next run lasts exactly 1024 |
| start_during_cal | CTRL.start in the second frame: FFE_LOAD goes straight to BIAS, park stays high at every cycle until MISSION, one new BIAS, 705 cycles from it to MISSION, codes against the reference search |
| idle_park_lead | idle entry from mission: ck_en falls at least a cycle after park rises (a cycle and a half, `park_lead_cycles`, `park_lead_ns`); wake after |
| restart_after_wake | WAKE timed out with the monitor kept stopped: CTRL.start goes to BIAS, park held until MISSION, timeout cleared, codes against the reference search; then idle and wake with the monitor back |
| long_idle | codes_stale set exactly 2^20 cycles into IDLE and not a cycle before; no timeout, still IDLE, parked, codes kept; wake keeps codes_stale, start clears it |
| reset_states | rstb asserted mid-cycle in each of the ten states: RESET at once, parked, cal_en low, codes 16, FFE back to 8; after release the lane calibrates again |
| idle_during_cal | CTRL.idle in the second frame: the search runs to its end, codes are loaded, ck_en stays high until cal_done, park never falls on the way from FFE_LOAD to IDLE_ENTRY, then IDLE |
| wake | park falls exactly two ck312 cycles after the synchronised monitor reads running (as the RTL counts it); codes kept |
| ffe | h from 0 to 15 in mission: post_sel per the contract at the next edge and not before, FFE reads back; one write during CAL |
| registers | out-of-range writes to CTRL, FFE, PU_CODE and PD_CODE ignored; STATUS and PRBS_ERR not writable; addresses 6 and 7 read zero; override drives the written codes; prbs_len reads back; start clears itself |
| prbs7_inject, prbs15_inject | 13 bit flips in five bytes of lb8 after lock: PRBS_ERR is 13 |
| prbs7_clean, prbs15_clean | 1024 cycles from the generator through the link model to the checker: no error, checker locked, d8 follows the polynomial bit by bit |
| prbs_saturate | every byte flipped for 8896 cycles: PRBS_ERR stops at FFFF; the next run clears it |

The reach comes from the replica tables. At tt the crossing codes 1.5 and 30.5 are about
22 % below and 19 % above nominal resistance, and −1.0 and 32.5 are 25.5 % below and 22 %
above.

The 2^20-cycle idle runs without the link model, which would take most of its CPU time while
the driver is parked (191 s of CPU against 42 s). It has its own image, compiled with
`LONG_IDLE`, which refuses every other case.

## Figures

| Figure | Meaning |
|---|---|
| logic_failures | failed checks of every case, and every assertion printed by the model or the simulator |
| cal_fail_flagged | of the four 45 % cases, those that raised their side's cal_fail |
| reset_x_outputs | output bits of tx_digital that were x or z in the reset test |

A case that can't run (compile error, missing file, simulator exit, no summary line) fails the
bench.

## Results

`signoff sim signoff/inseries.toml logic --out build/h3/logic`, at tt, schematic parameters, on
21 December 2026:

| Figure | Value |
|---|---|
| logic_failures | 0 of 947 checks in 35 cases |
| cal_fail_flagged | 4 |
| reset_x_outputs | 0 |

The run took 142 s of CPU: 44 s for the block decks and the link extraction (run two at a
time) and 98 s for the 35 simulations. The five cases added for the sequencer's start handling,
PRBS length and idle entry take about 7 s of it.

The three FFE cases of the pre-cursor tap (ffe_pairs, ffe_invalid and ffe_mission,
`logic-ffe-precursor.md`) bring the bench to 38 cases and 1385 checks, none failed, in a later
`signoff sim` logic run of 21 December 2026. The counts below in this note are those of the 35
cases.

The case verify_reversed brings the bench to 39 cases and 1413 checks. `signoff sim
signoff/inseries.toml logic --out build/i25/logic_after`, 22 December 2026, on the mended
search: none failed, cal_fail_flagged 4, reset_x_outputs 0, 30 s of CPU for the block decks and
67 s for the simulations. The same bench on the search as it was before
(`build/i25/logic_before`) failed 10 checks: 8 in verify_reversed and 2 in round_sweep, where a
crossing exactly on code 17 ended at code 16 with both flags raised (`cal-verify-repeat.md`).

The five cases from prbs_length_shorter to restart_after_wake were also run, on the same
parameters, against the sequencer as it was before the PRBS length was latched, before start
was taken outside MISSION and HALT, and while park and ck_en still changed on one edge. All
five failed there (`rtl-sequencer-restart.md`).

With `tests/faults/search_wrong_sense.patch` applied to a copy of `rtl/`, the 35 cases run by
Icarus on the parameters of that run give 180 failed checks, and 34 of the 35 cases fail (all
but power_up). cal_fail_flagged stays at 4.

After a wake time-out the lane still goes on to MISSION once the monitor runs again
(timeout_wake prints this as a note). The contract leaves it open, and no check fails on it.

## Icarus hazards

A `case` on a string compiled without a warning and ran the first branch for every name, so
the cases are picked with an `if` chain. `force` with an expression on the right is evaluated
once, and a force on a port also forces the net that drives it, so the held-back events are
muxes in the testbench. A ternary of two string literals of different lengths pads the shorter
one with spaces. A loop over the 62 output bits on every output change took 85 % of the run,
so the monitor tests the reduction XOR and counts bits only in the reset test.
