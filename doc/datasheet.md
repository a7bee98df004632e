# inseries datasheet

inseries is a 2.5 Gb/s source-series-terminated NRZ transmit lane in IHP SG13G2 1.2 V CMOS. A
16:8 stage in standard cells, a static-flop 8:4 retimer and two quarter-rate 4:1 muxes feed 25
pre-drivers and SST slices a side. Each slice's pull-up and pull-down carry 5-bit rppd trim
banks, which an on-chip calibration sets by integration against a 0.6 V and a 100 µA reference.
A two-tap FFE puts h half-slices of the 48 on the inverted previous bit. The logic, tx_digital,
runs the calibration search, the sequencer, a PRBS7/15 generator and checker and the register
block on ck312, and a real-number model of the lane around that logic gives the transistor lane
its codes.

Every figure below is from the schematic, with both mux4 extracted from the drawn cell wherever
a bench holds them, and from the CI run of 20 December 2026 (`signoff run signoff/inseries.toml` in `.ci/run`), whose table is `build/signoff/inseries/spec/values.csv`,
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
| far-end eye height (mVppd), extracted mux4 | 384.1 | 349.4 | 411.3 | at least 150 at ss |
| far-end eye width (UI), extracted mux4 | 0.877 | 0.833 | 0.881 | at least 0.55 at ss |
| energy (pJ/bit) | 7.46 | 6.58 | 8.56 | at most 10 at tt |
| codes PU / PD, found by the logic on the model | 16 / 16 | 25 / 25 | 9 / 10 | |
| model's PRBS7 eye height (mVppd) and its error (%) | 393.8, 2.50 | 372.3, 6.54 | 415.7, 1.07 | at most 20 % at tt |

The eye rows name an extracted mux. Both mux4 in the lane are the netlist extracted from the
drawn cell (capacitance only), and every other leaf is its schematic with estimated wire loads.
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

## De-emphasis

The `deemph` bench builds the driver of both sides at every setting h from 0 to 15, drives its
pre-drivers from static sources behind 100 Ω at the codes that the logic finds on the model, and
takes the DC level pad_p − pad_n into the 100 Ω far-end load with both pads' ESD. The
de-emphasis of a setting is 20·log10 of its transition swing (main and previous bit differ) over
its steady swing (they agree).

| h | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (dB) | 0.00 | 0.37 | 0.75 | 1.16 | 1.58 | 2.02 | 2.49 | 2.99 | 3.51 | 4.07 | 4.67 | 5.32 | 6.01 | 6.77 | 7.59 | 8.51 |
| ss (dB) | 0.00 | 0.37 | 0.75 | 1.15 | 1.57 | 2.02 | 2.48 | 2.98 | 3.50 | 4.06 | 4.66 | 5.30 | 6.00 | 6.75 | 7.58 | 8.49 |
| ff (dB) | 0.00 | 0.37 | 0.75 | 1.16 | 1.58 | 2.03 | 2.50 | 2.99 | 3.52 | 4.08 | 4.68 | 5.32 | 6.02 | 6.77 | 7.60 | 8.51 |

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| largest setting, h = 15 (dB) | 8.51 | 8.49 | 8.51 | at least 6 |
| largest step between neighbouring settings (dB) | 0.91 | 0.91 | 0.91 | at most 1.5 |
| de-emphasis at h = 0 (dB) | 0.00 | 0.00 | 0.00 | at most 0.25 |

At ss, h = 12 gives 5.997 dB, so the 6 dB row rests on h = 13 and above. The triode switches take
at most 0.03 dB off the ideal 20·log10(24/(24 − h)). The transition swing is the same at every
setting: 1.20 Vppd at tt, 1.13 at ss and 1.28 at ff. Each corner's 16 settings are tabled in
`doc/notes/deemph-bench.md`.

## Idle and wake

Idle parks the driver (both pads pulled down behind 50 Ω), drops ck_en and keeps every code and
the FFE setting. The logic and ck312 keep running. The `wake` bench starts from that state and
runs the lane less its 16:8 (clock buffers, ckmon, ckdiv, retime, both extracted mux4, driver
and pads into 100 Ω) with tx_digital co-simulated on the divider's ck312. It measures from the
ck312 edge that takes the wake command to the centre of the first bit after which every bit at
the pads lies within 5 % of its final level.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| wake to settled data (ns) | 17.45 | 17.62 | 16.93 | at most 20 at ss |
| of which the clock restart, command to the first gated edge (ns) | 4.70 | 4.65 | 4.72 | |
| of which the monitor, to the logic's monitor running (ns) | 4.90 | 4.95 | 4.88 | |
| of which park, two settle cycles to settled data (ns) | 7.85 | 8.02 | 7.33 | |

ckmon is held in reset while ck_en is low, so mon toggles on the first gated edge after a
restart and the logic sees the clock within two ck312 cycles. Before that change the divider
could wait four gated edges, and wake took 24.0 ns at ss (`doc/notes/wake-latency.md`).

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
| model eye height against the transistor lane's (%) | 2.50 | 6.54 | 1.07 | at most 20 at tt |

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
| ckbuf delay, into two extracted mux4 (ps) | 104.9 | 143.4 | 80.1 | at most 150 |
| ckbuf phase error between the four buffers (ps) | 2.41 | 3.68 | 1.82 | at most 5 |
| ckdiv clock-to-out (ps) | 148.7 | 204.3 | 107.5 | at most 250 |
| retime output stable before / after its mux window (ps) | 464 / 561 | 323 / 631 | 557 / 518 | at least 150 |
| ckmon period (ns) | 12.80 | 12.80 | 12.80 | 12.7 to 12.9 |
| mux4 y/yb skew, extracted, nominal and worst of 5 mismatch samples (ps) | 5.7, 7.1 | 6.5, 8.2 | 4.3, 5.7 | at most 10 |
| mux4 duty error, extracted, nominal and worst of 5 mismatch samples (ps) | 4.7, 8.2 | 10.6, 13.6 | 5.1, 6.6 | at most 10 |
| pre-driver edge at the slice gates, 20–80 % (ps) | 39.2 | 53.2 | 30.0 | at most 60 |

The ckbuf restart, the retime bit order and the mux4 bit order were checked in their benches
with no error at any corner. The clock buffer figures are without mismatch. Under mismatch the
extracted mux4 misses its duty budget at ss, and that row stands in `signoff/pending` with
three recorded attempts (`doc/notes/mux4-mismatch.md`).

## mux4 layout

The 4:1 mux with its output inverters, 148 device instances, is drawn in Magic from the kit's
device generators by `layout/mux4.tcl` (`make layout`). The y and yb halves are mirror images
about the data inverters. The cell is 77.5 µm by 17.6 µm (1364 µm²), with 211 fF of extracted
wiring capacitance. Its own configuration, `signoff/mux4.toml`, passes the kit's DRC deck with
no violation and LVS (148 devices and 13 ports), and simulates the extracted mux with its
pre-driver and slice loads as schematics.

| Figure (extracted) | tt | ss | ff | Limit |
|---|---|---|---|---|
| y/yb skew (ps) | 5.66 | 6.47 | 4.30 | at most 10 |

![mux4 layout](mux4_layout.png)

## Crossed corners

Each block's bench was run once, nominal, at six crossings that the specification's ranges
allow beside the three locked corners: ss at −40 °C, ff at 125 °C and 1.14 V, tt with the
resistors and capacitors at wcs and at bcs, ss with bcs passives and ff with wcs passives
(`make crossed`, schematic with the mux4 schematic, 20 December 2026). No block stopped working,
the trimmed pull-up and pull-down stayed within 48.8 to 51.7 Ω, and the lane at the first two
crossings carried PRBS7 with no error in 144 bits. Four of the project's own block rows were
missed and stand in `signoff/pending`: the op-amp's phase margin at ff with wcs passives (49.8°
and 54.3° against 60°), its settling at four crossings (up to 13.1 ns against 10 ns), the
pull-up bank's largest step at ff with wcs passives (2.013 % against 2 %), and the mux4's skew
and duty under mismatch (up to 13.7 and 14.3 ps). The table is in `doc/notes/crossed-corners.md`.

## Channel

The channel model is a coupled 100 Ω RLGC ladder of 24 sections with skin-effect and dielectric
branches, −8.00 dB SDD21 at 1.25 GHz and −1.69 dB at DC, with 2.22 ns of its 2.24 ns delay in
two ideal T lines. It stands for a 376 mm edge-coupled stripline, 20 µm copper, which is longer
than a route on one package; the length was chosen so that the loss at 1.25 GHz comes from skin
and dielectric loss rather than DC resistance (`doc/notes/channel-flat-loss.md`). No compliance
with a standard is claimed. The loss is plotted in `doc/channel_loss.png`.

## Verification faults

Four planted slips, each a patch applied to a copy of the project, must each fail a row or a
check that passes without them.

| Fault | Slip | Caught by |
|---|---|---|
| replica_copy_1to4 | cal_integ's pull-down copy drawn 1:4 instead of 1:5 | the model's driver pull-down at the codes found (zpd_model) |
| search_wrong_sense | the calibration search reads the comparator the wrong way round | the logic bench |
| ckdiv_driver_width | ckdiv's ck312 driver PMOS typed 1.2 µm instead of 12 µm | ckdiv_delay |
| nor_via | the via that carries the mux4's NOR output to its lower row left out of the layout | LVS of the mux4 |

## Not yet built

The IBIS-AMI model and the logic's OpenROAD flow are not built yet. Their rows stand in
`signoff/pending`, with the rows that are built and unmet: the mux4 duty error under mismatch at
ss, the op-amp's settling at ss, and the crossed-corner misses above.

## References

Calibration of termination resistance in IC input/output nodes without an external reference
resistor, by integration, abstract of a candidate's dissertation (National Polytechnic
University of Armenia), chapter 2, for the integrating comparison of a replica against a
reference over two equal windows.
