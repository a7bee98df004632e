# inseries

inseries is one transmit lane of a package-level chiplet link in IHP SG13G2 1.2 V CMOS. It takes
16-bit words at 156.25 MHz and sends them as 2.5 Gb/s NRZ from a differential
source-series-terminated (SST) driver with a two-tap FFE (main and post cursor). The driver's
50 Ω is trimmed on chip by an integrating calibration against a 0.6 V and a 100 µA reference, so
no external resistor is needed. The circuits are hand-written SPICE for ngspice, the logic is
SystemVerilog, the real-number model is SystemVerilog with real values, and the benches and
measurements are Python.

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
      | codes, h, park, ck_en   +--+--+--+      |
      |                    dm[3:0]  dp[3:0]     |
      |                      +------+  +------+ |
      |                      | mux4 |  | mux4 |<+
      |                      | main |  | post |
      |                      +--+---+  +---+--+
      |                         y yb       y yb
      |                    +----v--v-------v--v---------+
      +------------------->| predrv + slice, 25 a side  |  main or post by h
      |                    +------+--------------+------+
      |                         pad_p          pad_n ---> pad/ESD --> channel --> 200 fF, 100 Ω
      |   +-----------------------------------------------------+
      +-->| tx_cal: replicas, op-amps, mirrors, cap_cmim,       |<-- vref 0.6 V, iref 100 µA
          | StrongARM with decision-valid (q, valid to the logic)|
          +-----------------------------------------------------+
```

## Results

The figures are from the schematic, with both mux4 extracted from the drawn cell wherever a bench
holds them, or from the real-number model, as the first column says, and come from the CI run of
20 December 2026 (commit 5c53b53), whose
`signoff run signoff/inseries.toml` writes `build/signoff/inseries/spec/values.csv` and each
bench's `command.log`. The datasheet `doc/datasheet.md` has the rest.

| Figure | tt | ss | ff | Limit | Status |
|---|---|---|---|---|---|
| PRBS7 bit errors / bits compared, whole transistor lane, 2.5 Gb/s, h = 8, codes from the logic on the model (schematic lane, extracted mux4) | 0 / 144 | 0 / 144 | 0 / 144 | 0, at least 127 | met |
| far-end eye height at 3.5 dB (mVppd, schematic lane, extracted mux4) | 384.1 | 349.4 | 411.3 | at least 150 at ss | met |
| far-end eye width at 3.5 dB (UI, schematic lane, extracted mux4) | 0.877 | 0.833 | 0.881 | at least 0.55 at ss | met |
| energy (pJ/bit), local clock buffers included (schematic lane, extracted mux4) | 7.46 | 6.58 | 8.56 | at most 10 at tt | met |
| pull-up after trim, 10 mismatch samples, continuous trim with the logic co-simulated (Ω, schematic) | 49.20 – 50.74 | 50.27 – 52.14 | 48.00 – 49.72 | 46 – 54 | met |
| pull-down after trim, 10 mismatch samples (Ω, schematic) | 49.21 – 50.83 | 50.25 – 51.74 | 48.02 – 49.71 | 46 – 54 | met |
| reset to calibrated codes (µs, model) | 2.288 | 2.288 | 2.288 | at most 10 | met |
| model's eye height against the lane's (%, model against the schematic lane with the extracted mux4) | 2.50 | 6.54 | 1.07 | at most 20 at tt | met |
| logic bench: failed checks / 45 % cases flagged / unknown outputs after reset (Icarus) | 0 / 4 / 0 | | | 0 / at least 2 / 0 | met |
| de-emphasis at h = 15 / largest step / at h = 0 (dB, schematic) | 8.51 / 0.91 / 0.00 | 8.49 / 0.91 / 0.00 | 8.51 / 0.91 / 0.00 | at least 6 / at most 1.5 / at most 0.25 | met |
| wake from idle to within 5 % of the final level (ns, schematic, extracted mux4) | 17.45 | 17.62 | 16.93 | at most 20 at ss | met |
| mux4 y/yb skew, drawn cell alone (ps, extracted) | 5.66 | 6.47 | 4.30 | at most 10 | met, DRC and LVS clean |
| mux4 skew and duty error under mismatch, worst of 5 samples (ps, extracted) | 7.1, 8.2 | 8.2, 13.6 | 5.7, 6.6 | at most 10 (own rows) | duty missed at ss, pending |
| IBIS-AMI eye agreement, flow | | | | | not built yet |

The lane figures come from one run per corner of 215 simulated bits, of which 144 are compared.
Such a run shows that the lane carries data; it proves no error rate. The model's eyes are taken
over 10,240 bits of PRBS7 and of PRBS15 with no noise or jitter modelled, so they estimate the
opening and give no error rate.

## Getting started

The project needs these tools on the PATH: `signoff` (the sign-off command, see below), ngspice
45, Yosys with its built-in read_slang, Icarus Verilog, Magic, netgen, KLayout, Python 3.11 with
venv, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. Python packages (numpy, scikit-rf, matplotlib, pytest) are
installed into `build/venv` by the Makefile.

Two commands set up a fresh clone and run it:

| Command | What it does |
|---|---|
| `make lane` | builds the channel, the logic, the driver and the mux4 layout, runs the model bench for the codes and the whole transistor lane with PRBS7 at tt, then writes `doc/eye_tt.png` and `doc/channel_loss.png` |
| `make test` | builds the same and runs the tests (`pytest tests`) |

`.ci/run` is what continuous integration runs: it installs what it uses, runs `make test`, then
`signoff run` on every configuration in `signoff/`, whole, and prints `signoff/pending`.
The CI run of 20 December 2026 on commit 5c53b53 took 3051 s (51 minutes) from a clean clone
on 8 cores, and a rerun of commit 911e7a5, with the longest benches started first, took 2427 s
(40 minutes) and printed the same values. Both ran at a lower machine speed than the run before
them, whose unchanged benches took 1.4 to 1.9 times less time, so CI is over its 30 minute aim
on this machine for now.
`doc/notes/bench-cpu.md` gives the CPU seconds of each bench in it.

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
| `model/` | the real-number model around tx_digital and its parameter extraction |
| `channel/` | channel writer, S-parameters and loss plot |
| `layout/` | the mux4 drawing script for Magic and its picture |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, with `cases/` (own inputs) and `faults/` (planted bugs) |
| `doc/` | datasheet, design review, design notes and plots |

The datasheet is `doc/datasheet.md`, the logic's ports, states and registers are in
`doc/tx_digital.md`, the design review table is `doc/design_review.rst`, and each
design failure met on the way has a short note in `doc/notes/`.
