# inseries datasheet

inseries is a 2.5 Gb/s source-series-terminated NRZ transmit lane in IHP SG13G2 1.2 V CMOS. A
16:8 stage in standard cells, a static-flop 8:4 retimer and two quarter-rate 4:1 muxes feed 25
pre-drivers and SST slices a side. Each slice's pull-up and pull-down carry 5-bit rppd trim
banks, which an on-chip calibration sets by integration against a 0.6 V and a 100 µA reference.
A two-tap FFE puts h half-slices of the 48 on the inverted previous bit. The logic, tx_digital,
runs the calibration search, the sequencer, a PRBS7/15 generator and checker and the register
block on ck312, and a real-number model of the lane around that logic gives the transistor lane
its codes.

Every figure below is from the schematic (no block is drawn yet) and from the CI run of 20
December 2026 (`signoff run signoff/inseries.toml` in `.ci/run`), whose table is `build/signoff/inseries/spec/values.csv`,
unless the row names another run. Corners: tt (1.2 V, 25 °C), ss (1.14 V, 125 °C, res and cap
wcs) and ff (1.26 V, −40 °C, res and cap bcs). The references move by 1 % at ss and ff in the
direction that pushes the trimmed impedance away from 50 Ω.

## Interface

| Port | Direction | Function |
|---|---|---|
| word[15:0] | in | data word at 156.25 MHz, bit 0 sent first |
| wclk | out | word clock for the core (ck312 / 2); a word is taken on the ck312 edge where wclk falls |
| wclk_ret | in | the word clock as it returns from the core's launch flops, watched in mission |
| ck0, ck90, ck180, ck270 | in | 625 MHz quarter-rate clock phases |
| rstb | in | reset, active low; calibration starts on its release |
| reg_we, reg_addr[2:0], reg_wdata[15:0], reg_rdata[15:0] | in, out | register bus on ck312 |
| lb8[7:0] | in | loopback byte for the PRBS checker |
| pad_p, pad_n | out | differential output |
| vref, iref | in | calibration references, 0.6 V and 100 µA (tx_cal) |
| vdd, vss | supply | 1.2 V ±5 % |

Inside the IP, tx_digital drives the lane's ck_en, park, codes and post-cursor selects, and
reads the comparators' decision and valid outputs and the ckmon monitor. Its ports, states,
time-outs and registers are tabled in `doc/tx_digital.md`. From reset the lane calibrates, loads
the FFE setting (h = 8 from reset) while parked, and enters mission on its own.

## Lane

The lane bench (`benches/lane.py`) first runs the model bench's steps at the same corner, in its
own folder: the block benches, then tx_digital on the model from reset to mission. It takes the
codes that the logic found there and runs the whole transistor lane at h = 8 (3.5 dB) with PRBS7 words through the pads, the channel
and a 100 Ω receiver with 200 fF pads. Its far end is sliced at 0 V and compared with the bits
sent. 215 bits are simulated, the first 71 cover reset, latency and warm-up, and 144 are compared.
A run this short shows that the lane carries data; it proves no error rate.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bit errors / bits compared | 0 / 144 | 0 / 144 | 0 / 144 | 0 errors, at least 127 bits |
| far-end eye height (mVppd) | 385.1 | 352.6 | 412.2 | at least 150 at ss |
| far-end eye width (UI) | 0.879 | 0.841 | 0.884 | at least 0.55 at ss |
| energy (pJ/bit) | 7.41 | 6.53 | 8.50 | at most 10 at tt |
| codes PU / PD, found by the logic on the model | 16 / 16 | 25 / 25 | 9 / 10 | |
| model's PRBS7 eye height (mVppd) and its error (%) | 393.8, 2.26 | 372.3, 5.57 | 415.7, 0.86 | at most 20 % at tt |

The eye rows name an extracted mux. The mux4 is not drawn yet, so these are schematic figures.
The energy is all the lane supply's energy over the compared bits, clock buffers, pre-drivers
and the driver's DC current into the channel included. The eye of the tt run is in
`doc/eye_tt.png`.

## Impedance after trim

The `imped` bench runs the calibration as one transient from the release of rstb to the loaded
codes. tx_digital is co-simulated in ngspice (d_cosim on Icarus) and sets the replica codes and
half legs from the StrongARM outputs of the transistor loop (op-amps, level shift, mirrors,
integrator and comparator), five sign-only decisions with the half leg off and a verify, both
replicas in the same frames. The bench then measures the p side of the driver at h = 8 with the
pad held at 0.6 V, at the codes found and at code 16, in a DC deck with the same corner and
mismatch seed. Ten samples were run at each corner.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| pull-up after trim, lowest to highest (Ω) | 49.20 – 50.74 | 50.27 – 52.14 | 48.00 – 49.72 | 46 – 54 |
| pull-down after trim (Ω) | 49.21 – 50.83 | 50.25 – 51.74 | 48.02 – 49.71 | 46 – 54 |
| pull-up at code 16 (Ω) | 49.90 – 50.06 | 57.00 – 57.19 | 43.74 – 43.88 | printed |
| pull-down at code 16 (Ω) | 49.91 – 50.10 | 57.06 – 57.35 | 44.48 – 44.64 | printed |
| calibration time, cal_en rise to the end of the verify frame (µs) | 2.230 | 2.230 | 2.230 | printed |

The pull-up missed the 48 to 52 Ω stretch band in 2 of 30 samples (52.142 Ω at ss and 47.997 Ω at ff), and the pull-down met it in all 30. At tt without mismatch the trimmed replica lies −0.05 LSB (PU) and −0.03 LSB
(PD) from 1200 Ω. No sample raised a calibration failure or a time-out.

## Real-number model

The model (`model/`) runs tx_digital as written, in Icarus, with models of the calibration loops,
the retimer, muxes and driver, and the channel. Each parameter is measured by the model bench
(`benches/model.py`) at the corner it runs at, from the same models and cells as the transistor
benches: replica conductance against code, the integrator's swing and copy ratio, the
comparator's offset and timing, the slice conductances, the driver's pad admittance and its
launched edge. The far end is the launched levels through the channel's pulse response, with the
driver's impedance at the codes found and the pads. `doc/notes/model.md` and
`doc/notes/model-link.md` give the equations.

| Figure (model) | tt | ss | ff | Limit |
|---|---|---|---|---|
| reset released to both codes calibrated (µs) | 2.288 | 2.288 | 2.288 | at most 10 |
| codes PU / PD found by the logic | 16 / 16 | 25 / 25 | 9 / 10 | |
| driver pull-up / pull-down at those codes, from the slice tables (Ω) | 49.97 / 49.98 | 50.95 / 50.96 | 48.84 / 48.79 | 46 to 54 |
| start-to-mission check failures | 0 | 0 | 0 | 0 |
| far-end eye height, PRBS7 / PRBS15, h = 8 (mVppd) | 393.8 / 378.8 | 372.3 / 357.8 | 415.7 / 400.3 | |
| model eye height against the transistor lane's (%) | 2.26 | 5.57 | 0.86 | at most 20 at tt |

Each eye is taken over 10,240 bits of tx_digital's own PRBS7 or PRBS15 by the lane's measurement
code, with no error counted. The model has no noise and no jitter, and no duty error of the mux,
so a count of errors from it is an estimate of the eye's opening, never a bit error rate. Its eye
width (0.89 UI) is wider than the transistor lane's for the same reason.

## Logic

tx_digital is synthesised by Yosys onto the kit's standard cells with `check -assert` (1137
cells, 233 flops). The logic bench (`benches/logic.py`) runs 30 cases in Icarus with the loops
closed around the model at tt: the search across one LSB, replicas inside and just outside the
bank's reach and 45 % off nominal, every time-out with its event held back, mission, PRBS and
idle held for twice the longest count, reset in every state, idle during calibration, wake,
every FFE setting, the registers, and the PRBS checkers against injected errors. The cases are
listed in `doc/notes/logic-bench.md`.

| Figure (logic bench, tt) | Value | Limit |
|---|---|---|
| failed checks | 0 (30 cases) | 0 |
| 45 % cases that raised cal_fail | 4 | at least 2 |
| outputs unknown after reset, Icarus | 0 | 0 |

## Slice and trim bank

| Figure | tt | ss | ff |
|---|---|---|---|
| replica code crossing 1200 Ω, PU / PD (limit 3 to 28) | 16.5 / 16.5 | 27.3 / 27.1 | 8.1 / 9.0 |
| largest step above code 0, % of the conductance, PU / PD | 1.90 / 1.93 | 1.82 / 1.86 | 1.98 / 1.96 |
| step at code 0, % | 1.94 / 1.98 | 1.86 / 1.90 | 2.02 / 2.00 |
| slice PU at code 16, pad at 0.3 / 0.9 V (Ω) | 1203 / 1196 | 1377 / 1365 | 1053 / 1049 |
| slice PD at code 16, pad at 0.3 / 0.9 V (Ω) | 1197 / 1203 | 1366 / 1381 | 1067 / 1071 |
| driver capacitance on one pad at 1.25 GHz, pads left out (fF) | 1567 | 1518 | 1627 |
| pad and ESD at 0.6 V (fF) | 199.8 | 202.7 | 197.1 |

The bank ends were sized from these replica sweeps at ss and ff (design review item R5). At tt,
replicas 45 % above or below nominal resistance would cross near codes 49 and −14, well beyond
2 LSB outside the bank (`doc/notes/slice-trim-bank.md`).

## Calibration blocks

| Figure | tt | ss | ff | Budget |
|---|---|---|---|---|
| op-amp DC gain (dB) | 64.3 | 61.4 | 66.3 | at least 60 |
| op-amp phase margin, PD / PU loop (°) | 72.6 / 79.5 | 77.6 / 82.8 | 60.5 / 67.2 | at least 60 |
| op-amp settling to 0.1 % after a 2 % step (ns) | 9.8 | 17.3 | 6.6 | at most 10, missed at ss |
| op-amp offset, 3σ of 10 samples (mV) | 1.57 | | | at most 3 |
| integrator swing over 76.8 ns (V) | | 0.524 | 0.554 | at least 0.5 at ss, at most 0.62 at ff |
| StrongARM offset, 3σ of 10 samples (mV) | 7.89 | | | at most 10 |
| StrongARM decision (ns) | 1.98 | 2.87 | 1.39 | at most 5 |
| StrongARM valid after the clock (ns) | 2.08 | 3.01 | 1.47 | at most 5 |

The op-amp's settling at ss is open and listed in `signoff/pending`. The replica integrates more
than 100 ns after each code change, and the continuous trim of `imped`, which simulates that
settling, meets zpu and zpd with no calibration failure in all 30 mismatch samples. The valid output rises once the
two StrongARM outputs differ and holds until the next rising clock, so the logic reads the
decision and its valid flag together in the low phase.

## Clock and data path

| Figure | tt | ss | ff | Budget |
|---|---|---|---|---|
| ckbuf delay (ps) | 98.7 | 133.9 | 75.7 | at most 150 |
| ckbuf phase error between the four buffers (ps) | 1.31 | 1.23 | 1.12 | at most 5 |
| ckdiv clock-to-out (ps) | 148.7 | 204.3 | 107.5 | at most 250 |
| retime output stable before / after its mux window (ps) | 464 / 561 | 323 / 631 | 557 / 518 | at least 150 |
| ckmon period (ns) | 12.80 | 12.80 | 12.80 | 12.7 to 12.9 |
| mux4 y/yb skew, nominal and worst of 5 mismatch samples (ps) | 1.7, 6.7 | 2.8, 10.1 | 3.3, 7.2 | at most 10 |
| mux4 duty error, nominal and worst of 5 mismatch samples (ps) | 1.9, 8.5 | 4.6, 13.1 | 3.3, 7.2 | at most 10 |
| pre-driver edge at the slice gates, 20–80 % (ps) | 39.2 | 53.2 | 30.0 | at most 60 |

The ckbuf restart, the retime bit order and the mux4 bit order were checked in their benches
with no error at any corner. The clock buffer figures are without mismatch. Under mismatch the
mux4 misses its skew and duty budgets at ss, and both rows stand in `signoff/pending` with
three recorded attempts (`doc/notes/mux4-mismatch.md`).

## Channel

The channel model is a coupled 100 Ω RLGC ladder of 24 sections with skin-effect and dielectric
branches, −8.00 dB SDD21 at 1.25 GHz and −1.69 dB at DC, with 2.22 ns of its 2.24 ns delay in
two ideal T lines. It stands for a 376 mm edge-coupled stripline, 20 µm copper, which is longer
than a route on one package; the length was chosen so that the loss at 1.25 GHz comes from skin
and dielectric loss rather than DC resistance (`doc/notes/channel-flat-loss.md`). No compliance
with a standard is claimed. The loss is plotted in `doc/channel_loss.png`.

## Not yet built

The IBIS-AMI model, the de-emphasis and wake benches, the mux4 layout and the logic's OpenROAD
flow are not built yet. Their rows stand in `signoff/pending`, with the mux4 skew and duty rows
under mismatch and the op-amp's settling at ss, which are built and unmet.

## References

Calibration of termination resistance in IC input/output nodes without an external reference
resistor, by integration, abstract of a candidate's dissertation (National Polytechnic
University of Armenia), chapter 2, for the integrating comparison of a replica against a
reference over two equal windows.
