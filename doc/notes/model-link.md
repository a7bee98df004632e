# Link model

The link side of the real-number model, `model/link_model.sv`, stands in for the retimer, the
two muxes, the pre-drivers, the 50 slice instances, the pads and the channel. It works in
levels and samples rather than in circuits. Each UI it works out the voltage that the driver
launches from the slice conductances at the current codes, and the far-end differential
voltage is the sum of the launched levels, each weighted by the channel's pulse response. The
far end is sliced at 0 V once a UI and handed back to tx_digital's PRBS checker on `lb8`.
`model/link.py` measures every parameter at the corner the model runs at and writes them to a
text file that the module reads at time 0.

## Ports

| Port | Direction | Function |
|---|---|---|
| ck312 | in | logic clock; its period must be 8 UI (3.2 ns) |
| d8[7:0] | in | byte from tx_digital, bit 0 sent first |
| pub[4:0] | in | pull-up code, active low |
| pd[4:0] | in | pull-down code |
| post_sel[7:0] | in | bits 0 to 6 put whole slices 0 to 6 on the post cursor, bit 7 half-slice 0 |
| park | in | every slice pulls down |
| lb8[7:0] | out | far end sliced at 0 V, regrouped into the bytes that d8 carried, one a ck312 cycle |

| Plusarg | Function |
|---|---|
| `+link_params=FILE` | parameter file written by `link.py params` or `link.write_parameters`; required |
| `+link_samples=FILE` | writes every far-end sample, one row a UI |

The module counts assertion failures in `violations`: a ck312 period other than 8 UI, a
`post_sel` that is not a thermometer code out of park, and an unknown code, select or data bit
out of park. `code_warnings` counts the UIs sent at codes other than those the pulse response
was computed for.

## Timing

The retimer captures d8 on the fall of ck312, and bit 0 of that byte leaves the muxes one ck312
period later (3.2 ns, as in the retimer notes). The driver then adds its own delay, measured
below, before the source starts to switch. The post cursor is the bit sent one UI before, so
the post of bit 0 is bit 7 of the byte before, as in the retimer. The far-end sample of phase
n in UI k lies t0 + n·T/N after the launch of bit k, where t0 is the start of the kept pulse
response (1.925 ns at tt).

The bit whose main cursor falls in UI k is bit k − m, with m the main cursor's UI in the
pulse response. It is sliced at the main cursor's phase, and a byte whose last bit has been
sliced is put on lb8 at the first rise of ck312 after the far-end time of that sample. At tt
a byte returns on lb8 four ck312 cycles after tx_digital launched it on d8. The checker
follows the bits, so only their order matters.

## Equations

A side's Thevenin voltage follows from how many of its slices have their input high:

  V = vdd · G_up / (G_up + G_down)

  G_up = n_w · g_pu(c_pu) + n_h · g_pu,half(c_pu)

  G_down = (23 − n_w) · g_pd(c_pd) + (2 − n_h) · g_pd,half(c_pd)

With w whole and h half post slices (w = the ones of post_sel[6:0], h = post_sel[7]), the
current bit d and the bit before e, the P side has

  n_w = (23 − w) · d + w · (1 − e),    n_h = (2 − h) · d + h · (1 − e),

and the N side the same with d and e inverted. The launched level is a_k = V_P − V_N, and 0
while parked. With equal conductances a bit after a change launches ±vdd and a repeated bit
±vdd · (24 − h_FFE) / 24, where h_FFE = 2w + h. At h = 8 that is ±1.2 V and ±0.8 V at tt, a
de-emphasis of 20·log10(24/16) = 3.52 dB.

The far end is the superposition

  v(k, n) = Σ_{j=0}^{L−1} a_{k−j} · p[j·N + n],

where p is the pulse response of one UI per volt of differential Thevenin voltage, sampled N
times a UI (N = 16) over L UI.

The pulse response comes from the channel's differential ABCD (A, B, C, D, from
`build/channel/channel.s4p` through `channel.writer.differential`) between a near end and a
far end. Each side of the driver is a Norton source, G times its Thevenin voltage, in parallel
with the driver's admittance and the pad:

  Y_near(f) = G + (Y_drv(f) − G_drv) + j·2πf·C_pad,    Y_far(f) = 1/(50 Ω) + j·2πf·C_pad

  H(f) = (G/2) / ((Y_near/2) · (A + B·Y_far/2) + C + D·Y_far/2)

A shunt Y on each line is Y/2 across the pair, hence the halves. G is the mean of a side
pulling up and a side pulling down at the codes found, (G_pu,side + G_pd,side)/2, with
G_pu,side = 23·g_pu + 2·g_pu,half. Y_drv − G_drv is the driver's admittance above its own
conductance, from the AC run. `channel.pulse.pulse_response` turns H into the response to a
trapezoid one UI wide at 50 % with linear edges of E, the source edge below.

The kept window starts one UI before the response first reaches 0.1 % of its peak, and it
ends where the sum of what is left, at every phase, is below 0.5 % of the peak. At tt that is
24 UI. A window of 58 UI moves the PRBS7 eye by 0.1 mV, and N = 8 would move it by 1.3 mV.

## Parameters

`link.extract` runs three short decks in the run folder, one ngspice thread each, and writes
`link_tables.json`. `link.write_parameters` adds the pulse response at a code pair and writes
the module's file.

| Parameter | Deck | tt | ss | ff |
|---|---|---|---|---|
| g_pu, g_pd, g_pu,half, g_pd,half at codes 0 to 31 | slice and slice_half with the pad held at 0.6 V, data through 100 Ω, a dc sweep of the code (half-LSB leg on, as in the slice) | 49.97, 49.98 Ω a side at code 16 | 57.09, 57.17 Ω | 43.79, 44.53 Ω |
| Y_drv(f), 1 MHz to 40 GHz | tx_driver at h = 8 and code 16, inputs held so that P pulls up and N pulls down, pads held at 0.6 V, AC on each pad in turn | 1.56 pF (pulled up) and 1.78 pF (pulled down) at 1.25 GHz, 2.8 and 3.0 pF at 100 MHz | 1.52, 1.74 pF | 1.62, 1.82 pF |
| C_pad | the pad cell at 0.6 V in the same AC run, at 1.25 GHz | 199.8 fF | 202.7 fF | 197.1 fF |
| pad edge, 20-80 % of the differential step, rise and fall | tx_driver at h = 8 and code 16 into the pad cells and 50 Ω a line to a 1 pF common node; ym and ymb switch once each way through 100 Ω with 50 ps edges, the post inputs held | 99.7, 99.3 ps | 105.3, 104.9 ps | 94.6, 94.2 ps |
| delay from ym to the pads' 50 % | the same | 273.4, 271.4 ps | 362.6, 361.1 ps | 211.3, 209.4 ps |
| source edge E (full ramp) and driver delay | fitted: the ramp that gives the measured 20-80 % time through the launch bench's own near end (Y_drv, C_pad, 50 Ω) | 92.5 ps, 191.5 ps | 98.9, 275.7 ps | 85.6, 135.0 ps |
| pulse response | channel, pads, driver at the codes found, E | main cursor 265.7 mV per volt, first post 64.5 mV, precursor 9.6 mV, DC 0.412 | 263.5 mV at codes 25/25 | 268.5 mV at codes 9/10 |

The driver's admittance is taken at code 16 for every code pair, since the bank moves it by
about 5 % (slice-pad-capacitance notes). It falls from about 3 pF at 100 MHz to 1.1 pF at
5 GHz, because the long legs hide their far ends behind their own resistance, so a single
capacitor would not do. The measured edge holds the pole of the driver's 25 Ω into its own
1.8 pF, which the pulse response adds again through Y_drv. That is why the source edge is
fitted through the launch bench rather than taken as the measured 20-80 % time over 0.6.

Extraction takes 14 to 22 s of CPU a corner: 1.4 to 1.7 s for the conductance sweep, 3.6 to
4.0 s for the two AC sweeps and 12 to 17 s for the launch transient. The pulse response takes
about 1 s.

## Parameter file

The file holds one entry a line, `# ` lines being comments, and ends with `end`. The module
stops with `$fatal` on an unknown key, a line with more or fewer fields, a code or index out of
range, a missing entry or a missing `end`.

| Key | Value |
|---|---|
| format | 1 |
| vdd | supply of the corner (V) |
| ui_ps | 400 |
| samples_per_ui | N |
| cursors | L |
| main_cursor, main_phase | UI and phase of the pulse response's peak |
| start_ps | t0, the far-end time of the first kept sample after the launch |
| launch_delay_ps | driver delay from the mux output to the start of the source's ramp, kept off a whole UI |
| pulse_code_pu, pulse_code_pd | codes of the pulse response |
| g_pu, g_pd, g_pu_half, g_pd_half CODE VALUE | conductance tables (S), 32 lines each |
| pulse INDEX VALUE | p[j·N + n], L·N lines |

## Eye

The samples file has a header (ui_ps, samples_per_ui, start_ps, cursors, main_cursor,
main_phase) and then one row a UI: the UI index, park, the bit launched and the N far-end
samples. `link.eye(samples, pattern, cpu_seconds)` finds the longest stretch of unparked bits
that follows the pattern's recurrence (b[n] = b[n−7] ⊕ b[n−6] for PRBS7, b[n−15] ⊕ b[n−14]
for PRBS15, or the reciprocal), leaves out its first L + 2 bits, whose far end still holds what
came before, and measures the rest with the lane's own `measure.compare_bits`. The search for
bit 0 spans a UI either side of its main cursor. It fails below 10 000 compared bits. It
returns the eye height and width, the errors, the bits compared and the bits simulated per CPU
second of the run that wrote the file.

For example, the model bench's run at tt writes about 37 000 rows: calibration while parked,
then 10 240 bits of PRBS7 and 10 240 of PRBS15 from tx_digital's generator. The PRBS7 stretch
gives 10 219 compared bits.

## Results

PRBS7 at h = 8. The model figures come from `model.run` of `benches/model.py` at each corner,
in a folder of its own, with the header that `signoff sim` writes for the corner and the leaf
cells of `circuits/` (tx_digital on the model, codes found by its search). The lane figures are
the lane bench's run at tt with the model's codes, and at ss and ff the last whole transistor
lane (`lane-bench.md`), whose codes came from the replica trim and are the same.

| Corner | Codes | Model eye height (mVppd) | Lane (mVppd) | Error | Model width (UI) | Lane width (UI) |
|---|---|---|---|---|---|---|
| tt | 16, 16 | 393.8 | 385.1 | 2.3 % | 0.893 | 0.879 |
| ss | 25, 25 | 372.3 | 350.6 | 6.2 % | 0.895 | 0.838 |
| ff | 9, 10 | 415.7 | 411.6 | 1.0 % | 0.892 | 0.883 |

The model's PRBS15 eye is 378.8, 357.8 and 400.3 mVppd (0.868, 0.868 and 0.867 UI). No run has
a bit error, and tx_digital's checker counts none on lb8. Each model bench run took 91 to 99 s
of CPU, of which 18 to 23 s is the link extraction and 44 to 46 s the Icarus run of about
37 000 UI (about 820 bits a CPU second over the whole run). Two later runs at tt on a less
loaded machine took 60 s, 14 s and 29 s.

A model with a fixed 1.8 pF in place of Y_drv and an 80 ps edge gave 457 mVppd at tt, 19 % over
the lane, and one with the 200 fF pads alone and ideal edges 474 mVppd. The driver's
frequency-dependent admittance is what brings the model to the lane.

## Left out

- Noise and jitter of every kind. The eye and the error count are those of a noiseless,
  jitter-free model, so an error rate from it is only an estimate.
- The muxes' duty error and skew, the retimer's timing and the ck312 lag behind ckq_0. This is
  most of what the model's eye width misses against the lane, 0.057 UI at ss.
- Triode compression: the tables are taken at 0.6 V on the pad. At tt the slice changes by
  0.5 % from 0.3 V to 0.9 V (slice_rv).
- The pattern dependence of the source impedance. The pulse response uses the mean of pulling
  up and down, while each level uses the exact conductances.
- The driver's admittance at codes other than 16, and the difference between rising and
  falling edges (the fit takes their mean).
- Supply and ground bounce, the ESD diodes' nonlinear capacitance and the common mode. The
  pulse response is the differential mode alone.

## Run time

In Icarus the superposition costs about 3.7 µs per multiply-add, and a UI written to the samples
file takes N · L = 384 of them. The link testbench sends 10 400 bits in 21 s of CPU (about 490
bits a second) with samples and in 2 s without, when only the main phase is computed for lb8.
UIs whose last L levels are all zero, such as parked ones, cost nothing. The same testbench in
Verilator runs in 0.26 s after a 20 s build, with the same eye.

## Testbench

`model/link_tb.sv` runs the module alone: PRBS7 or PRBS15 bytes on d8 (`+prbs15`), codes
`+code_pu=` and `+code_pd=`, FFE setting `+h=` and `+bytes=`. It checks lb8 against the bytes
sent at the best lag and prints `link_tb` lines.

```
build/venv/bin/python model/link.py extract --header H --netlist CELLS --dir RUN
build/venv/bin/python model/link.py params RUN/link_tables.json --codes 16 16 -o RUN/params.txt
iverilog -g2012 -o RUN/link_tb.vvp model/link_model.sv model/link_tb.sv
vvp -n RUN/link_tb.vvp +link_params=RUN/params.txt +link_samples=RUN/samples.txt +bytes=1300
build/venv/bin/python model/link.py eye RUN/samples.txt --pattern prbs7
```

## Tests

`tests/test_link.py` checks the tables against a recorded conductance log (49.97 Ω at code 16)
and fails on garbled or missing logs, tables and samples files. On an ideal channel of one
sample the module's far end equals the launch levels at h = 0, 8, 9 and 14, and with the
measured tables the de-emphasis at h = 8 is 3.52 dB within 0.05 dB.
`tests/faults/link_post_sign.patch` swaps the sign of the post tap in a copy, and the same check
fails on it. Other tests cover the edge fit with and without a pad pole, the transfer of a
short channel (0.5 and 2/3 for a 50 Ω and a 25 Ω source), the eye of a known staircase, the
longest PRBS stretch in both orders, a garbled or truncated parameter file, and the lane
bench's use of the model bench through a stub.

## Problems met

- Icarus counted bits wrongly with `$countones`, and read `$isunknown` of a concatenation as
  true, in runs that wrote reals to the samples file. The module and its testbench count bits
  in a loop and test for unknowns by reduction.
- Icarus has no unpacked array parameters, so the tables and pulse response could not be an
  include of localparams. They come from a text file at time 0 instead. Icarus also compiled a
  `case` on a string wrongly, so the loader uses `if` chains.
- Verilator's `$sscanf` returns −1 where conversions run out before the text does, and it reads
  a comment that starts with its own name as a directive. The loader counts the words of a line
  itself.
- The launch transient took 111 s of CPU with ngspice's Sparse solver, nearly all of it in
  matrix factoring of 2474 equations. KLU took 16.6 s with edges and delays equal to 0.01 ps.
- The first eye measurement searched bit 0 over the whole pulse response and took 150 s with
  numpy's BLAS on several threads. It now searches a UI either side of the main cursor, on one
  thread, in about 1.5 s.
