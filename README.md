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

All figures are from the schematic (no block is drawn yet), from the CI run of
`signoff run signoff/inseries.toml` (`build/signoff/inseries/spec/values.csv`). The datasheet
`doc/datasheet.md` has the rest.

| Figure | tt | ss | ff | Limit | Status |
|---|---|---|---|---|---|
| PRBS7 bit errors / bits compared, whole transistor lane, 2.5 Gb/s, h = 8 | 0 / 144 | 0 / 144 | 0 / 144 | 0, at least 127 | met |
| far-end eye height at 3.5 dB (mVppd) | 384.6 | 350.7 | 411.6 | at least 150 at ss | met on the schematic, mux not yet extracted |
| far-end eye width at 3.5 dB (UI) | 0.877 | 0.837 | 0.883 | at least 0.55 at ss | met on the schematic, mux not yet extracted |
| energy (pJ/bit), local clock buffers included | 7.32 | 6.45 | 8.41 | at most 10 at tt | met |
| pull-up after trim, 10 mismatch samples (Ω) | 49.2 – 51.5 | 50.3 – 52.3 | 48.0 – 50.6 | 46 – 54 | met |
| pull-down after trim, 10 mismatch samples (Ω) | 49.3 – 50.8 | 50.4 – 51.7 | 48.0 – 49.7 | 46 – 54 | met |
| pull-up and pull-down at code 16, before trim, 10 samples (Ω) | 49.9 – 50.1 | 57.0 – 57.3 | 43.7 – 44.6 | printed | |
| de-emphasis range and step, wake, reset to calibrated codes | | | | | not built yet |
| model and IBIS-AMI eye agreement, logic bench, flow | | | | | not built yet |

The lane figures come from one run per corner of 215 simulated bits, of which 144 are compared.
Such a run shows that the lane carries data; it proves no error rate.

## Getting started

The project needs these tools on the PATH: `signoff` (the sign-off command, see below), ngspice
45, Yosys with its built-in read_slang, Icarus Verilog, Python 3.11 with venv, and the IHP SG13G2
kit under `$PDK_ROOT/ihp-sg13g2`. Python packages (numpy, scikit-rf, matplotlib, pytest) are
installed into `build/venv` by the Makefile.

Two commands set up a fresh clone and run it:

| Command | What it does |
|---|---|
| `make lane` | builds the channel, the 16:8 netlist and the driver, trims the replicas and runs the whole transistor lane with PRBS7 at tt, then writes `doc/eye_tt.png` and `doc/channel_loss.png` |
| `make test` | builds the same and runs the tests (`pytest tests`) |

`.ci/run` is what continuous integration runs: it installs what it uses, runs `make test`, then
`signoff run` on every configuration in `signoff/`, whole, and prints `signoff/pending`.
On 8 cores CI took 1406 s (23 minutes), most of it the three lane runs and the 31 impedance runs.

## Sign-off

`signoff` is the project's sign-off tool. It judges the benches against the specification's
limits, which are locked in `signoff/inseries.limits.toml` and included by
`signoff/inseries.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, a row each with its
reason. That list also holds every cell and fault not built yet.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one leaf subcircuit a file, the parents `tx_lane` and `tx_cal`, and the driver netlister |
| `benches/` | ngspice decks and the lane, impedance and calibration bench scripts with their measurements |
| `rtl/` | the 16:8 serializer, its Yosys synthesis and SPICE converter |
| `channel/` | channel writer, S-parameters and loss plot |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, with `cases/` (own inputs) |
| `doc/` | datasheet, design review, design notes and plots |

The datasheet is `doc/datasheet.md`, the design review table `doc/design_review.rst`, and each
design failure met on the way has a short note in `doc/notes/`.
