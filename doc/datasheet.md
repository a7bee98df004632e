# inseries datasheet

inseries is one transmit lane of a package-level chiplet link in IHP SG13G2 1.2 V CMOS. It takes
16-bit words at 156.25 MHz and sends them as 2.5 Gb/s NRZ from a differential
source-series-terminated (SST) driver into a 100 Ω channel on the package substrate. A 16:8
stage in standard cells, a static-flop 8:4 retimer and three quarter-rate 4:1 muxes feed 25
pre-drivers and SST slices a side (23 whole slices and two half-slices). Each slice's pull-up and
pull-down carry 5-bit rppd trim banks, which an on-chip calibration sets by integration against
a 0.6 V and a 100 µA reference, so no external resistor is needed. A three-tap FFE puts h_post
of the 48 half-slices on the inverted previous bit (0 to 8.5 dB of de-emphasis) and h_pre on the
inverted next bit (0 to 3.5 dB of pre-shoot). The lane as simulated here runs the two-tap
setting h_post = 8, h_pre = 0; the three-tap lane run is not built yet. The logic,
tx_digital, runs the calibration search, the sequencer, a PRBS7/15 generator and checker and
the register block on ck312. The lane ships with a real-number model and an IBIS-AMI model.

Corners are tt (1.2 V, 25 °C), ss (1.14 V, 125 °C, resistors and capacitors wcs) and ff (1.26 V,
−40 °C, bcs). At ss and ff the references move by 1 % in the direction that pushes the trimmed
impedance away from 50 Ω. Every figure names the run that made it and says whether it comes
from the model, the schematic or an extracted layout. The 4:1 mux is the one drawn block, and
every sign-off bench that holds it simulates its extracted netlist.

## Block diagram

```
 word[15:0] 156.25 MHz          ck0 ck90 ck180 ck270 (625 MHz)
      |                               |
 +----v-------------+  ck312  +-------+  +--------------+
 | tx_digital (RTL) |<--------| ckdiv |<-| ckbuf x4 + 1 |  4 gated, 1 always-on
 | 16:8, sequencer, |         +-------+  +------+-------+
 | PRBS, registers, |<-- mon -- ckmon <---------+ ckq[3:0]
 | cal search       |                           |
 +----+--------+----+   d8[7:0] +--------+      |
      |        +--------------->| retime |<-----+
      | codes, selects,         +--+--+--+      |
      | park, ck_en        dr[3:0] dm[3:0] dp[3:0]
      |                   +------+ +------+ +------+
      |                   | mux4 | | mux4 | | mux4 |<- ckq[3:0]
      |                   | pre  | | main | | post |
      |                   +--+---+ +--+---+ +--+---+
      |                      y yb     y yb     y yb
      |                    +-v--v-----v--v-----v--v-----+
      +------------------->| predrv + slice, 25 a side  |  main, post or pre by selects
      |                    +------+--------------+------+
      |                         pad_p          pad_n ---> pad/ESD --> channel --> 200 fF, 100 Ω
      |   +-----------------------------------------------------+
      +-->| tx_cal: replicas, op-amps, mirrors, cap_cmim,       |<-- vref 0.6 V, iref 100 µA
          | StrongARM with decision-valid (q, valid to logic)   |
          +-----------------------------------------------------+
```

The IP has three parts. tx_lane is the transmit path in transistors, from the clock buffers to
the pads. tx_cal holds the two calibration loops in transistors. tx_digital is the logic,
synthesised onto the kit's standard cells. The logic's 16:8 is the part of tx_digital that lies
on the data path, so the lane netlist carries it as its standard-cell netlist. In tx_digital a
register after the 16:8 and the PRBS select holds d8, which the lane netlist leaves out.

## Ports

### tx_lane

tx_lane (`circuits/tx_lane.sp`) is the subcircuit that the lane and wake benches simulate. In
it the FFE setting is fixed when the driver netlist is written (`circuits/driver_netlist.py`,
h_post = 8 and h_pre = 0 in the lane), and ck312 stays inside, between ckdiv, the 16:8 and the
retimer. In the IP, ck312 also leaves ckdiv for tx_digital, and the post_sel and pre_sel outputs
of tx_digital drive the select pins of the pre-drivers, which the netlist ties.

| Port | Direction | Domain | Connects to | Function |
|---|---|---|---|---|
| word[15:0] | in | wclk, taken on the ck312 edge where wclk falls | core | data word, bit 0 sent first |
| wclk | out | 156.25 MHz, ck312 / 2 | core | word clock |
| ck0, ck90, ck180, ck270 | in | 625 MHz | clock source | quarter-rate phases, one UI (400 ps) apart |
| rstb | in | asynchronous, active low | core | resets ckdiv, the 16:8 and ckmon |
| ck_en | in | ck312 | tx_digital | runs the four gated clock buffers |
| park | in | ck312 | tx_digital | forces the outputs of all three mux4 low, so every slice pulls down |
| pub[4:0] | in | ck312 | tx_digital | driver pull-up code, active low |
| pd[4:0] | in | ck312 | tx_digital | driver pull-down code |
| pad_p, pad_n | out | 2.5 Gb/s NRZ | package channel | differential output, 50 Ω each side after trim |
| mon | out | asynchronous | tx_digital ckmon | gated-clock monitor, toggles every 6.4 ns while the gated phases run |
| vdd_ckbuf | supply | 1.2 V | | the four gated clock buffers and the always-on one |
| vdd_ckdiv | supply | 1.2 V | | ckdiv |
| vdd_ckmon | supply | 1.2 V | | ckmon, its reset gate and its three dummies |
| vdd_ser16to8 | supply | 1.2 V | | the 16:8 standard cells |
| vdd_retime | supply | 1.2 V | | retime |
| vdd_mux4 | supply | 1.2 V | | the three mux4 |
| vdd_driver | supply | 1.2 V | | pre-drivers, slices and the pads' ESD diodes |
| vss | supply | 0 V | | ground of every cell |

Every supply is 1.2 V ±5 %. The driver has its own supply apart from the clocking, as an
integrator would route it, and the split lets a bench sense each group's current.

### tx_cal

| Port | Direction | Domain | Connects to | Function |
|---|---|---|---|---|
| vref | in | analog | reference | 0.6 V ±1 % |
| iref | in | analog | reference | 100 µA ±1 % |
| en, win1, win2, rst, clk | in | ck312 | tx_digital cal_en, cal_win1, cal_win2, cal_rst, cal_clk | enable, integration windows, integrator reset, comparator clock |
| pub[4:0], pd[4:0], halfb, half | in | ck312 | tx_digital rep_pub, rep_pd, rep_halfb, rep_half | replica codes and half legs |
| qpu, qpd | out | low phase of cal_clk | tx_digital cmp_pu, cmp_pd | StrongARM decisions, high when the replica conducts more than the target |
| valid_pu, valid_pd | out | low phase of cal_clk | tx_digital cmp_valid_pu, cmp_valid_pd | high once the two StrongARM outputs differ, until the next rising clock |
| vdd, vss | supply | 1.2 V, 0 V | | |

The op-amps, mirrors and comparators are powered down while en is low, which is every state but
bias and calibration.

### tx_digital

Every output except reg_rdata comes straight from a flop. Asynchronous inputs pass two
synchroniser flops before any logic reads them. `doc/tx_digital.md` describes the module
further.

| Port | Direction | Domain | Connects to | Function |
|---|---|---|---|---|
| ck312 | in | 312.5 MHz | tx_lane ckdiv | logic clock |
| rstb | in | asynchronous assert, release two ck312 edges later | core | reset, active low |
| word[15:0], wclk | in, out | wclk | core | the 16:8's word and word clock, as in tx_lane |
| wclk_ret | in | asynchronous | core | the word clock back from the core's launch flops, watched in mission |
| d8[7:0] | out | ck312 | tx_lane retime | byte to the retimer, bit 0 first, the PRBS generator in a PRBS run, one ck312 cycle behind the 16:8 |
| lb8[7:0] | in | ck312 | loopback | byte for the PRBS checker |
| reg_we, reg_addr[2:0], reg_wdata[15:0] | in | ck312 | core | register write, one cycle a write |
| reg_rdata[15:0] | out | combinational from reg_addr | core | register read |
| cal_en, cal_win1, cal_win2, cal_clk, cal_rst | out | ck312 | tx_cal | calibration enable and frame phases |
| cmp_pu, cmp_pd, cmp_valid_pu, cmp_valid_pd | in | asynchronous | tx_cal | decisions and valid flags |
| rep_pub[4:0], rep_pd[4:0], rep_halfb, rep_half | out | ck312 | tx_cal | replica codes and half legs |
| pub[4:0], pd[4:0] | out | ck312 | tx_lane | driver codes |
| post_sel[7:0] | out | ck312 | tx_lane pre-drivers | bits 0 to 6 put whole slices 0 to 6 on the post-cursor (h_post / 2 of them), bit 7 half-slice A (h_post odd) |
| pre_sel[4:0] | out | ck312 | tx_lane pre-drivers | bits 0 to 3 put whole slices 22 down to 19 on the pre-cursor (h_pre / 2 of them), bit 4 half-slice B (h_pre odd) |
| park, ck_en | out | ck312 | tx_lane | park and clock enable |
| ckmon | in | asynchronous | tx_lane mon | gated-clock monitor |

## Registers

The register block is on ck312. A write with a bit set outside its register's fields is ignored,
so 0x0100 written to FFE leaves both taps as they were. FFE also ignores a write of h_pre above 8
or of h_pre + h_post above 20, which keeps the steady level at 8/48 of the full swing or more.
Writes to the read-only addresses are ignored too.

| Address | Name | Fields | Reset | Access | Function |
|---|---|---|---|---|---|
| 0 | CTRL | 0 start, 1 idle, 2 prbs, 3 prbs15, 4 override, 15:8 prbs_len | 0x0000 | read/write | start clears when the sequencer takes it |
| 1 | FFE | 3:0 h_post, 7:4 h_pre | 0x0008 | read/write | post-cursor and pre-cursor settings, applied on the edge that takes the write |
| 2 | STATUS | 3:0 state, 4 cal_done, 5 cal_fail_pu, 6 cal_fail_pd, 7 timeout, 8 codes_stale, 9 prbs_locked | 0x0000 | read only | bits 4 to 8 clear when a start is taken |
| 3 | PU_CODE | 4:0 | 16 | read/write | pull-up code in use; a written code is used while CTRL.override is set |
| 4 | PD_CODE | 4:0 | 16 | read/write | as PU_CODE, for the pull-down |
| 5 | PRBS_ERR | 15:0 | 0 | read only | checker error count, saturating at 65535, cleared when a PRBS run starts |
| 6, 7 | | | 0 | read only | read zero |

## Modes

From reset the lane runs bias and calibration, loads the codes and the FFE setting while parked,
and enters mission on its own. Idle and wake alternate from mission, and a PRBS run is started
with CTRL.prbs and CTRL.start together. Every state but HALT has a time-out counted in ck312
cycles (3.2 ns), and no time-out parks a working lane.

A start is taken in every state but RESET, BIAS and CAL, and it always goes to BIAS with park
held. A start written during calibration is taken at the end of FFE_LOAD, once the codes are
loaded, so park does not fall between the two calibrations. A lane whose wake timed out can be
restarted this way without a reset. A PRBS run takes its length from CTRL.prbs_len when it
starts, and a write during the run sets the next run.

| Code | State | Waits for | Count (ck312) | Time | At its time-out |
|---|---|---|---|---|---|
| 0 | RESET | its count, synchronisers flushed | 16 | 51.2 ns | goes on to BIAS |
| 1 | BIAS | its count, with cal_en high | 313 | 1.0 µs | goes on to CAL |
| 2 | CAL | both valid flags at the end of each frame | 64 a frame, 6 frames | 204.8 ns a frame | STATUS.timeout, park, HALT |
| 3 | FFE_LOAD | its count, parked, codes loaded | 8 | 25.6 ns | IDLE_ENTRY if CTRL.idle, PRBS if CTRL.prbs, else MISSION |
| 4 | MISSION | an edge of wclk_ret | 64 since the last edge | 204.8 ns | STATUS.timeout, parked while wclk_ret is stopped |
| 5 | PRBS | its run length | CTRL.prbs_len × 128, as written when the run started | 409.6 ns a unit | freezes the error count, back to MISSION |
| 6 | IDLE_ENTRY | the monitor stopping after ck_en falls | 64 | 204.8 ns | STATUS.timeout, stays parked, IDLE |
| 7 | IDLE | a long idle | 2^20 | 3.4 ms | STATUS.codes_stale, stays in IDLE with the codes kept |
| 8 | WAKE | the monitor running after ck_en rises | 64 | 204.8 ns | STATUS.timeout, stays parked in WAKE |
| 9 | HALT | CTRL.start or reset | | | |

A calibration frame is 64 ck312 cycles, two periods of the 9.77 MHz calibration clock. The
reference current charges the integrator in counts 0 to 23 and the replica current discharges
it in counts 32 to 55. cal_clk is high in counts 57 and 58, and the logic reads both decisions
at count 63. Five sign-only decisions set each replica's code, both replicas in the same
frames, and a sixth, the verify frame, raises STATUS.cal_fail_pu or cal_fail_pd only for a
saturated code: a replica still above its target at code 0, or still below it at code 31 with
the half leg on. A flag therefore marks a replica at or past the end of the bank's reach, and
a code between 1 and 30 never raises one. From the release of reset the logic reaches mission with
calibrated codes in 723 ck312 cycles (2.31 µs). The model and the transistor trim give the
calibration time in the results below.

Idle parks the driver (both pads pulled down behind 50 Ω), drops ck_en a ck312 cycle and a half
later and keeps every code and the FFE setting, so wake needs no new calibration. The logic and
ck312 keep running, because only the four data-path buffers are gated. Wake raises ck_en half a
ck312 cycle after the command, from a flop on the falling edge, waits for the monitor, and
releases park two ck312 cycles after the monitor reads running.

## Results

The tables below are written by `doc/tables.py` from the output folders of a sign-off run, so a
new run replaces them with one command:

```
build/venv/bin/python doc/tables.py build/signoff/inseries --mux4 build/signoff/mux4 \
    --name "CI run of commit <commit>" doc/datasheet.md README.md
```

It rewrites each block between `<!-- table NAME -->` and `<!-- end table -->` and leaves the text
around it. The statuses are sign-off's own. Only SIGNOFF PASS is signed off, and a row that is
not met stands in `signoff/pending` with its reason. In the From column, "schematic lane,
extracted mux4" means that the three mux4 in the lane are the netlist extracted from the drawn cell
(capacitance only) and every other leaf is its schematic with estimated wire loads.

### Specification rows

<!-- table spec -->
From the CI run of commit 8c6c38e, which ended SIGNOFF OPEN for `signoff/inseries.toml` and SIGNOFF PASS for `signoff/mux4.toml`.

| Row | Figure | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|---|
| `prbs_errors_tt` | PRBS7 bit errors at the far-end pad, typical corner | at most 0 | 0 |  |  | schematic lane, extracted mux4 | met |
| `prbs_bits_tt` | bits compared, typical corner | at least 127 | 127 |  |  | schematic lane, extracted mux4 | met |
| `prbs_errors` | PRBS7 bit errors at the far-end pad | at most 0 | 0 | 0 | 0 | schematic lane, extracted mux4 | met |
| `prbs_bits` | bits compared | at least 127 | 127 | 127 | 127 | schematic lane, extracted mux4 | met |
| `eye_height` | far-end eye height at 3.5 dB (mVppd) | at least 150 |  | 340.3 |  | schematic lane, extracted mux4 | met |
| `eye_width` | far-end eye width at 3.5 dB (UI) | at least 0.55 |  | 0.788 |  | schematic lane, extracted mux4 | met |
| `eye_width_stretch` | far-end eye width, stretch (UI) | at least 0.65, stretch |  | 0.788 |  | schematic lane, extracted mux4 | met (stretch) |
| `zpu` | pull-up after trim, 10 mismatch samples (Ω) | 46 to 54 | 48.44 – 50.86 | 49.57 – 51.79 | 47.13 – 49.81 | schematic | met |
| `zpd` | pull-down after trim, 10 mismatch samples (Ω) | 46 to 54 | 49.27 – 50.79 | 50.34 – 51.72 | 48.01 – 49.66 | schematic | met |
| `zpu_stretch` | pull-up after trim, stretch (Ω) | 48 to 52, stretch | 48.44 – 50.86 | 49.57 – 51.79 | 47.13 – 49.81 | schematic | missed (stretch) |
| `zpd_stretch` | pull-down after trim, stretch (Ω) | 48 to 52, stretch | 49.27 – 50.79 | 50.34 – 51.72 | 48.01 – 49.66 | schematic | met (stretch) |
| `zpu_untrimmed` | pull-up at code 16, untrimmed (Ω) | printed | 49.82 – 50.17 | 56.90 – 57.34 | 43.67 – 43.96 | schematic | printed |
| `zpd_untrimmed` | pull-down at code 16, untrimmed (Ω) | printed | 49.95 – 50.07 | 57.13 – 57.32 | 44.50 – 44.59 | schematic | printed |
| `deemph_range` | largest de-emphasis setting (dB) | at least 6 | 8.509 | 8.492 | 8.514 | schematic | met |
| `deemph_step` | largest de-emphasis step (dB) | at most 1.5 | 0.9145 | 0.914 | 0.9147 | schematic | met |
| `deemph_zero` | de-emphasis at h = 0 (dB) | at most 0.25 | 0 | 0 | 0 | schematic | met |
| `preshoot_range` | largest pre-shoot setting, h_pre = 8 (dB) | at least 3 | 3.515 | 3.504 | 3.519 | schematic | met |
| `preshoot_step` | largest pre-shoot step (dB) | at most 1.5 | 0.526 | 0.5248 | 0.5264 | schematic | met |
| `preshoot_zero` | pre-shoot at h_pre = 0 (dB) | at most 0.25 | 0 | 0 | 0 | schematic | met |
| `prbs_errors_precursor` | PRBS7 at 2.5 Gb/s, far-end pad, h_pre = 2 and h_post = 8, codes from the real logic on the model, transistors | at most 0 |  |  |  | schematic | not run, pending |
| `prbs_bits_precursor` | bits compared at the far-end pad, h_pre = 2 and h_post = 8, transistors | at least 127 |  |  |  | schematic | not run, pending |
| `eye_height_precursor` | far-end inner eye height at h_pre = 2 and h_post = 8, transistors | at least 150 |  |  |  | schematic | not run, pending |
| `model_eye_precursor` | real-number model's far-end eye height against the lane's at h_pre = 2 and h_post = 8, magnitude | at most 20 |  |  |  | schematic | not run, pending |
| `ami_eye_precursor` | IBIS-AMI far-end eye height against the lane's at h_pre = 2 and h_post = 8, magnitude | at most 20 |  |  |  | schematic | not run, pending |
| `wake` | wake from idle to within 5 % (ns) | at most 20 |  | 18.45 |  | schematic, extracted mux4 | met |
| `reset_cal` | reset to calibrated codes (µs) | at most 10 | 2.288 | 2.288 | 2.288 | model | met |
| `energy` | energy per bit at 3.5 dB, clock buffers included (pJ/bit) | at most 10 | 7.968 |  |  | schematic lane, extracted mux4 | met |
| `model_eye` | model eye height against the lane's (%) | at most 20 | 3.54 |  |  | model against the lane | met |
| `ami_eye` | IBIS-AMI eye height against the lane's (%) | at most 20 | 2.8 |  |  | IBIS-AMI against the lane | met |
| `model_eye_corners` | model eye height against the lane's, every corner (%) | at most 20, stretch | 3.54 | 9.39 | 1.89 | model against the lane | met (stretch) |
| `logic_failures` | logic bench, failed checks | at most 0 | 0 |  |  | model | met |
| `cal_fail_flagged` | logic bench, 45 % cases that raised cal_fail | at least 2 | 4 |  |  | model | met |
| `reset_unknowns` | outputs unknown after reset, Icarus | at most 0 | 0 |  |  | model | met |
| `setup_slow` | setup slack, slow library, 5 % derate (ns) | at least 0 | 0.1658 |  |  | routed logic | met |
| `hold_slow` | hold slack, slow library, 5 % derate (ns) | at least 0 | 0.16 |  |  | routed logic | met |
| `setup_fast` | setup slack, fast library, 5 % derate (ns) | at least 0 | 0.8724 |  |  | routed logic | met |
| `hold_fast` | hold slack, fast library, 5 % derate (ns) | at least 0 | 0.1129 |  |  | routed logic | met |
| `route_drc` | detailed-route DRC violations | at most 0 | 0 |  |  | routed logic | met |
| `route_antenna` | antenna violations | at most 0 | 0 |  |  | routed logic | met |
| `flow_period` | clock period in the flow's constraints (ns) | at most 3.2 | 3.2 |  |  | routed logic | met |
| `flow_derate` | derate in the slack figures (%) | at least 5 | 5 |  |  | routed logic | met |
| `mux4_skew_extracted` | mux4 y/yb skew, drawn cell alone (ps) | at most 10 | 1.338 | 0.97 | 1.973 | extracted | met |
<!-- end table -->

The lane rows come from one run a corner of 189 simulated bits, of which 127 (one PRBS7 period) are compared. Such
a run shows that the lane carries data, and it proves no error rate. ngspice's devices are
silent in a transient, so the eye holds no noise.

### Own rows

The project's own rows hold the blocks to their budgets and cover the design review's fixes.

<!-- table own -->
From the CI run of commit 8c6c38e, which ended SIGNOFF OPEN for `signoff/inseries.toml` and SIGNOFF PASS for `signoff/mux4.toml`.

| Row | Figure | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|---|
| `wake_clock` | wake command to the first gated ckq_0 rise | printed |  | 4.654 |  | schematic, extracted mux4 | printed |
| `wake_monitor` | first gated ckq_0 rise to the ck312 edge where the logic's monitor runs | printed |  | 4.947 |  | schematic, extracted mux4 | printed |
| `wake_park` | monitor running to the pads settled (settle count, park, muxes and driver) | printed |  | 8.849 |  | schematic, extracted mux4 | printed |
| `retime_setup` | worst retime output change before its mux window opens | at least 150 | 444.1 | 292.5 | 542.0 | schematic, extracted mux4 load | met |
| `retime_hold` | worst retime output change after its mux window closes | at least 150 | 572.8 | 649.2 | 524.4 | schematic, extracted mux4 load | met |
| `retime_bits` | retime outputs against the pattern sent, per mux window | at most 0 | 0 | 0 | 0 | schematic, extracted mux4 load | met |
| `ckbuf_delay` | clock buffer delay | at most 150 | 94.62 | 128.0 | 72.25 | schematic, extracted mux4 load | met |
| `ckbuf_phase` | phase error between the four gated buffers | at most 5 | 3.165 | 4.201 | 1.997 | schematic, extracted mux4 load | met |
| `ckbuf_glitch` | runt pulses on ckq when en stops and restarts it | at most 0 | 0 | 0 | 0 | schematic, extracted mux4 load | met |
| `cal_round_pu` | trimmed pull-up replica, half leg on, against 1200 ohm; the search truncates with the replica's half leg off | −0.5 to 0.5 | −0.0512 |  |  | schematic | met |
| `cal_round_pd` | trimmed pull-down replica, half leg on, against 1200 ohm | −0.5 to 0.5 | −0.0345 |  |  | schematic | met |
| `cal_pass_pu` | pull-up search ends without cal_fail_pu, which the verify frame raises only for a code saturated at 0 or 31, transistor loop | at most 0 | 0 | 0 | 0 | schematic | met |
| `cal_pass_pd` | pull-down search ends without cal_fail_pd, which the verify frame raises only for a code saturated at 0 or 31, transistor loop | at most 0 | 0 | 0 | 0 | schematic | met |
| `cal_timeout` | the logic saw both valid flags in every frame and ended the verify frame, transistor loop | at most 0 | 0 | 0 | 0 | schematic | met |
| `cal_time` | cal_en rise to the end of the verify frame, tx_digital co-simulated with the transistor loop | printed | 2.230 | 2.230 | 2.230 | schematic | printed |
| `replica_reach_pu` | code where the pull-up replica crosses 1200 ohm, half leg off | 3 to 28 | 16.45 | 27.25 | 8.097 | schematic | met |
| `replica_reach_pd` | code where the pull-down replica crosses 1200 ohm, half leg off | 3 to 28 | 16.47 | 27.14 | 9.002 | schematic | met |
| `replica_step_pu` | largest pull-up bank step above code 0, of the conductance at its code | at most 2 | 1.902 | 1.819 | 1.980 | schematic | met |
| `replica_step_pd` | largest pull-down bank step above code 0, of the conductance at its code | at most 2 | 1.932 | 1.861 | 1.958 | schematic | met |
| `replica_step0_pu` | pull-up bank step at code 0, of the conductance there | at most 3 | 1.944 | 1.859 | 2.024 | schematic | met |
| `replica_step0_pd` | pull-down bank step at code 0, of the conductance there | at most 3 | 1.976 | 1.903 | 2.002 | schematic | met |
| `slice_pu_0v3` | slice pull-up at code 16 with the pad at 0.3 V | printed | 1203 | 1377 | 1053 | schematic | printed |
| `slice_pu_0v9` | slice pull-up at code 16 with the pad at 0.9 V | printed | 1196 | 1365 | 1049 | schematic | printed |
| `slice_pd_0v3` | slice pull-down at code 16 with the pad at 0.3 V | printed | 1197 | 1366 | 1067 | schematic | printed |
| `slice_pd_0v9` | slice pull-down at code 16 with the pad at 0.9 V | printed | 1203 | 1381 | 1071 | schematic | printed |
| `pad_cap` | pad metal and ESD diodes at 0.6 V | 180 to 220 | 199.8 | 202.7 | 197.1 | schematic | met |
| `driver_cap` | driver capacitance on one pad at 1.25 GHz, 25 slices, pads left out | printed | 1567 | 1518 | 1627 | schematic | printed |
| `integ_swing_ss` | integrator swing over one 76.8 ns window | at least 0.5 |  | 0.5239 |  | schematic | met |
| `integ_swing_ff` | integrator swing over one 76.8 ns window | at most 0.62 |  |  | 0.5540 | schematic | met |
| `cmp_offset` | StrongARM input offset, 3 sigma | at most 10 | −9.652 to 7.929 (mean ± 3σ) |  |  | schematic | met |
| `cmp_decision` | StrongARM decision 1 mV past its offset | at most 5 | 1.977 | 2.872 | 1.388 | schematic | met |
| `cmp_valid` | valid flag after the rising clock, 1 mV past the offset | at most 5 | 2.077 | 3.003 | 1.469 | schematic | met |
| `cmp_valid_errors` | valid dropped before the next rising clock, not cleared by it, or raised with the input pair cut off | at most 0 | 0 | 0 | 0 | schematic | met |
| `opamp_gain` | calibration op-amp open-loop DC gain in tx_cal at the trimmed code, lowest of the three op-amps | at least 60 | 64.96 | 60.84 | 67.23 | schematic | met |
| `opamp_pm_pd` | phase margin in tx_cal's pull-down replica loop, probed at the op-amp input, at the trimmed code | at least 60 | 73.21 | 80.06 | 61.22 | schematic | met |
| `opamp_pm_pu` | phase margin in tx_cal's pull-up replica loop, probed at the op-amp input, at the trimmed code | at least 60 | 74.48 | 81.64 | 62.51 | schematic | met |
| `opamp_offset` | calibration op-amp input offset, 3 sigma, unity-gain follower at vref | at most 3 | −1.569 to 1.843 (mean ± 3σ) |  |  | schematic | met |
| `opamp_pm_vs` | phase margin in tx_cal's level-shift loop (vref across R1 of cal_vshift), probed at the op-amp input | at least 60 | 69.00 | 74.84 | 60.96 | schematic | met |
| `opamp_settle` | tx_cal's replica loops settle to 0.1 % after a code step of at least 2 %, worse of pull-up and pull-down, node and copy current | at most 10 | 13.49 | 26.39 | 7.508 | schematic | missed, pending |
| `opamp_settle_vs` | tx_cal's level-shift loop settles to 0.1 % after a 2 % step of vref at the bench source, sense node and vdd - vpuref | at most 10 | 14.57 | 24.11 | 9.712 | schematic | missed, pending |
| `ckdiv_delay` | divider clock-to-out | at most 250 | 145.6 | 199.2 | 104.7 | schematic | met |
| `ckmon_period` | gated-clock monitor period, eight 1.6 ns periods of ckq | 12.7 to 12.9 | 12.8 | 12.8 | 12.80 | schematic | met |
| `ckmon_edges` | monitor edges not four ckq rises after the one before, across two stops and restarts of the gated clock | at most 0 | 0 | 0 | 0 | schematic | met |
| `ckmon_pin` | monitor clock-pin charge over vdd, within 20 % of a retime ckq pin (6 fF at tt) | 4.8 to 7.2 | 5.891 | 5.669 | 6.173 | schematic | met |
| `mux4_skew` | y against yb | at most 10 | 1.616 – 3.51 | 1.9 – 4.17 | 1.33 – 3.39 | extracted | met |
| `mux4_duty` | mux output duty error | at most 10 | 4.603 – 6.14 | 5.715 – 7.84 | 4.23 – 6.34 | extracted | met |
| `mux4_bits` | mux output against the pattern sent, per window | at most 0 | 0 | 0 | 0 | extracted | met |
| `predrv_edge` | 20-80 % edge at the slice's data gates | at most 60 | 40.26 | 54.96 | 31.54 | schematic | met |
| `zpu_model` | driver pull-up from the slice tables at the code the logic found on the model | 46 to 54 | 49.97 | 50.95 | 48.84 | model | met |
| `zpd_model` | driver pull-down from the slice tables at the code the logic found on the model | 46 to 54 | 49.98 | 50.96 | 48.79 | model | met |
| `start_mission` | reset to mission on the model: MISSION reached, park low, ck_en high, both cal_fail flags low, codes as the replica tables give them | at most 0 | 0 | 0 | 0 | model | met |
| `after_mission` | after mission on the model: both PRBS runs start, last their written length and lock, no model assertion, each checker's count equal to its eye's bit errors | at most 0 | 0 | 0 | 0 | model | met |
<!-- end table -->

### Lane

The lane bench (`benches/lane.py`) first runs the model bench at the same corner and takes the
codes that the logic found there. It then runs the whole transistor lane at h = 8 (3.5 dB) with
PRBS7 words through the pads, the channel and a 100 Ω receiver with 200 fF pads, slices the far
end at 0 V and compares the bits with those sent. The first 62 of the 189 simulated bits cover
reset, latency and 15 bits of warm-up. The energy is the lane supplies' energy over the compared bits.

<!-- table lane -->
From the CI run of commit 8c6c38e (schematic lane, extracted mux4; model and IBIS-AMI lines as named).

| Figure | tt | ss | ff |
|---|---|---|---|
| bit errors / bits compared | 0 / 127 | 0 / 127 | 0 / 127 |
| far-end eye height (mVppd) | 380.3 | 340.3 | 408.0 |
| far-end eye width (UI) | 0.862 | 0.788 | 0.865 |
| energy, whole lane (pJ/bit) | 7.968 | 7.007 | 9.130 |
| codes PU / PD, found by the logic on the model | 16 / 16 | 25 / 25 | 9 / 10 |
| model eye height (mVppd) | 393.8 | 372.3 | 415.7 |
| model eye height against the lane's (%) | 3.54 | 9.39 | 1.89 |
| IBIS-AMI eye height (mVppd) | 390.9 | 367.7 | 417.0 |
| IBIS-AMI eye height against the lane's (%) | 2.80 | 8.04 | 2.21 |
| link budget eye height, from the model's tables (mVppd) | 511.3 | 481.4 | 542.5 |
<!-- end table -->

![far-end eye at tt](eye_tt.png)
![far-end eye at ss](eye_ss.png)
![far-end eye at ff](eye_ff.png)

The three eyes are plotted by `benches/plot_eye.py` from the far-end waveforms of the CI run
named in each plot's title. `make lane` rewrites `doc/eye_tt.png` from its own run at tt.

The IBIS-AMI line is the far-end eye of the same bits built from `build/ibis/inseries.ibs` (the
column of the lane's corner), the AMI FFE at h = 8 and the channel's pulse response, and measured
by the lane's own code. The link budget is the plain estimate of the next paragraph. It leaves
out the driver's capacitance and edge, which the model and the IBIS-AMI model carry, so it stands
about a third above the lane (`doc/notes/budget.md`).

The link budget (`model/budget.py`) estimates the far-end eye from the model's driver tables,
the channel's pulse response and the FFE, and the lane prints it beside the transistor eye. The
model's margin scan at tt (`make bathtub`) is a bathtub of the estimated error rate against the
sampling phase, with the noise and jitter that it assumes printed on the plot. It is from the
model, and the plot names its run.

![bathtub of the model at tt](bathtub_tt.png)

### Energy per bit

The plan budgeted 6.6 pJ/bit at tt and 3.5 dB against the specification's 10 pJ/bit, for the
two-tap lane with two mux4:

| Block, at 3.5 dB with PRBS | Plan (mW) | Plan (pJ/bit) |
|---|---|---|
| driver, DC and shoot-through | 9.3 | 3.7 |
| pre-drivers and slice gates | 2.5 | 1.0 |
| two mux4 | 1.3 | 0.5 |
| retime and ckdiv | 1.3 | 0.5 |
| clock buffers | 1.5 | 0.6 |
| 16:8 standard cells | 0.8 | 0.3 |
| lane | 16.7 | 6.6 |

The lane bench senses each supply group of tx_lane through its own source and prints one figure
for each group over the same compared bits as the total. The split below is from the schematic
lane with the extracted mux4. The calibration op-amps, mirrors and comparators are powered down
in mission, so they are in none of these figures.

<!-- table energy -->
From the CI run of commit 8c6c38e (schematic lane, extracted mux4, pJ/bit).

| Figure | tt | ss | ff |
|---|---|---|---|
| clock buffers, four gated and the always-on one | 0.412 | 0.368 | 0.460 |
| ckdiv | 0.051 | 0.046 | 0.059 |
| ckmon with its and2 and dummies | 0.043 | 0.038 | 0.048 |
| 16:8 standard cells | 0.084 | 0.075 | 0.096 |
| retime | 0.127 | 0.111 | 0.144 |
| three mux4 | 0.775 | 0.683 | 0.875 |
| driver, pre-drivers and slices | 6.476 | 5.685 | 7.448 |
| lane, all groups | 7.968 | 7.007 | 9.130 |
<!-- end table -->

### Impedance after trim

The `imped` bench runs the calibration as one transient from the release of rstb to the loaded
codes, with tx_digital co-simulated in ngspice (d_cosim on Icarus). The logic sets the replica
codes and half legs from the StrongARM outputs of the transistor loop (op-amps, level shift,
mirrors, integrator and comparator). The bench then measures the p side of the driver at h = 8
with the pad held at 0.6 V, at the codes found and at code 16, in a DC deck with the same corner
and mismatch sample. Ten mismatch samples run at each corner. The rows zpu, zpd, their stretch
and untrimmed forms, and the own rows cal_round, cal_pass, cal_timeout and cal_time above hold
its figures.

The trim holds at the temperature and supply where it ran. Nothing retrims in mission or idle,
so after a large temperature change a new calibration (CTRL.start) is needed to stay within 46
to 54 Ω.

A code step moves the slice's conductance by about 2 %, and the search truncates with the replica's
half leg off while every slice keeps its own half leg on, so the trimmed slice lands within half
a step of 1200 Ω. The codes against time of a transistor trim at tt (`make cal-trace`,
schematic) are plotted below, and the plot names its run.

![calibration trace at tt](calibration_trace.png)

### De-emphasis

The `deemph` bench builds the driver of both sides at every h_post from 0 to 15 with h_pre = 0,
at every h_pre from 0 to 8 with h_post = 0, and at three settings with both taps on. It drives
the pre-drivers from static sources behind 100 Ω at the codes that the logic finds on the model,
and takes the DC level pad_p − pad_n into the 100 Ω far-end load with both pads' ESD. With a
half-slices on the pre-cursor, c on the post-cursor and b = 48 − a − c on the main cursor, the
launch level of bit n is proportional to b·x[n] − c·x[n−1] − a·x[n+1]. The de-emphasis is
20·log10 of the bit after a transition over the steady level, (b + c − a)/(b − a − c), and the
pre-shoot is 20·log10 of the bit before a transition over the steady level,
(b + a − c)/(b − a − c). The ideal de-emphasis at h_pre = 0 is 20·log10(24/(24 − h_post)), and
the triode switches take a few hundredths of a dB off it. At ss, h = 12 gave 5.997 dB in the CI
run of commit ec460e8, so the 6 dB row rests on h = 13 and above. The pre-cursor slices are the
same cells as the post-cursor ones, so at h_post = 0 each h_pre gives the pre-shoot that the same
h_post gives as de-emphasis, and the 3 dB row rests on h_pre = 8 (3.52 dB ideal).

<!-- table deemph -->
From the CI run of commit 8c6c38e (schematic), at h_pre = 0.

| h_post | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (dB) | 0.00 | 0.37 | 0.75 | 1.16 | 1.58 | 2.02 | 2.49 | 2.99 | 3.51 | 4.07 | 4.67 | 5.32 | 6.01 | 6.77 | 7.59 | 8.51 |
| ss (dB) | 0.00 | 0.37 | 0.75 | 1.15 | 1.57 | 2.02 | 2.48 | 2.98 | 3.50 | 4.06 | 4.66 | 5.30 | 6.00 | 6.75 | 7.58 | 8.49 |
| ff (dB) | 0.00 | 0.37 | 0.75 | 1.16 | 1.58 | 2.03 | 2.50 | 2.99 | 3.52 | 4.08 | 4.68 | 5.32 | 6.02 | 6.77 | 7.60 | 8.51 |
<!-- end table -->

Pre-shoot at each h_pre:

<!-- table preshoot -->
From the CI run of commit 8c6c38e (schematic), at h_post = 0.

| h_pre | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| tt (dB) | 0.00 | 0.37 | 0.75 | 1.16 | 1.58 | 2.02 | 2.49 | 2.99 | 3.51 |
| ss (dB) | 0.00 | 0.37 | 0.75 | 1.15 | 1.57 | 2.02 | 2.48 | 2.98 | 3.50 |
| ff (dB) | 0.00 | 0.37 | 0.75 | 1.16 | 1.58 | 2.03 | 2.50 | 2.99 | 3.52 |
<!-- end table -->

Both taps on, (h_pre, h_post):

<!-- table ffe_pairs -->
From the CI run of commit 8c6c38e (schematic).

| h_pre, h_post | de-emphasis at tt (dB) | pre-shoot at tt (dB) | de-emphasis at ss (dB) | pre-shoot at ss (dB) | de-emphasis at ff (dB) | pre-shoot at ff (dB) |
|---|---|---|---|---|---|---|
| 2, 8 | 3.92 | 1.16 | 3.91 | 1.16 | 3.92 | 1.16 |
| 8, 12 | 12.04 | 9.54 | 12.03 | 9.54 | 12.04 | 9.54 |
| 5, 15 | 13.53 | 7.04 | 13.51 | 7.04 | 13.53 | 7.04 |
<!-- end table -->

### Wake

The `wake` bench starts from idle and runs the lane less its 16:8 (clock buffers, ckmon, ckdiv,
retime, the three extracted mux4, driver and pads into 100 Ω) with tx_digital co-simulated on the
divider's ck312, each of its outputs at the routed delay of `make flow logic-delays`. It
measures from the ck312 edge that takes the wake command to the centre of the first bit after
which every bit at the pads lies within 5 % of its final level. The row is set at ss, where
sign-off runs the bench. The runs at tt and ff bind nothing, so `make wake-corners` makes them
outside CI. On 22 December 2026 they gave 17.87 ns at tt and 17.35 ns at ff against 18.45 ns at
ss (schematic, extracted mux4, `doc/notes/wake-bench.md`).

<!-- table wake -->
From the CI run of commit 8c6c38e (schematic, extracted mux4).

| Figure | tt | ss | ff |
|---|---|---|---|
| wake command to settled data (ns) | not run | 18.45 | not run |
| of which the clock restart, to the first gated edge (ns) | not run | 4.65 | not run |
| of which the monitor, to the logic's monitor running (ns) | not run | 4.95 | not run |
| of which park, two settle cycles to settled data (ns) | not run | 8.85 | not run |
<!-- end table -->

ckmon is held in reset while ck_en is low, so mon toggles on the first gated edge after a
restart. ck_en leaves tx_digital on the fall of ck312, and at ss its routed delay brings it to
the clock buffers 0.76 ns after a ck0 fall and 0.84 ns before the next, and mon to the
synchroniser 1.26 ns before the sampling point that takes it. Launched on the rise of ck312,
the same delays gave 21.25 ns at ss (`doc/notes/wake-routed-delay.md`).

### Real-number model

The model (`model/`) runs tx_digital as written, in Icarus, with models of the calibration loops,
the retimer, the muxes, the driver and the channel. The model bench (`benches/model.py`) measures
each parameter at the corner it runs at, from the same cells as the transistor benches. The far
end is the launched levels through the channel's pulse response, with the driver's impedance at
the codes found and the pads. `doc/notes/model.md` and `doc/notes/model-link.md` give the
equations.

<!-- table model -->
From the CI run of commit 8c6c38e (model).

| Figure | tt | ss | ff |
|---|---|---|---|
| reset released to both codes calibrated (µs) | 2.288 | 2.288 | 2.288 |
| codes PU / PD found by the logic | 16 / 16 | 25 / 25 | 9 / 10 |
| driver pull-up / pull-down at those codes (Ω) | 49.97 / 49.98 | 50.95 / 50.96 | 48.84 / 48.79 |
| start-to-mission check failures | 0 | 0 | 0 |
| far-end eye height, PRBS7 / PRBS15 (mVppd) | 393.8 / 378.8 | 372.3 / 357.8 | 415.7 / 400.3 |
| far-end eye width, PRBS7 / PRBS15 (UI) | 0.893 / 0.868 | 0.895 / 0.868 | 0.892 / 0.867 |
| bits compared, PRBS7 / PRBS15 | 10217 / 10194 | 10217 / 10194 | 10218 / 10196 |
<!-- end table -->

The model has no noise, no jitter and no mux duty error, so a count of errors from it estimates
the eye's opening and is never a bit error rate. Its eye width is wider than the transistor
lane's for the same reason.

### Logic

tx_digital is synthesised by Yosys onto the kit's standard cells with `check -assert` (`make
rtl`), and `doc/tx_digital.md` gives its size. The logic bench (`benches/logic.py`) runs 30 cases in
Icarus with the loops closed around the model at tt, listed in `doc/notes/logic-bench.md`. The
gate netlist is checked by Yosys and its 16:8 runs as transistors in the lane, but the rest of
it is not simulated.

The `flow` bench takes tx_digital through the kit's stock OpenROAD flow (`flow/run_flow.py`,
`make flow`), at a 3.2 ns ck312 with the slow and fast libraries as its corners, to a routed and
filled block of about 1150 cells (247 flops) on a 288 µm square die at 35 % utilisation. It then
times the routed design once with each library, extracted with the kit's rules, with a 5 %
derate early and late on cells and nets, and fails on any unconstrained port or endpoint
(`check_setup`) apart from the two forwarded clocks. Its figures are the flow rows of the
specification table. `flow/tx_digital.sdc` defines ck312, the word clock wclk (ck312 / 2), the
comparator's clock cal_clk and the word clock returned by the core. d8 leaves the block from
flops and is timed to the fall of ck312 at the port, where the retimer captures it.
`doc/notes/flow.md` has the floorplan and the paths with the least slack.

## IBIS-AMI model

The IBIS-AMI model gives the board and package teams the driver for their channel flows.
`make build` writes it into `build/ibis/`:

| File | Contents | Made by |
|---|---|---|
| `inseries.ibs` | IBIS 7.0 [Component] `inseries` with pad_p (pin 1) and pad_n (pin 2) joined by [Diff Pin], both on the Output [Model] `inseries_tx`: V/I and V/t tables, C_comp, typ from tt, min from ss and max from ff | `make ibis`: the `ibis` bench on transistor decks of the driver at the codes the logic finds on the model, at each corner, then `ibis/ibis_writer.py` |
| `inseries_tx.so` | the AMI FFE, C++ built with g++ from `ibis/ami/inseries_tx.cpp` | `make ami` |
| `inseries_tx.ami` | its parameter file, from `ibis/inseries_tx.ami` | `make ami` |

The driver has no high-impedance state, because each slice's data pair always has one device
on and park pulls both pads down. The clamp tables are therefore those of the pad cell alone.
`doc/notes/ibis.md` describes how each table is measured.

The AMI model has one parameter, h, from 0 to 15 with a default of 8, the same setting as the
FFE register. It puts h of 48 half-slices on the post-cursor, so the main tap is 1 − h/48 and
the post tap −h/48. The de-emphasis bench lands within 0.03 dB of these taps at every setting and
corner. AMI_Init returns the impulse response with the FFE applied, and AMI_GetWave applies it to
a waveform. A channel simulator that reads IBIS-AMI loads `inseries.ibs`, whose [Algorithmic
Model] names the library and the parameter file beside it (Linux, gcc, 64 bits). In Python,
`ibis/ami.py` loads them through pyibis-ami, and `doc/notes/ibis-ami.md` shows the steps.

The AMI library needs a bit time that is a whole number of sample intervals, as its .ami file
says. The lane bench prints the IBIS-AMI far-end eye at every corner, with the IBIS column of that
corner (typ at tt, min at ss, max at ff), and row ami_eye holds it within 20 % of the transistor
lane's eye at tt (the lane table above).

## Channel

The channel model is a coupled 100 Ω RLGC ladder of 24 sections with skin-effect and dielectric
branches, −8.00 dB SDD21 at 1.25 GHz and −1.69 dB at DC, with 2.22 ns of its 2.24 ns delay in
two ideal T lines. It stands for a 376 mm edge-coupled stripline with 20 µm copper, longer than
a route on one package, so that the loss at 1.25 GHz comes from skin and dielectric loss rather
than DC resistance (`doc/notes/channel-flat-loss.md`). No compliance with a standard is claimed.

![channel loss](channel_loss.png)

## mux4 layout

The 4:1 mux has one set of four windows and one merge for both outputs, and y and yb split in
the last stages (a pass gate and an inverter for y, a NAND with park and an inverter for yb).
Its 206 device instances are drawn in Magic from the kit's device generators by
`layout/mux4.tcl` (`make layout`), with the merge on the axis, a mirrored window group on each
side and the split stages at the two ends. The cell is 95.9 µm by 17.6 µm. Each ckq pin loads
12 µm of gate, against 14 µm in the earlier cell with a merge for each output. In the CI run of
commit c1ec728 its own configuration, `signoff/mux4.toml`, passed the kit's DRC deck with no
violation and LVS (206 devices and 13 ports), and reported 1687 µm² of cell area and 173 fF of
extracted wiring capacitance. Its row mux4_skew_extracted is in the specification table above.

![mux4 layout](mux4_layout.png)

## Verification faults

Five planted slips, each a patch applied to a copy of the project, must each fail a row or a
check that passes without them.

<!-- table faults -->
From the CI run of commit 8c6c38e.

| Fault | Slip | Caught by |
|---|---|---|
| `ckdiv_driver_width` | ckdiv's ck312 driver PMOS typed 1.2 µm instead of 12 µm | spec:ckdiv_delay: 510.55 ps (at most 250) at ss |
| `search_wrong_sense` | the calibration search reads the comparator the wrong way round | spec:logic_failures: 198 checks (at most 0) at tt |
| `replica_copy_1to4` | cal_integ's pull-down copy drawn 1:4 instead of 1:5 | spec:zpd_model: 63.3706 ohm (at least 46, at most 54) at ss |
| `precursor_uninverted` | the P side's pre-cursor pre-drivers wired to the pre mux's true output | spec:preshoot_range: 0 dB (at least 3) at tt |
| `nor_via` | the via up from the mux4's NOR output to its split-stage row left out of the layout | lvs:mux4: 60 nets in the layout, 58 in the schematic |
<!-- end table -->

## Unmet and open items

The rows missed in the run above are the calibration loops' settling and the pull-up's ±4 %
stretch band. The settling rows are judged on tx_cal's own loops (the `cal_loop` bench): the
replica loops take 13.5 ns at tt and 26.4 ns at ss and the level-shift loop 14.6 and 24.1 ns,
against 10 ns. These are own block budgets, and the miss does not stop the lane. The continuous
trim simulates the settling after every code change and still meets zpu and zpd with no
calibration failure. Each miss has at least three recorded attempts in its note. The pre-cursor
tap is built in the circuits and the logic and its pre-shoot rows are judged on the `deemph`
bench, while the three-tap lane run (lane_precursor), the model's pre-cursor term and the AMI's
h_pre are not built yet and stand in the list below as such. Two CPU shares of the CI budget, the
mux4 bench's and the five clock benches', were over in both CI runs of the tap, while the whole
spec check and the wall time held (`doc/notes/bench-cpu.md`).

The table below is `signoff/pending`, every open item with its best figure and reason, as it
stood when the tables were written, so it can hold figures of benches built after the run. The
crossed corners (`make crossed`, outside CI) miss four own rows, listed there too.

<!-- table pending -->
As `signoff/pending` stood when the tables were written.

| Item | Figure and reason |
|---|---|
| `inseries:spec:opamp_settle` | 26.4 ns (pull-up) and 23.0 ns (pull-down) at ss against 10 ns on tx_cal's own loops (cal_loop, step of one code and the half leg, 2.35 to 2.38 %); tt 13.5 ns, ff 7.5 ns. The 60 deg margin at ff holds the crossover near 60 MHz there and ss crosses over near 20 MHz. Attempts (doc/notes/cal_opamp-settling-spread.md): a sizing search of about 360 points, twice the bias current, a MOS nulling resistor, and a constant-gm op-amp bias in cal_integ (kept: 28.2 against 30.9 ns at equal margin at ff; with the pass cascode gate caps the worst fell from 37.6 ns as drawn). The calibration still trims: imped's continuous transient, which simulates the settling after every code change, meets zpu and zpd and raises no calibration failure or time-out in its 30 mismatch samples at tt, ss and ff (run of 21 December 2026) |
| `inseries:spec:opamp_settle_vs` | 24.1 ns at ss against 10 ns (cal_loop, 2 % step of vref at the bench source, judged on vsense and vdd - vpuref); tt 14.6 ns, ff 9.7 ns. Same cause as inseries:spec:opamp_settle: the loop crosses over at 22 MHz at ss and its 61.0 deg at ff caps it there. Attempts (doc/notes/cal_opamp-settling-spread.md, doc/notes/cal-loop-margin.md): 4.8 pF on the pass cascode gates (tt 50.7 to 24.5 ns), the constant-gm bias (ss 46.2 to 42.6 ns), the level-shift pass at 24u/1u (ss 42.6 to 24.1 ns); a cap on vpuref slowed it (42 ns at tt). vref is static during a trim, so no trim event makes this step |
| `crossed-opamp_settle` | the own 10 ns of opamp_settle on cal_loop at the crossed corners: 20.3 ns at ss_bcs (ss, 1.14 V, 125 C, bcs), 16.0 at tt_wcs, 15.3 at ss_cold (ss, 1.14 V, -40 C), 14.8 at ff_hot_low (ff, 1.14 V, 125 C), 13.6 at ff_wcs, tt_bcs 9.6 met; the level shift's 10 ns of opamp_settle_vs at every crossing, 13.6 to 26.2 ns (ss_bcs). Same cause and attempts as inseries:spec:opamp_settle (26.4 ns at ss). signoff sim benches/crossed/crossed.toml cal_loop, doc/notes/cal_opamp-crossed-corners.md |
| `crossed-opamp_gain` | 58.1 dB (level-shift op-amp) and 59.9 dB (pull-down) at the crossed corner ss_bcs (ss, 1.14 V, 125 C, bcs) against the own 60 dB of opamp_gain; ff_hot_low 60.0, every other crossing 64.6 or more, ss 60.8. At 125 C with bcs passives the constant-gm bias gives 14.2 uA (10.0 at tt) and the gates sit at 0.38 to 0.40 V, near the bottom of the sink cascode's range; tx_cal as drawn had 33.7 dB there. A lower sink cascode bias or a longer driver would widen the range, not tried. signoff sim benches/crossed/crossed.toml cal_loop, doc/notes/cal_opamp-crossed-corners.md |
| `crossed-replica_step` | 2.013 % largest pull-up bank step at the crossed corner ff_wcs (ff, 1.26 V, -40 C, rppd wcs) against the own 2 % of replica_step_pu; ff 1.980 %, pull-down 1.985 % at ff_wcs. A main leg worth about 1.6 more LSB legs, with the bank legs lengthened to keep code 16 at tt, would fix it; that changes slice, slice_half and cal_replica and every trim figure. The trim still passes there (codes 21 and 22, 48.8 and 49.0 ohm). make crossed, doc/notes/slice-step-crossed.md |
| `crossed-mux4` | mux4_duty at the crossed corners on the extracted mux with one merge for both outputs, 5 mismatch samples: duty error 11.33 to 14.84 ps at ss_cold (ss, 1.14 V, -40 C) and 11.61 to 14.24 ps at ff_hot_low (ff, 1.14 V, 125 C) against 10 ps, nominal 10.95 and 11.85 ps; mux4_skew is now met there (3.97 to 7.10 and 2.43 to 5.18 ps). The cell was balanced at tt, ss and ff, where the duty error is 7.84 ps at most; its dependence on the supply at the crossings was not studied. signoff sim benches/crossed/crossed.toml mux4 --corner ss_cold,ff_hot_low --samples 5 (21 December 2026), doc/notes/mux4-merge-shared.md, doc/notes/crossed-corners.md; the cell with a merge for each output gave 13.01 to 16.57 and 9.26 to 12.85 ps (doc/notes/mux4-pad-load.md) |
| `ci-budget-shares` | CPU shares of the CI budget over on the measured figures: in both CI runs of the pre-cursor tap (c1ec728, f936541; 21 December 2026) the mux4 bench at 702 and 871 s against its 650 s share, and retime, ckbuf, ckdiv, ckmon and predrv at 1,030 and 1,117 s against 1,000; in the CI run of e8264b0 (22 December 2026), on a day when the unchanged benches ran 1.26 to 1.88 times slower, the spec check at 8,824 s against 8,600, the lane at 2,563 against 2,000, mux4 at 882 and the five clock benches at 1,524. The faults with signoff/mux4.toml came to 664 and 714 s against 800 in the first two runs and 946 s (681 and 265) in e8264b0. Scaled by that day's slowdown, the spec check comes to about 5,600 to 5,900 s. The run of 8c6c38e, on a machine as slow, gave the spec check 8,828 s, lane 2,426, mux4 1,142, the clock benches 1,459 and faults with mux4.toml 956 s. The 1,000 s cap on a run (longest 604, 694, 933 and 887 s) and the wall time (1107, 1229, 1675 and 1628 s) hold. doc/notes/bench-cpu.md, The pre-cursor tap, The wake mend and The calibration flag |
| `inseries:spec:prbs_errors_precursor` | not built: the three-tap lane bench lane_precursor (h_pre = 2, h_post = 8 at tt) is not built yet; the tap itself is in the circuits and the logic and is judged on the deemph bench, and the lane runs h_pre = 0 |
| `inseries:spec:prbs_bits_precursor` | not built: as prbs_errors_precursor |
| `inseries:spec:eye_height_precursor` | not built: as prbs_errors_precursor |
| `inseries:spec:model_eye_precursor` | not built: the model's pre-cursor term and the lane_precursor bench are not built yet |
| `inseries:spec:ami_eye_precursor` | not built: the AMI FFE's h_pre parameter and the lane_precursor bench are not built yet |
<!-- end table -->

## Not run

The following were not run, or not in the form that the figures above might suggest:

- No row proves an error rate. Each lane run compares 127 bits. The model's eye assumes no
  noise or jitter, and its bathtub adds the noise and jitter printed on the plot.
- The transistor lane runs at the three corners without mismatch. Mismatch samples run on the
  blocks that match (the trim, the op-amp, the comparator and the mux4).
- tx_digital runs as RTL in Icarus and in the model. Its gate netlist is not simulated apart from
  the 16:8. The routed block is judged by static timing alone. The lane's 16:8 drives the retimer
  without the d8 register of tx_digital.
- tx_cal is not in the lane. The lane takes its codes from the logic on the model, and the
  `imped` bench runs the transistor loops of tx_cal on their own.
- Only the mux4 is drawn. Every other block is a schematic with estimated wire loads.
- The lane's tx_lane netlist fixes h = 8. The other settings run in the de-emphasis bench and the
  model.
- The crossed corners ran once, nominal, outside CI (`doc/notes/crossed-corners.md`).
- No ESD, latch-up, electromigration or IR-drop check was run, and the pad's ESD diodes are the
  kit's as given.

## References

Calibration of termination resistance in IC input/output nodes without an external reference
resistor, by integration, abstract of a candidate's dissertation (National Polytechnic
University of Armenia), chapter 2, for the integrating comparison of a replica against a
reference over two equal windows.
