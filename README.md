# inseries

inseries is one transmit lane of a package-level chiplet link in IHP SG13G2 1.2 V CMOS. It takes
16-bit words at 156.25 MHz and sends them as 2.5 Gb/s NRZ from a differential
source-series-terminated (SST) driver with a three-tap FFE (pre, main and post cursor, 0 to
3.5 dB of pre-shoot and 0 to 8.5 dB of de-emphasis).
The driver's 50 Ω is trimmed on chip by an integrating calibration against a 0.6 V and a 100 µA
reference, so no external resistor is needed. Idle gates the data-path clocks and parks the
driver with every code kept, so wake needs no new calibration. The circuits are hand-written
SPICE for ngspice, the logic is SystemVerilog, the real-number model is SystemVerilog with real
values, the IBIS-AMI FFE is C++, and the benches and measurements are Python.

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

## Results

The sign-off rows of the specification, from the last CI run. Only SIGNOFF PASS is signed off,
and every row that the run did not meet stands in `signoff/pending` with its reason.
`doc/tables.py` writes this table and the datasheet's from a run's output folders, and
`doc/datasheet.md` has the own block rows, each bench's figures at every corner, the ports,
registers and modes. In the From column,
"schematic lane, extracted mux4" means that the three mux4 in the lane are the netlist extracted from
the drawn cell and every other leaf is its schematic with estimated wire loads.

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

The lane figures come from one run a corner of 189 simulated bits, of which 127 (one PRBS7 period)
are compared. Such a run shows that the lane carries data, and it proves no error rate. The model's eyes are
taken over 10,240 bits of PRBS7 and of PRBS15 with no noise or jitter modelled, so they estimate
the opening and give no error rate.

## FFE

Each of the 48 half-slice units of a side takes the main bit, the inverted previous bit (post
cursor) or the inverted next bit (pre cursor). Register FFE holds h_post in bits 3:0 (reset 8)
and h_pre in bits 7:4 (reset 0). A write with h_pre above 8 or h_pre + h_post above 20 is
ignored. tx_digital drives post_sel[7:0], which fills the slice row from slice 0 up, and
pre_sel[4:0], which fills it from slice 22 down, so no slice is on both taps.

| Select | Slice | High when |
|---|---|---|
| post_sel[i], i = 0 to 6 | whole slice i | i < floor(h_post / 2) |
| post_sel[7] | half-slice A | h_post is odd |
| pre_sel[i], i = 0 to 3 | whole slice 22 − i | i < floor(h_pre / 2) |
| pre_sel[4] | half-slice B | h_pre is odd |

The retimer makes three nibble streams from one chain of flops clocked a phase apart: dr for the
pre-cursor mux, dm for the main mux one phase later, and dp for the post mux one phase after
that. In each mux window the pre mux sends the next bit, the main mux the bit itself and the
post mux the bit before. The lane here runs h_post = 8, h_pre = 0; the three-tap lane run is
not built yet. The `deemph` bench gives the driver's DC levels at each setting:

<!-- table deemph -->
From the CI run of commit 8c6c38e (schematic), at h_pre = 0.

| h_post | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (dB) | 0.00 | 0.37 | 0.75 | 1.16 | 1.58 | 2.02 | 2.49 | 2.99 | 3.51 | 4.07 | 4.67 | 5.32 | 6.01 | 6.77 | 7.59 | 8.51 |
| ss (dB) | 0.00 | 0.37 | 0.75 | 1.15 | 1.57 | 2.02 | 2.48 | 2.98 | 3.50 | 4.06 | 4.66 | 5.30 | 6.00 | 6.75 | 7.58 | 8.49 |
| ff (dB) | 0.00 | 0.37 | 0.75 | 1.16 | 1.58 | 2.03 | 2.50 | 2.99 | 3.52 | 4.08 | 4.68 | 5.32 | 6.02 | 6.77 | 7.60 | 8.51 |
<!-- end table -->

<!-- table preshoot -->
From the CI run of commit 8c6c38e (schematic), at h_post = 0.

| h_pre | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| tt (dB) | 0.00 | 0.37 | 0.75 | 1.16 | 1.58 | 2.02 | 2.49 | 2.99 | 3.51 |
| ss (dB) | 0.00 | 0.37 | 0.75 | 1.15 | 1.57 | 2.02 | 2.48 | 2.98 | 3.50 |
| ff (dB) | 0.00 | 0.37 | 0.75 | 1.16 | 1.58 | 2.03 | 2.50 | 2.99 | 3.52 |
<!-- end table -->

<!-- table ffe_pairs -->
From the CI run of commit 8c6c38e (schematic).

| h_pre, h_post | de-emphasis at tt (dB) | pre-shoot at tt (dB) | de-emphasis at ss (dB) | pre-shoot at ss (dB) | de-emphasis at ff (dB) | pre-shoot at ff (dB) |
|---|---|---|---|---|---|---|
| 2, 8 | 3.92 | 1.16 | 3.91 | 1.16 | 3.92 | 1.16 |
| 8, 12 | 12.04 | 9.54 | 12.03 | 9.54 | 12.04 | 9.54 |
| 5, 15 | 13.53 | 7.04 | 13.51 | 7.04 | 13.53 | 7.04 |
<!-- end table -->

## Getting started

The project needs these tools on the PATH: `signoff` (the sign-off command, see below), ngspice
45, Yosys with its built-in read_slang, Icarus Verilog, Magic, netgen, KLayout, g++ (the AMI
library), Python 3.11 with venv, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. The flow
bench also needs OpenROAD on the PATH and its stock flow under `$FLOW_HOME`. Python packages (numpy,
scikit-rf, matplotlib, pytest, pytest-xdist, pyibis-ami) are installed into `build/venv` by the Makefile.

Two commands set up a fresh clone and run it:

| Command | What it does |
|---|---|
| `make lane` | builds the channel, the logic, the driver, the mux4 layout and the IBIS-AMI model (the IBIS bench at tt, ss and ff, and the AMI library), runs the model bench for the codes and the whole transistor lane with PRBS7 at tt, then writes `doc/eye_tt.png` and `doc/channel_loss.png` |
| `make test` | builds the same and runs the tests (`pytest -n auto tests`) |

`.ci/run` is what continuous integration runs: it installs what it uses, runs `make test`, then
`signoff run` on every configuration in `signoff/`, whole, and prints `signoff/pending`.
It also prints the CPU seconds of each `signoff run` (GNU time, every process that signoff
waited for) and the seconds of every run that signoff made, by bench, from its run folders
(`benches/run_seconds.py`). The CI budget is 8,600 s for the spec check's runs, with no run over
1,000 s, and 30 minutes on 8 cores. The CI run of 21 December 2026 on commit c1ec728, which made
the tables above, took 1107 s (18.5 minutes) from a clean clone with an empty HOME on 8 cores,
of which 908 s went to `signoff run signoff/inseries.toml` (6,018 CPU s, its four faults
included), with `signoff/mux4.toml` beside it (177 CPU s). Its 116 spec runs took 5,659 s, the
longest 604 s (the lane at ff), and the faults' runs 487 s. A second run, of f936541 (documents
and the run-seconds script on top of c1ec728), took 1229 s on a more loaded machine, with 6,576 s
of spec runs. In both runs the mux4 bench and the five clock benches were over their shares of
the budget, which stands in `signoff/pending`; `doc/notes/bench-cpu.md` gives each bench's
seconds.

## Sign-off

`signoff` is the project's sign-off tool. It judges the benches against the specification's
limits, which are locked in `signoff/inseries.limits.toml` and included by
`signoff/inseries.toml`, and the drawn mux4 has its own configuration, `signoff/mux4.toml`. Its
last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, a row each with its
reason. That list also holds every cell and fault not built yet.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one leaf subcircuit a file, the parents `tx_lane` and `tx_cal`, and the driver netlister |
| `benches/` | ngspice decks and the lane, impedance, de-emphasis, wake, model and logic bench scripts with their measurements, and the crossed corners (`make crossed`, outside CI) |
| `rtl/` | tx_digital (16:8, sequencer, calibration search, PRBS, registers), its Yosys synthesis, the d_cosim wrapper, and the 16:8's SPICE converter |
| `model/` | the real-number model around tx_digital, its parameter extraction, the link budget and the margin scan |
| `channel/` | channel writer, S-parameters and loss plot |
| `ibis/` | the IBIS bench and writer, and the AMI FFE in C++ with its parameter file and Python loader |
| `layout/` | the mux4 drawing script for Magic and its picture |
| `flow/` | the OpenROAD flow configuration for tx_digital and its one script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, with `cases/` (own inputs) and `faults/` (planted bugs) |
| `doc/` | datasheet and its table writer, design review, design notes and plots |

The datasheet is `doc/datasheet.md`, the logic's ports, states and registers are in
`doc/tx_digital.md`, the design review table is `doc/design_review.rst`, and each
design failure met on the way has a short note in `doc/notes/`.
