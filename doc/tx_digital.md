# tx_digital

tx_digital is the lane's logic on ck312 (312.5 MHz, 3.2 ns). It holds the 16:8 serializer, the
sequencer, the calibration frame and the binary search for each replica, the PRBS7 and PRBS15
generator and checker, and the register block. It comes out of reset on its own and runs reset,
bias and calibration, loads the driver codes while parked, and then enters mission (or a PRBS run
when CTRL.prbs is set). Idle and wake alternate from mission.

The RTL is in `rtl/`, one module a file. `tx_digital.sv` is the top and instantiates
`ser16to8` unchanged, `reset_sync`, `bit_sync` (the two-flop synchronisers), `toggle_monitor`
(edge detector and activity flag), `tx_sequencer`, `cal_frame`, two `cal_search`, `prbs_gen`,
`prbs_check` and `tx_registers`. Every flop has an asynchronous reset from the synchronised
rstb. The time-out counts are parameters of `tx_digital` with the values below as defaults. They
are parameters only so that each value is written once, and no bench overrides them.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| ck312 | in | 1 | logic clock from ckdiv |
| rstb | in | 1 | reset, active low, asynchronous assert and release two ck312 edges after rstb rises |
| word | in | 16 | data word from the core, bit 0 sent first |
| wclk | out | 1 | word clock for the core, ck312 / 2; a word is taken on the ck312 edge where wclk falls |
| wclk_ret | in | 1 | the word clock as it comes back from the core's launch flops, watched in mission |
| d8 | out | 8 | byte to the retimer, bit 0 first, the serialized word except in PRBS, where it is the generator; from flops, one ck312 cycle behind the serializer |
| lb8 | in | 8 | loopback byte for the PRBS checker, bit 0 first, one a ck312 cycle, registered once on entry |
| reg_we | in | 1 | register write strobe, one ck312 cycle |
| reg_addr | in | 3 | register address |
| reg_wdata | in | 16 | register write data |
| reg_rdata | out | 16 | register read data, combinational from reg_addr |
| cal_en | out | 1 | powers the calibration loops (tx_cal en), high in BIAS and CAL |
| cal_win1, cal_win2 | out | 1 each | integration windows (tx_cal win1, win2) |
| cal_clk | out | 1 | comparator clock (tx_cal clk) |
| cal_rst | out | 1 | integrator reset (tx_cal rst) |
| cmp_pu, cmp_pd | in | 1 each | StrongARM decisions, high when the replica conducts more than the target ("above") |
| cmp_valid_pu, cmp_valid_pd | in | 1 each | the StrongARM has decided since the last rising edge of cal_clk |
| rep_pub | out | 5 | pull-up replica code, active low as in the slice |
| rep_pd | out | 5 | pull-down replica code |
| rep_halfb | out | 1 | pull-up replica half leg, on while low |
| rep_half | out | 1 | pull-down replica half leg, on while high |
| pub | out | 5 | driver pull-up code, active low |
| pd | out | 5 | driver pull-down code |
| post_sel | out | 8 | post-cursor selects from FFE.h_post, placed on the slice row as in the FFE section |
| pre_sel | out | 5 | pre-cursor selects from FFE.h_pre, placed on the slice row as in the FFE section |
| park | out | 1 | forces the muxes low, every slice pulls down |
| ck_en | out | 1 | runs the four gated clock buffers, changes on the fall of ck312, low only in IDLE_ENTRY (from the middle of its second cycle) and IDLE |
| ckmon | in | 1 | gated-clock monitor from the ckmon cell, asynchronous, toggles while the gated phases run |

cmp_pu, cmp_pd, both valid flags, ckmon and wclk_ret pass through two synchroniser flops before any
logic uses them. Every output except reg_rdata comes straight from a flop, so the phases and codes
never glitch. ck_en's flop is clocked on the falling edge, all others on the rising edge. In reset park and ck_en are high, cal_en is low, the replica and driver codes are
16 with the replica half legs off, and the selects carry h_post = 8 and h_pre = 0.

## Data path

The serializer takes a word on the ck312 edge where wclk falls. d8 is registered once more
after the select between the serializer and the PRBS generator, because the retimer captures
it on the fall of ck312 from its own clock pin, and a gate after the flops would eat into that
half cycle. The low byte of a word is therefore on d8 from the edge after the one that takes
it, and the high byte from the edge after that, one ck312 cycle (3.2 ns) later than the
serializer's own d8. The generator's bytes are delayed the same way.

## Calibration frame

The calibration clock is ck312 / 32 with 24 counts high, and a decision takes one frame of 64
counts (204.8 ns), two calibration clock periods. The frame counter starts at 0 on the first edge
of CAL and runs while the sequencer stays in CAL. The phase outputs are loaded from the next
count, so each one is high exactly during its counts.

| Phase | High during counts |
|---|---|
| cal_win1 (iref into the cap) | 0 to 23 |
| cal_win2 (replica current out of it) | 32 to 55 |
| cal_clk | 57 and 58 |
| cal_rst | 59 to 63, and at every count outside CAL |

The trial code for a decision is applied on the edge that starts count 0, so the replica loop has
more than 100 ns before its current is integrated. At count 63 the sequencer reads both decisions
and both valid flags as they stand after the synchronisers. A decision must therefore reach the
inputs within five ck312 cycles (16 ns) of the rising edge of cal_clk, less the flop's setup.
If either valid flag is low at count 63, the frame has timed out.

## Search

Both replicas are searched in the same frames, each by its own `cal_search`. Five decisions set
the code MSB first with the replica half leg off. A trial starts with the bit set, and the bit
stays set while the replica is below the target (cmp low). For example, a pull-down replica that
crosses its target at 9.6 codes gives the trials 16, 8, 12, 10 and 9, and ends at code 9.

A sixth frame, the verify frame, checks the ends of the bank for the result c:

| Result | Trial in the verify frame | Half leg | Flag raised when the replica reads |
|---|---|---|---|
| c = 0 | 0 | off | above |
| 0 < c < 16 | c | off | never (the search read below at c) |
| 16 <= c < 31 | c + 1 | off | never (the search read above at c + 1) |
| c = 31 | 31 | on | below |

cal_fail_pu or cal_fail_pd thus marks a saturated code: a replica that the bank can't reach
ends at 0 or 31 and raises its flag, so a pull-up that is still below at 31.5 codes and a
pull-down that is above already at code 0 both do. For any other code the frame repeats a
compare that the search has made, and two reads of one code differ only through the
comparator's hysteresis and noise, so its decision is not used
(`doc/notes/cal-verify-repeat.md`). The frame runs for every code, which keeps the calibration
time fixed. cal_done rises with the verify frame, whether a flag was raised or not. From the
release of reset the lane takes 16 + 313 + 6 × 64 + 8 = 721 ck312 cycles, plus the two of the
reset synchroniser, to reach mission with calibrated codes (2.31 µs).

## States and time-outs

| Code | State | Waits for | Count (ck312) | At its time-out |
|---|---|---|---|---|
| 0 | RESET | its count, synchronisers flushed | 16 | goes on to BIAS |
| 1 | BIAS | its count, cal_en high, cal_rst high | 313 (1.0 µs) | goes on to CAL |
| 2 | CAL | each decision's two valid flags at count 63 | 64 a frame, 6 frames | STATUS.timeout, park, to HALT |
| 3 | FFE_LOAD | its count, parked, driver codes loaded | 8 | goes on to BIAS if CTRL.start is set, to IDLE_ENTRY if CTRL.idle is set, to PRBS if CTRL.prbs is set, else to MISSION |
| 4 | MISSION | an edge of wclk_ret | 64 since the last edge | STATUS.timeout, and park while wclk_ret is stopped |
| 5 | PRBS | its run length, taken when the run starts | CTRL.prbs_len × 128 | freezes the error count, back to MISSION |
| 6 | IDLE_ENTRY | ckmon stopping after ck_en falls | 64 | STATUS.timeout, stays parked, to IDLE |
| 7 | IDLE | a long idle | 2^20 (3.4 ms) | STATUS.codes_stale, stays in IDLE, codes kept |
| 8 | WAKE | ckmon running after ck_en rises | 64 | STATUS.timeout, stays parked in WAKE |
| 9 | HALT | CTRL.start or reset | none | |

The sequencer compares its count with the state's final count one cycle ahead and keeps the
result in a flop, so the state decode does not wait on the 21-bit compare. The time-outs keep
the counts in the table. A PRBS run ends on a compare of its own, count ≥ the run's last count,
made a cycle ahead in the same way.

park is high in every state except MISSION and PRBS, and in MISSION it is high only while the
watchdog has expired. An edge of wclk_ret releases it on the next cycle. cal_en is high in BIAS
and CAL. ck_en is low in IDLE and in IDLE_ENTRY from the middle of its second cycle on: park
rises on the edge that enters IDLE_ENTRY, and ck_en falls a cycle and a half later, so the
driver is parked before the gated clocks send their last edges. ck_en comes from a flop on the
falling edge of ck312, loaded from the rising-edge value or, to leave IDLE, from the start or
the cleared CTRL.idle. It therefore rises half a cycle after the edge that takes the wake
command, half a cycle before the state moves to WAKE. With the routed delay at the slow corner
this puts ck_en midway between two ck0 falls at the clock buffers, and the monitor's first
edge midway between two sampling points of its synchroniser (`doc/notes/wake-bench.md`).

The monitor counts as running from the cycle in which it sees an edge of the synchronised ckmon
until 8 ck312 cycles pass without one. The ckmon cell divides one quarter-rate phase by 8, so it
toggles every 6.4 ns, about every second ck312 cycle, and a running monitor never drops out
through the synchroniser. In the lane the cell is held in reset while ck_en is low, so after a
restart it toggles on the first gated edge. The monitor reads stopped about 10 cycles after its
last edge.

Idle is requested by setting CTRL.idle, and the sequencer takes the request in MISSION and at
the end of FFE_LOAD. A request set during calibration therefore goes from FFE_LOAD straight to
IDLE_ENTRY, and park never drops. A request set during a PRBS run waits for mission. IDLE_ENTRY
parks, drops ck_en a cycle and a half later, and waits for the monitor to stop. Clearing
CTRL.idle raises ck_en half a cycle later and starts WAKE, which waits for the monitor to run
again and enters MISSION, which releases
park, two ck312 cycles after the monitor reads running. A WAKE that timed out keeps waiting, and
a monitor that starts late still takes the lane to mission.

CTRL.start stays set until the sequencer takes it. It is taken in every state but RESET, BIAS
and CAL: at once in MISSION, PRBS, IDLE_ENTRY, IDLE, WAKE and HALT, and in FFE_LOAD at the end
of its count, once the codes are loaded. Taking it starts BIAS with park held and clears
STATUS.timeout, codes_stale, cal_done and both cal_fail flags. A start written during RESET,
BIAS or CAL therefore goes from the end of FFE_LOAD straight to a new BIAS, and park stays high
from the first calibration through the second. For example, a start written in the second
frame of calibration lets the search and the load finish, then runs bias and calibration again,
and the lane enters mission 705 cycles after the first FFE_LOAD ended. A start in PRBS ends the
run and freezes its error count. A lane whose WAKE timed out is restarted with CTRL.start, with
no reset.

A PRBS run is entered only from FFE_LOAD, so a new run is started with CTRL.prbs and CTRL.start
together, which also calibrates again. The run takes CTRL.prbs_len on the edge that enters
PRBS and keeps it, so a CTRL write during the run changes the length of the next run only
(CTRL reads back the new value at once). For example, prbs_len 4 written 600 cycles into a run
of length 8 leaves that run at 1024 cycles, and the next run lasts 512. A run length of 0
returns to MISSION after one cycle.

## PRBS

The generator makes PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1), eight bits a cycle with
bit 0 first, from an all-ones seed loaded as the run starts. The pattern is chosen by
CTRL.prbs15 and the length by CTRL.prbs_len, both at the start of the run.

The checker needs no alignment with the generator. Until it locks, it predicts each received bit
from the earlier received ones. It locks after two bytes of fill and four more bytes without a
mismatch, on a history that is not all zeros, and STATUS.prbs_locked is set. Once locked it runs
free on its own prediction, so a flipped bit counts one error and not one for each tap. The count
in PRBS_ERR adds the mismatched bits of each byte, saturates at 65535, is cleared when a run
starts, and freezes when the run ends. The mismatches of a byte are counted in one cycle and added
in the next, so PRBS_ERR is final one ck312 cycle after the sequencer leaves PRBS. A loopback that
never carries the pattern leaves prbs_locked low and the count at 0, so a run is judged by both.

## Registers

| Address | Name | Bits | Reset | Access | Function |
|---|---|---|---|---|---|
| 0 | CTRL | 0 start, 1 idle, 2 prbs, 3 prbs15, 4 override, 15:8 prbs_len | 0 | read/write | start clears when the sequencer takes it |
| 1 | FFE | 3:0 h_post, 7:4 h_pre | 8 (h_post 8, h_pre 0) | read/write | the selects change on the edge that takes the write, in any state |
| 2 | STATUS | 3:0 state, 4 cal_done, 5 cal_fail_pu, 6 cal_fail_pd, 7 timeout, 8 codes_stale, 9 prbs_locked | 0 | read only | bits 4 to 8 clear when a start is taken |
| 3 | PU_CODE | 4:0 | 16 | read/write | reads the pull-up code in use; a written code is used while CTRL.override is set |
| 4 | PD_CODE | 4:0 | 16 | read/write | as PU_CODE, for the pull-down |
| 5 | PRBS_ERR | 15:0 | 0 | read only | checker error count, saturating, cleared when a PRBS run starts |
| 6, 7 | | | 0 | read only | read zero |

A write with a bit set outside its register's fields is out of range and is ignored, and the
register keeps its value. For example, 0x0100 written to FFE leaves both taps as they were, and
0x0020 written to CTRL changes nothing. A write to STATUS, PRBS_ERR, 6 or 7 is ignored as well.
FFE has a further rule of its own, below.

The driver codes are the search results, copied in FFE_LOAD, unless CTRL.override is set. A
calibration that times out leaves the previous codes in place. pub and pd follow the code in use
one cycle after it changes, and PU_CODE and PD_CODE read back the pins. A code written while
override is clear is stored and takes effect when override is set.

## FFE taps

The driver has 23 whole slices and two half-slices (A and B) a side, 48 half-slice units in
all. FFE.h_post puts h_post units on the inverted previous bit and FFE.h_pre puts h_pre units on
the inverted next bit, and the rest stay on the main cursor. A setting is valid when h_pre is 8
or less and h_pre + h_post is 20 or less, which keeps the steady level at 8/48 of the full swing
or more. A write of a setting outside that set is ignored as a whole, like an out-of-range
write, so neither field nor either select moves. For example, 0x0090 (h_pre 9) and 0x008D
(h_pre 8, h_post 13) leave FFE as it was, while 0x008C (h_pre 8, h_post 12) is taken.

| Bits | Field | Reset | Valid values |
|---|---|---|---|
| 3:0 | h_post | 8 | 0 to 15, with h_pre + h_post ≤ 20 |
| 7:4 | h_pre | 0 | 0 to 8, with h_pre + h_post ≤ 20 |
| 15:8 | | 0 | must be written 0 |

Each tap has a thermometer code of whole slices, floor(h / 2), and one half-slice for an odd
setting. Post slices fill the row from slice 0 up and pre slices from slice 22 down, so the two
taps never meet on one slice. At the largest settings, h_post = 15 takes slices 0 to 6 and
h_pre = 8 takes slices 19 to 22, and slices 7 to 18 stay on the main cursor. A slice whose
selects are both low is on the main cursor.

| Select | Slice | High when |
|---|---|---|
| post_sel[i], i = 0 to 6 | whole slice i | i < floor(h_post / 2) |
| post_sel[7] | half-slice A | h_post is odd |
| pre_sel[i], i = 0 to 3 | whole slice 22 − i | i < floor(h_pre / 2) |
| pre_sel[4] | half-slice B | h_pre is odd |

For example, h_pre = 3 and h_post = 5 give post_sel = 1000_0011 and pre_sel = 1_0001: slices 0
and 1 and half-slice A on the post-cursor, slice 22 and half-slice B on the pre-cursor, and
slices 2 to 21 on the main cursor. The selects change on the edge that takes the write, in any
state, and a write in mission neither parks the driver nor disturbs the sequencer.

## Co-simulation wrapper

`rtl/tx_digital_cosim.sv` wraps tx_digital for ngspice's d_cosim on Icarus, with one input and
one output vector. word, lb8 and reg_wdata are tied to zero, reg_we low, and reg_addr to STATUS,
so reg_rdata carries the flags. It is built by `make rtl` into
`build/rtl/tx_digital_cosim.vvp`.

The Icarus shim of d_cosim holds each port's value in one 32-bit word, so a port can't be wider
than 32 bits, and a 33-bit port hangs the simulation at its first step. ck_en is therefore left
out. It is constant high here, because CTRL is zero and idle is never requested. d_cosim gives
the first node of an instance vector the most significant bit, and the wrapper packs its vectors
so that the instance line reads in the order below.

| Position | Input | Bit |
|---|---|---|
| 1 | ck312 | 7 |
| 2 | rstb | 6 |
| 3 | cmp_pu | 5 |
| 4 | cmp_pd | 4 |
| 5 | cmp_valid_pu | 3 |
| 6 | cmp_valid_pd | 2 |
| 7 | ckmon | 1 |
| 8 | wclk_ret | 0 |

| Position | Output | Bits |
|---|---|---|
| 1 | cal_en | 31 |
| 2 | cal_win1 | 30 |
| 3 | cal_win2 | 29 |
| 4 | cal_clk | 28 |
| 5 | cal_rst | 27 |
| 6 to 10 | rep_pub 0 to 4 | 26 to 22 |
| 11 to 15 | rep_pd 0 to 4 | 21 to 17 |
| 16 | rep_halfb | 16 |
| 17 | rep_half | 15 |
| 18 to 22 | pub 0 to 4 | 14 to 10 |
| 23 to 27 | pd 0 to 4 | 9 to 5 |
| 28 | cal_done | 4 |
| 29 | cal_fail_pu | 3 |
| 30 | cal_fail_pd | 2 |
| 31 | timeout | 1 |
| 32 | park | 0 |

These instance lines ran in ngspice 45 from the project's top folder, with the inputs and outputs
converted by adc_bridge and dac_bridge:

```
.model txd d_cosim simulation="ivlng" sim_args=["build/rtl/tx_digital_cosim.vvp"] delay=10p
atxd [d_ck312 d_rstb d_cmp_pu d_cmp_pd d_cmp_valid_pu d_cmp_valid_pd d_ckmon d_wclk_ret]
+ [d_cal_en d_cal_win1 d_cal_win2 d_cal_clk d_cal_rst d_rep_pub_0 d_rep_pub_1 d_rep_pub_2
+ d_rep_pub_3 d_rep_pub_4 d_rep_pd_0 d_rep_pd_1 d_rep_pd_2 d_rep_pd_3 d_rep_pd_4 d_rep_halfb
+ d_rep_half d_pub_0 d_pub_1 d_pub_2 d_pub_3 d_pub_4 d_pd_0 d_pd_1 d_pd_2 d_pd_3 d_pd_4
+ d_cal_done d_cal_fail_pu d_cal_fail_pd d_timeout d_park] txd
```

sim_args is resolved from ngspice's working directory, so a bench in its own folder gives an
absolute path. d_cosim delays its outputs by 1 ns unless delay is set. In that run rstb rose at
10 ns, both valid flags were held high, cmp_pu low and cmp_pd high. cal_en rose at 65.7 ns, the
first cal_win1 at 1067.3 ns, cal_win2 102.4 ns and cal_clk 182.4 ns after it, and cal_done at
2296.1 ns, six frames later, with the codes at 31 and 0 and both cal_fail flags set. The run
took 2.0 CPU seconds for 2.6 µs.

## Synthesis

`rtl/tx_digital_synth.sh`, run by `make rtl`, reads the sources with read_slang, synthesises
tx_digital flat onto the kit's typical Liberty, and writes `build/rtl/tx_digital.v` after
`check -assert`. The result is 1211 cells, 265 of them flops, and 22329 µm² of cell area. The
ser16to8 netlist and its SPICE subcircuit are built as before. The stock OpenROAD flow
(`doc/notes/flow.md`) places, routes and times the same sources.

## Verification

`tests/test_tx_digital.py` runs the synthesis, compiles the top and the wrapper in Icarus, and
runs two testbenches from `tests/cases/`. `tx_digital_tb.sv` drives the comparators from ideal
replicas whose threshold sits at a fractional code, and checks the following:

| Case | Thresholds pu, pd (codes) | Result pu, pd | cal_fail pu, pd |
|---|---|---|---|
| from reset | 16.45, 9.6 | 16, 9 | 0, 0 |
| middle | 5.3, 24.8 | 5, 24 | 0, 0 |
| top of the bank, inside the half leg | 31.3, 0.3 | 31, 0 | 0, 0 |
| beyond both ends | 31.7, −0.5 | 31, 0 | 1, 1 |
| either side of 16 | 15.2, 16.9 | 15, 16 | 0, 0 |
| after a time-out | 12.5, 20.5 | 12, 20 | 0, 0 |

It also checks every count of every calibration frame against the phase table, the 313 cycles of
bias, 40 bytes of mission data on d8 at the latency of the data path, a frame whose pull-down valid
flag never rises (HALT with timeout and park), the mission watchdog, idle and wake, a wake with a
dead monitor, a PRBS7 and a PRBS15 run of 256 cycles with 4 and 3 injected bit errors (two of them
in one byte), a run with every bit inverted after lock that saturates at 65535, and the register
rules above, among them the FFE settings 0x0035 and 0x008C and the ignored writes 0x0090 and
0x008D. `tx_digital_cosim_tb.sv` checks the wrapper's bit order from reset to mission. The
tests take about 10 s.

The sequencer's start handling, the PRBS length taken at the start of a run, and the order of
park and ck_en at idle entry are checked by the logic bench (`doc/notes/logic-bench.md`), whose
cases write CTRL during a run, write a start during calibration and after a wake time-out, and
time park against ck_en. Its FFE cases write every valid (h_pre, h_post) pair in mission and
place the selects on the slice row, write every invalid pair over two settings and check that
nothing moves, and hold mission for 72 cycles after each of five writes
(`doc/notes/logic-ffe-precursor.md`).

A test of the synthesised netlist checks that each bit of d8 is the Q of a flop on ck312 with
nothing else driving it. The testbenches run on the RTL only. The gate netlist is checked by Yosys
but not simulated, and the real comparator, with its settling and metastability, is left to the
logic bench around the tx_cal model.