# Link budget and bathtub

The link budget, `model/budget.py`, works out the far-end eye from a few lines that can be
checked by hand: the driver's levels and source resistance, the channel's loss and the FFE. It
takes every driver figure from the model's own tables (`link_tables.json`, written by the
model bench's link extraction) at the codes that the logic found, so it starts from the same
inputs as the real-number model and the lane.

## Equations

Each side of the driver is a Thevenin source. With G_up the conductance of the slices whose
input is high and G_down that of the rest,

  V = vdd · G_up / (G_up + G_down),   R = 1 / (G_up + G_down),

where G adds the whole-slice and half-slice conductances of the tables at the pull-up and
pull-down codes (pad at 0.6 V). The h post half-slices follow the inverted bit before. The
differential level V_P − V_N is T after a change and S for a repeated bit, and with equal
slices S = T · (24 − h) / 24. On bits s = ±1 the driver sends

  a_k = c0 · s_k + c1 · s_(k−1),   c0 = (T + S) / 2,   c1 = (S − T) / 2,

which is c0 = 1.0 V and c1 = −0.2 V at h = 8 and 1.2 V. A pattern held long gives
2 · a · 100 / (R_P + R_N + 100) peak to peak across 100 Ω.

The channel is the differential ABCD of `build/channel/channel.s4p`, read with scikit-rf. The
pulse response p of one UI runs from a source of the mean resistance of pulling up and pulling
down, with the pad capacitance of the tables on each line at both ends, into 100 Ω. Its edges
are 25 ps ramps, one period of the S-parameters' last frequency, because a faster edge adds
only ringing from the band limit. It is sampled 32 times a UI. Through the FFE a one gives

  q_j = c0 · p_j + c1 · p_(j−1),

and the eye height is the main cursor less the magnitudes of all the others, peak to peak:

  H = 2 · (q_m − Σ_(j≠m) |q_j|).

H is taken at the phase where it is largest. It is the peak-distortion eye, that of the worst
pattern of any length, with no noise or jitter.

## Use

```
build/venv/bin/python model/budget.py --run TABLES PU PD [--run ...] [--h H] [--driver]
```

TABLES is the `link/link_tables.json` of a model bench run, and `--run` is given once for each
corner. `--driver` adds the same eye with the driver's measured admittance (the model's AC run
of tx_driver at code 16), and then also with the source edge that the model fits to its launch
bench. The last is the model's own pulse response. The lane bench prints `budget_eye_mv` after
the model's eye, from the tables that its model step wrote in its own run folder, at the
lane's codes and h. A lane bench run at tt (`signoff sim signoff/inseries.toml lane --corner tt`
on the working tree of commit 66497f0, schematic lane with the extracted mux4) printed
`budget_eye_mv = 511.3` beside the lane's 384.1 mV and the model's 393.8 mV.

## Results

The budget runs on the model bench's tables of the CI run of commit ec460e8
(`build/signoff/inseries/spec/model/CORNER/link/link_tables.json` of that run), with the codes
that the logic found there. Every line is a linear estimate made from the model's tables.

| Line | tt | ss | ff |
|---|---|---|---|
| codes pu, pd | 16, 16 | 25, 25 | 9, 10 |
| side pulling up, pulling down (Ω) | 49.97, 49.98 | 50.95, 50.96 | 48.84, 48.79 |
| launch at DC into 100 Ω, after a change (mVppd) | 1200.3 | 1129.2 | 1275.1 |
| launch at DC, repeated bit at h = 8 (mVppd) | 800.2 | 752.8 | 850.1 |
| de-emphasis (dB) | 3.52 | 3.52 | 3.52 |
| channel SDD21 at DC, at 1.25 GHz (dB) | −1.69, −8.00 | −1.69, −8.00 | −1.69, −8.00 |
| pad capacitance, each end (fF) | 199.8 | 202.7 | 197.1 |
| pulse main cursor without FFE (mV) | 355.0 | 334.2 | 376.8 |
| first post-cursor (mV, % of the main) | 66.9, 18.8 | 63.2, 18.9 | 70.7, 18.8 |
| main cursor with FFE (mV) | 295.9 | 278.5 | 314.0 |
| residual ISI, sum of magnitudes (mV) | 40.2 | 37.8 | 42.8 |
| far-end eye height, budget (mVppd) | 511.3 | 481.4 | 542.5 |

The table is printed by

```
build/venv/bin/python model/budget.py --driver \
  --run CI/model/tt/link/link_tables.json 16 16 \
  --run CI/model/ss/link/link_tables.json 25 25 \
  --run CI/model/ff/link/link_tables.json 9 10
```

where CI stands for `build/signoff/inseries/spec` of that run. The launch matches the plan's
1.2 Vppd at tt. At ss it is 1.129 Vppd against the plan's 1.14, since the trimmed sides there
are 51 Ω and not 50.

## Budget, model and lane

| Eye height at h = 8 (mVppd) | tt | ss | ff |
|---|---|---|---|
| budget: resistive source, pads, ideal edges | 511.3 | 481.4 | 542.5 |
| the same with the driver's measured admittance | 425.0 | 401.6 | 448.7 |
| the same with the model's source edge, the model's pulse | 403.2 | 378.6 | 428.1 |
| model, PRBS7 eye at the middle of its width | 393.8 | 372.3 | 415.7 |
| lane, 144 bits of PRBS7 (schematic, extracted mux4) | 384.1 | 349.4 | 411.3 |

The model and lane rows are those of the lane bench's `command.log` in the same CI run. The
budget lies 33 % above the lane at tt, 38 % at ss and 32 % at ff. The plan's linear estimate
(about 400 mV at tt and 350 mV at ss) lies close to the lane. The budget lies far above it, and
the second row shows that the driver's own admittance makes most of the difference.

Most of the gap is the driver. The model's AC run of tx_driver shows 1.67 pF on each pad at
1.25 GHz, eight times the pad's 200 fF, and a conductance that rises by 4.95 mS there, a
quarter of the side's 19.9 mS at DC. That is what capacitance behind a resistance looks like
from the pad, and the slice has such capacitance: the rppd legs carry their body capacitance
at both ends, and the data pair's drains sit behind the legs. Both load the source where the
channel already loses most, and together they take 86 mV off the eye at tt. The source edge
that the model fits to its launch bench (a 92.5 ps ramp at tt, against the budget's 25 ps)
takes another 22 mV.

What is left between the model's pulse and the model's eye is the pattern and the sampling
phase, not the network. The peak-distortion eye assumes the worst pattern, which PRBS7 does not
hold, so at its best phase the PRBS7 eye is larger, 433.2 mV at tt (in the bathtub run below,
whose eye at the middle of its width equals the CI run's). The model's eye, like the lane's, is
taken at the middle of its width at 0 V, which lies 0.09 UI before the best phase and gives
393.8 mV. The model against the lane is covered in the link
model notes (Left out): the mux timing, triode compression and the pattern-dependent source
impedance are absent from the model. The gap is largest at ss, 22.9 mV.

A budget that is to stand in for the lane must therefore carry the driver's capacitance and
its high-frequency conductance. The plain budget stays useful as a bound and for the lines
that the lane confirms: the launch, the de-emphasis and the channel loss.

## Bathtub

`model/bathtub.py` reads the far-end samples of a model bench run (`link_samples.txt`),
takes the longest PRBS7 run as the model's eye does, and scans the sampling phase over a UI
either side of the main cursor in steps of 1/64 UI. The far end between samples comes from a
cubic spline through the model's 16 samples a UI. At each phase it gives the inner eye (lowest
one less highest zero) and a bit error rate estimate

  BER(φ) = mean over bits and ±D/2 of Q(s · v(φ ± D/2) / σ),   σ² = σ_n² + (v′ · σ_j)²,

where random jitter enters through the slope of the far end, linearised over a few ps, and the
deterministic jitter D is a dual Dirac. The impairments are assumed, since the model and the
transistor benches hold neither noise nor jitter:

| Impairment | Value | Reason |
|---|---|---|
| Gaussian noise at the far end | 2 mV rms, differential | The thermal noise of 100 Ω over the 1.25 GHz Nyquist band is 45 µV, so this stands for a receiver's input-referred noise and for crosstalk, which the project does not model. |
| random jitter | 2 ps rms (0.005 UI) | The bench's clock phases have none. This is an allowance for a real clock source and the clock buffers. |
| deterministic jitter | 10 ps peak to peak, dual Dirac | The mux4's skew and duty-error budget, which the model leaves out. |

`make bathtub` runs the model bench at tt into `build/budget/model` and writes
`doc/bathtub_tt.png`. The run of commit 66497f0 with local changes gave:

| Figure (model, tt, 10 217 bits of PRBS7) | Value |
|---|---|
| width at an estimated BER of 1e-12 | 0.797 UI |
| noiseless width at 0 V | 0.895 UI |
| noiseless inner eye at the bathtub's centre | 393.7 mV |
| largest noiseless inner eye over the scan | 433.2 mV |
| estimated BER at the centre | below 1e-30 |

The walls of the bathtub are set by the jitter. With 2 mV of noise against a half eye of almost
200 mV, the noise alone gives a rate far below anything that a simulation could count. All of
these are estimates from a noiseless model with assumed impairments, and no error rate has been
measured.

## Tests

`tests/test_budget.py` checks the divider's swing on a lossless channel with ideal sources
(1.2 and 1.6 Vppd for 50 and 25 Ω), the levels at h = 0, 8, 9 and 15 and with a stronger
pull-up, the FFE eye of a known pulse (0.72 V, where a doubled post tap gives 0.56 V and a
swapped one 0.32 V), the FFE on a matched line (1.2, 0.8 and 0.6 V at h = 0, 8 and 12), the
reflections of a 50 Ω line between 100 Ω ends, SDD21 of a matched pad read from a touchstone
file, the project channel's −8 dB, the driver lines with a negligible and a large driver
capacitance, the lane's printed line, and missing or garbled tables, S-parameters, codes and
settings. `tests/test_bathtub.py` checks the opening of an NRZ wave with
half-sine edges, the worst one and zero in both orders, Q(5) for noise alone at the centre, the
jitter's error rate on an edge, half of the transitions at the crossing, the walls for two
random jitters, a 0.1 UI narrowing for 40 ps of dual Dirac, and missing, garbled, short and
inverted samples.
